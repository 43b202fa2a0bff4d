# lizard-vref

lizard-vref is a trimmed 1.200 V bandgap reference hard macro on IHP SG13G2 for the column
ADCs of image sensors. It runs from AVDD of 3.0 to 3.6 V, draws 88 µA at the typical corner, and after one
trim of its six-bit TRIM[5:0] code at 27 °C holds VREF within ±1.0 mV of 1.200 V. It drives
the gate capacitance of the ADC reference buffer and nothing else.

A Brokaw core of npn13G2 units (32 against 256) sets the temperature behaviour. A
folded-cascode error amplifier in sg13_hv devices forces equal collector currents: each
collector takes its current from a degenerated PMOS source of 1.25 I_C, and only the surplus
K_I·I_C = 0.25·I_C folds through PMOS cascodes into an NMOS mirror, so the mirror's mismatch
reaches the collectors divided by four. A PMOS output stage drives VREF through a divider that
closes the loop on the core's bases. A 64-tap rppd ladder in R_PTAT, one switch per tap,
trims the PTAT term.

## Block diagram

```
 AVDD ─┬────────────────────┬──────────────────────────┬──────────────────────┐
       │                    │                          │                      │
  vref_bias             vref_amp                   vref_out               vref_startup
  Q3 replica ─ IBP ──►  MB1, MB2 (RS 20 kΩ)        MPD diode ── PG ──► MP ── VREF ──┐
  VG follower           F1, F2 folding nodes       MN + RSN ◄── EAO        │         │
  VCP = E (RC)          MC1, MC2 (gate VCP)        PG pulled low by ───────┘       R_top
       │                MM1, MM2 mirror ── EAO ── C_comp to AVSS                     │
       │                    │ F1 = C1  F2 = C2                                  VBG ─┤─► bases
  vref_core: Q1 (32), Q2 (256) + R1, R2a from E to PT                             R_bot
  vref_trim: 64 rppd units from PT, one switch per tap to AVSS                       │
  vref_trimdec: TRIM[5:0] → one-hot SEL[63:0], static sg13_hv CMOS on AVDD         AVSS
```

## Ports

| Port | Direction | Description |
|---|---|---|
| AVDD | supply | 3.0 to 3.6 V |
| AVSS | ground | substrate and return |
| TRIM[5:0] | input | static CMOS levels; code 32 is nominal, VREF rises with the code, about 1.5 mV a code |
| VREF | output | 1.200 V after trim, into the reference buffer's gates (about 0.5 pF), no DC load |

## Results

All figures are from `signoff run signoff/lizard_vref.toml` on the schematic netlists, at
the corner named (tt: 3.3 V, 27 °C; slow: ss, 3.0 V, −20 °C; fast: ff, 3.6 V, 85 °C). None is
from an extracted layout yet. A row marked open is listed in `signoff/pending` with its reason.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| VREF at mid-code (vref_mid_tt) | 1197 to 1203 mV | 1198.6 mV | | | met |
| Untrimmed VREF, 3σ of 40 seeds | ≤ 25 mV | 18.0 mV | | | open: sign-off tool reads the statistic as mean ± 3σ; own check `scripts/untrimmed_spread.py` met |
| VREF after trim at 3.3 V, read at the corner's supply | ±1.0 mV | +0.16 mV | −0.52 mV | +0.29 mV | met |
| VREF after trim, 40 seeds | ±1.0 mV | −0.74 to +0.71 mV | | | met |
| Smallest trim step | ≥ 0.1 mV | 1.514 mV | 1.266 mV | 1.823 mV | met |
| Drift, box method, −20 to 85 °C, after trim | ≤ 50 ppm/°C (stretch 25) | 11.3 | 10.8 | 11.2 | met, stretch met |
| Output noise at 1 kHz | ≤ 200 nV/√Hz (stretch 100) | 134.5 | 123.3 | 147.6 | met, stretch missed |
| Supply rejection at 10 kHz | ≥ 40 dB | 68.3 dB | 67.0 dB | 68.3 dB | met |
| Phase margin, 0.5 pF | ≥ 45° | 61.3° | 63.2° | 58.9° | met |
| Settling after a 10 µs ramp, to 1 % of 1.200 V | ≤ 100 µs | 27.9 µs | 39.0 µs | 19.6 µs | met |
| VREF error 100 µs after a 1 ms ramp | ±1 % | −0.11 % | +0.28 % | −0.57 % | met |
| Largest Vce of any npn13G2, 10 µs ramp | ≤ 1.5 V | 0.99 V | 0.99 V | 0.97 V | met |
| Largest Vce of any npn13G2, 1 ms ramp | ≤ 1.5 V | 0.89 V | 0.90 V | 0.86 V | met |
| Supply current | ≤ 200 µA | 87.9 µA | (72.2 µA) | (108.9 µA) | met |
| Model against transistors | ≤ 1.5 mV | | | | open: no model yet |

The benches start up and trim at mid-code (TRIM = 32). Every DC bench starts its operating
point from a generated guess (`scripts/make_start_guess.py`, `make guess`) at its own code,
supply and temperature; in the runs above every operating point converged by direct Newton (see the design
notes). The largest Vce is taken over Q1, Q2
and the bias replica Q3; in every run above it is the replica's. The loop's own records
(`make records`, `scripts/loop_loads.py`) give 69°, 61° and 54° with 0, 0.5 and 1 pF at tt,
and at least 51° with 1 pF at the slow and fast corners. The noise bench also prints
each block's share (`benches/noise_shares.py`): at tt the amplifier gives 60 % of the
noise power and the core 38 %.

Not built yet: the Verilog-A model and its agreement row, the Python error budget, the core
layout in Magic with its DRC, LVS and extracted rows, the own scripts for two of the kit's
layout rules, the crossings run, the planted faults of the model and the layout, and the
datasheet. Each stands in `signoff/pending`. The one planted fault so far swaps two decoder outputs
(`tests/faults/swap_select.patch`) and must fail the trim step row.

## Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem
and `signoff`, the project's sign-off tool, which runs every bench at every corner and holds
each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

On a fresh machine these two commands do all the set-up:

```
make signoff     # netlists from xschem, then signoff run signoff/lizard_vref.toml
make test        # the tests of the trim procedure and the own measurements (pytest)
```

CI runs `bash .ci/run`, which builds the netlists, runs `make test`, then `signoff run`
on each configuration in `signoff/`, and last the own check `scripts/untrimmed_spread.py`
that stands in for the untrimmed 3σ row while it is pending.

| Path | Contents |
|---|---|
| cells/ | leaf schematics (xschem) and the hand-written top level `lizard_vref.spice` |
| benches/ | sign-off benches; `benches/own/` holds the project's own checks |
| tools/ | the production trim procedure and the decks it simulates |
| scripts/ | generators of the trim schematics and the benches' start guesses, the pair-mismatch runner, own checks |
| signoff/ | configuration, the locked rows and the pending list |
| doc/ | design notes and the plan review |
