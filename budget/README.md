# Error budget

The budget predicts the untrimmed spread of VREF at tt, 3.3 V and 27 °C, mid-code, term by term,
and prints it beside the 40-seed Monte Carlo of the vref bench. Each term is a device sigma times
a sensitivity. The device sigmas come from the pair benches in `benches/pairs/`, run by ngspice
with the kit's mismatch libraries over seeds 1 to 200 at the macro's own currents (20 seeds
leave a sigma uncertain by about 16 %, which is too coarse for the small terms). The
sensitivities come from the macro itself: copies of the leaf netlists with a small offset or
current added, simulated by `signoff sim` at ± the step (central differences), or from a hand
formula where the circuit's algebra is plain.

`make budget` (`python3 -m budget run`) runs every step and writes `build/budget/budget.txt` and
`build/budget/budget.csv` (kind, term, sigma_mv, three_sigma_mv, source, group, and the group's measured sigma).
The Monte Carlo is `signoff sim signoff/lizard_vref.toml vref --corner tt --samples 40`, with the
drawn leaves extracted, and its per-seed VREF is read from
`build/budget/monte_carlo/spec/vref/tt_sample_N/run.log`.

## Terms

| Kind | Term | Device sigma (pair bench) | Sensitivity |
|---|---|---|---|
| V_BE mismatch | Q1 against Q2 | npn13G2 unit V_BE, pooled over groups of 1, 8 and 32 | simulated: offset in series with Q1's and Q2's bases |
| V_BE mismatch | bias replica Q3 | 8 against 32 units, less the 32-unit group's own part | simulated: offset at Q3's bases |
| resistor mismatch | R1 against R_PTAT | 2 × 2 µm and ladder units | hand: V_PTAT·δ_RR·VREF/VBG |
| resistor mismatch | divider R_top/R_bot | 1 × 8 µm unit | hand: VREF·R_top/(R_top + R_bot)·δ |
| resistor mismatch | I_b degeneration RS1/RS2 | degenerated source pair, rppd mismatch only | simulated: current drawn at F1 (S_F) |
| transistor mismatch | I_b sources MB1/MB2 | degenerated source pair, MOS mismatch only | S_F·I_b/I_C |
| transistor mismatch | cascodes, driver, output mirror | V_G pairs at their sizes and currents | simulated: offset at MC1's, MN's and MPD's gate |
| folding attenuation | mirror MM1/MM2 | I_D pair at equal V_G, at I_MC | hand: K_I·δ_mirror·S_F, K_I = I_MC/I_C at the operating point |
| resistor absolute tolerance | all rppd together | | simulated: res wcs and bcs corners at 27 °C, 3.3 V |

The mirror's current error passes the cascode into the collector, where the loop balances it
against I_b, so it reaches the core as K_I·δ_mirror; the same run with current drawn at EAO
confirms the factor. The absolute tolerance moves every part alike. It is not added to the
mismatch RSS but enters the trim range with the other process corners: the trim must reach the
mismatch 3σ and the ±1 mV of package shift that OFFSET leaves to the PTAT trim beyond each
corner's mid-code VREF.

The measured shares repeat the Monte Carlo on the schematics with the mismatch of one group of
devices only (`mm_ok=0` on every other instance), so each group's sigma is seen apart.

## K_I study

`make ki_study` (`python3 -m budget ki-study`) repeats the budget, a 40-seed Monte Carlo, the
measured shares of the mirror, cascodes and I_b sources, the noise at 1 kHz and the loop's phase
margin at K_I = 0.125, 0.25 and 0.5, and writes `build/budget/ki_study.txt`. Each K_I is a copy of
the netlists under `build/budget/ki_*/` with the I_b mirror of vref_bias (MD's width and RD's
length) set to (1 + K_I)·4:1, so I_b = (1 + K_I)·I_C while vref_amp keeps its devices. Its
configuration includes the locked limits and lists the copied netlists, and every run uses
`--schematic`. It is a record outside sign-off and CI.
