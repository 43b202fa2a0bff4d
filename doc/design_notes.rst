Design notes
============

Each entry is a failure met while designing lizard-vref, with its cause and the fix taken.
The runs named are the project's own benches and scratch decks at the typical corner
(tt, 3.3 V, 27 °C) unless a corner is given. A figure of the circuit before its fix came
from runs of that earlier circuit, which were not kept; a figure of the circuit as it is
names the bench or script that gives it now.

Bipolar array from the pair bench
---------------------------------

Before the array was frozen, ``scripts/pair_sigmas.py`` ran the pair decks in
``benches/pairs/`` over seeds 1 to 20 (and 200 as a check) at 27 °C, typical corner, with
the kit's mismatch libraries. Every npn13G2 instance draws its own area, so the spread per
unit does not depend on the group size.

.. list-table::
   :header-rows: 1

   * - Pair
     - σ of the difference, 20 seeds
     - σ per instance, 200 seeds
   * - npn13G2, 1 unit a side
     - 3.47 mV
     - 2.80 mV (Is 10.6 %)
   * - npn13G2, 8 units a side
     - 1.54 mV
     - 0.96 mV
   * - npn13G2, 32 units a side
     - 0.65 mV
     - 0.47 mV
   * - rppd 2 × 2 µm (core unit)
     - 1.15 %
     - 0.84 %
   * - rppd 20 kΩ (degeneration)
     - 0.17 %
     - 0.11 %
   * - sg13_hv_pmos 10/10 µm at 25 µA, V_G
     - 0.89 mV
     - 0.65 mV
   * - sg13_hv_nmos 20/10 µm at 5 µA, V_G
     - 0.65 mV
     - 0.52 mV

The pooled V_BE spread per unit is 2.73 mV, against 2.65 mV for the kit's 10 % Is spread.
With G = 2 R_PTAT/R1 the npn term of VREF is 22.7, 16.0 and 11.3 mV (3σ) for 16, 32 and
64 Q1 units. The array keeps 32 units for Q1 and 256 for Q2: the vref bench's 40 seeds in
``signoff run signoff/lizard_vref.toml`` give 18.0 mV (3σ) in all, under the 25 mV row. A larger array (64 and 512) is the
remedy if the error budget needs the margin.

The pair decks were then changed for the error budget (``make budget``): the MOS pairs, the
ladder unit and the degeneration now have the schematics' sizes, junction areas and
currents, the npn units carry ``selft=0``, and a pair of 8 against 32 units gives the
replica Q3's term. The table above is of the earlier decks. With 20 seeds the mirror pair's
spread came out at 0.198 % against 0.290 % over 200, and the mirror and I_b terms missed
their measured shares by 1.4 and 0.82 times; the budget therefore takes 200 seeds, and its
terms then lie within 0.86 to 1.06 of the measured shares (datasheet, "Error budget").

Note that the kit's rppd mismatch draws have a mean of one sigma, not zero, so every rppd
in a mismatch run sits about 1σ high (+0.63 % for the 2 × 2 µm unit over 100 seeds). R1,
R2a and the ladder use one length and one head share, and the mismatch rows are judged on
their spread about the mean.

Resistor body left floating
---------------------------

The first netlists gave "singular matrix" at ``sub!`` and a meaningless operating point.
The kit's rppd has a third terminal for the substrate, and ``sub!`` is a local net inside
each subcircuit, so nothing tied it down. Every rppd now has ``body=AVSS``.

HBT self-heating stalls the operating point
-------------------------------------------

With the kit's default ``selft=1`` the operating point of the whole macro hung for minutes
in dynamic gmin stepping, with "the temperature limiting function received NaN", at tt and at
the slow corner. A unit of the core dissipates under 1 µW, so its self-heating is below
2 mK. Every npn13G2 instance sets ``selft=0`` through its netlist format.

Replica saturated, second stable state found
---------------------------------------------

With the replica cascode MNC at W = 10 µm, its body effect put the replica's collector
only 0.43 V above the emitters at tt and 7 mV above them at the slow corner. The saturated
replica gave less I_b than I_C1, and an operating point at the slow corner settled in the
stuck state with VREF = 1.965 V and both collectors saturated. MNC is now 40 µm wide and
the follower MF 1 µm / 4 µm. The own run ``benches/own/bias_ratio.sp`` puts the replica's
collector 0.89, 0.90 and 0.86 V above the emitters at tt, slow and fast, next to Q1's
0.80, 0.87 and 0.73 V, and 0.63 V at ss, 3.0 V and 85 °C, the least over the three
temperatures of each corner.

Zero-TC point lower than planned
--------------------------------

With R2a of 29 units the mid-code VREF rose by 24 mV from −20 to 85 °C (190 ppm/°C). At
0.63 µA a unit, the model's V_BE falls by only 1.36 mV/K, and the emitter node rises by
1.56 mV/K, slightly faster than PTAT because of the resistors' own TC. R2a is now 25 units,
which leaves 1.03 mV of curvature over the range at mid-code (8.2 ppm/°C, own record
``benches/drift.py --code 32``). The zero-TC VBG is then
1.045 V rather than 1.09 V, so the divider is 3/20 rather than 1/10.

Loop far too fast
-----------------

The first loop had 77 dB of DC gain and a 300 MHz gain-bandwidth, with a negative phase
margin. The folding node's transconductance (47 µS) was as planned, but the output stage
gain from EAO to VREF was 9, and C_comp at EAO alone would have needed about 40 pF for a
1.5 MHz unity gain. The driver MN is now degenerated by 47 kΩ, which brings the stage gain
to about VREF over the resistor's drop, and C_comp is 16 pF. The loop bench gives a unity
gain of 1.2 MHz and 55° of phase margin at tt.

Phase margin with twice the load
--------------------------------

With three C_comp units the loop met the 0.5 pF row (55° at tt) but fell to 43° at the fast
corner with 1 pF (``scripts/loop_loads.py``). The VREF pole, set by the 48 kΩ divider and
the load, sits near 3 MHz with 1 pF. A fourth 5.4 pF unit lowers the unity gain to 1.0 MHz
at tt and gives at least 51° with 1 pF at every corner. The supply rejection at 10 kHz stays
at 67 to 68 dB over the corners (psrr bench in ``signoff run``), because PG follows AVDD
before the loop acts.

Trim step too coarse
--------------------

The ladder's first unit (w = 18 µm, 32.8 Ω) gave 1.77 mV a code at tt, so the trim
rounding reached ±0.88 mV against its ±0.75 mV share. R_PTAT came out at 8.4 kΩ rather than
the planned 11 kΩ (see the zero-TC note), so a unit had to shrink with it. The unit is now
w = 21 µm (28.1 Ω, still 2 µm long); the ladder bench's smallest step is 1.514 mV at tt
in ``signoff run``.

Dummies make the operating point singular
-----------------------------------------

In the mismatch run of the trim bench, seed 28 failed at code 48 with "singular matrix" at
the internal base nodes of the dummy units and then NaN on every node. The dummies have
every terminal on AVSS, so their internal nodes have almost no conductance. They carry no
current and add only junction capacitance to AVSS, so they are kept in the schematic for
the layout and left out of simulation with ``spice_ignore``. The same case then gives
1.2299 V at code 48.

Slow operating points of the whole macro
----------------------------------------

Every operating point of the whole macro goes through dynamic gmin stepping: about 4.5 s at
tt and 9 s or more at the slow corner, against about 1.4 s for the analog blocks with a
fixed trim switch. The 536 decoder devices and the 64 wide switches account for the
difference. The ladder bench needs 64 of them, so it takes minutes a corner. Two faster
routes failed and were dropped: one transient with the code counting up (11.6 min at tt
with reltol = 1e-5, and "timestep too small" at a code change with reltol = 1e-4), and a DC
sweep of the code through behavioural bit sources (gmin stepping at every point, then a
failed operating point).

The solver is now KLU (``.option klu``) in every bench but the noise bench, where KLU is
known to break ``.noise``. One operating point of the whole macro at the slow corner took
5.2 s with KLU against 28.9 s with the default solver on the same loaded machine, with the
same VREF to 2 nV.

Transient fallback in the trim reads
------------------------------------

About one seed in 40 failed every stepping method of the operating point, and ngspice then
fell back to a transient operating point 29 µV away from the converged answer. The trim
procedure's simulator check rejects a transient operating point. A retry with
``.nodeset v(vref)=1.2`` served for a while; the start guess below replaced it.

Operating point needs a start guess
-----------------------------------

From ngspice's all-zero start, Newton failed on every operating point of the whole macro,
and gmin stepping failed outright at the slow corner on some codes and seeds. ngspice then
took a transient operating point, which on 5 of 40 seeds at the slow corner settled with
VREF between 0.78 and 0.91 V. Two causes, found by setting every node to the converged
answer and taking groups away:

- Between two off devices, the stack nodes of the decoder's NAND gates float on leakage,
  which at −20 °C is too small a conductance for Newton to place them.
- At −20 °C Newton's reach around the amplifier's degenerated sources is small: a guess
  80 mV off at one source node alone sent it to gmin stepping.

``scripts/make_start_guess.py`` now types out nodesets that the DC benches include: the
decoder at its logic levels for the bench's code, every stack node from the devices above
and below it, and twenty analog nodes at their 27 °C value plus a slope with temperature
fitted from the slow and fast corners. Each bench hands its code, supply and temperature to
the guess (``alterparam`` from the run's ``$temp``, then ``reset``). The vref bench's 123
operating points over three corners and 40 seeds then all converged by direct Newton, about
2 s each with KLU, and the ladder bench takes about 2 minutes a corner in place of 15. PT
has no nodeset, since KLU cannot add the matrix element that it needs.

The slopes are fitted across corners, so process rides on them. In the drift bench at the
slow corner, the points from 70 to 85 °C (ss devices, hot) still went through gmin stepping:
the replica's collector C3 sat at 1.10 V against a guess of 1.33 V. C3 follows the NMOS
threshold of the cascode MNC more than the temperature (1.22 V at ss and −20 °C, 1.32 V at
ff and 85 °C), and Newton failed from 0.2 V away, so its guess became 1.21 V at every
temperature; that too missed at 3.0 V and heat (see "Gmin stepping in two drift runs").

The guess first sat inside the fixture, and the start-up bench at the slow corner then gave
a Vce of 1.60 V on Q1: ngspice takes nodesets as initial conditions in a transient with
``uic``, so the ramp began from the guess rather than from 0 V. The guess is now a file that
only the DC benches include (``benches/start_guess.spice``, ``benches/loop_guess.spice``);
the start-up benches start from 0 V again (0.93 V on Q1 at the slow corner).

The looser path had also hidden an accuracy fault: the fast corner's mid-code VREF had come
out at 1192.722 mV, against 1193.108 mV with the start guess at reltol = 1e-3, 1e-5 and
1e-6 alike. The DC benches now run at reltol = 1e-5.

Temperature sweep within tolerance only
---------------------------------------

A ``.dc temp`` sweep starts each point from the last one and stops at the default reltol,
which moved VREF by up to 72 µV with the sweep's direction. The drift bench runs a separate
operating point at each temperature.

Noise over the stretch row
--------------------------

The noise stretch row (100 nV/√Hz at 1 kHz) was missed at every corner: 134.5, 123.3 and
147.6 nV/√Hz at tt, slow and fast in ``signoff run signoff/lizard_vref.toml``. The noise
bench's shares (``benches/noise_shares.py``) put about 60 % of the power at tt in the
amplifier, shared almost equally by the thermal and flicker noise of the I_b sources MB1/MB2
and of the mirror MM1/MM2; R1's thermal noise was the largest single resistor term.

One attempt, within the 100 µA budget: RS1/RS2 from 20 to 40 kΩ, MB1/MB2 from 40/2 to 40/4
µm, the mirror from 20/10 to 20/20 µm, the I_b diode MD from 8/2 to 8/4 µm with RD at 200 kΩ.
``signoff sim signoff/lizard_vref.toml noise`` then gave 102.2, 95.2 and 110.3 nV/√Hz
(tt, slow, fast): the stretch row met at the slow corner only. At the fast corner R1's
thermal and flicker noise are about 68 % of the power (R1 alone near 91 nV/√Hz), so the
stretch row there needs a smaller R1 and about 1.5 times the core current, over the
budget. The attempt's RS drop of 1.0 V starved the bias replica at ss and 85 °C (next
entry), and the sizes that mend it give 101.5 to 103.7 nV/√Hz at tt in the same bench. The
stretch row stayed missed at tt and fast until the second cut ("Noise, second cut" below).

Replica starved at ss, 3.0 V and 85 °C
--------------------------------------

Before the crossings run, ``benches/own/bias_ratio.sp`` at ss, 3.0 V and 85 °C (the
crossing ``slow_hot_low`` of ``benches/crossings.toml``) gave a Vce of 0.06 V on the bias
replica Q3 and I_b/I_C = 1.00: the fold had no current left, and VREF sat at 1178.6 mV
with F2 0.25 V under F1. Q3's collector cannot rise above IBP, the I_b sources' gate, which
sits at AVDD − I_b·RS − VSG(MB). RS's 1.0 V drop from the noise attempt and the hot ss
device's 1.5 V VSG left 0.5 V, against 0.44 V on the emitter node.

IBP is fixed by the I_b side alone, so the fix is there: RS1/RS2 at 25 kΩ (0.63 V), MB1/MB2
at 80/4 µm for a lower VSG, and the bias side scaled to match (MD 16/4 µm, RD 125 kΩ).
Noise on IBP is common to both sources and drops out of the fold. The same deck then gives
I_b/I_C of at least 1.23 and Q3's Vce at least 0.41 V over −20 to 85 °C at that crossing.

Crossings of the specification's ranges
---------------------------------------

``make crossings`` runs each block's shortest bench once at six crossings of process,
supply, temperature and passives that the three sign-off corners leave out
(``benches/crossings.toml``), with no mismatch at mid-code, and the 10 µs ramp over 10
seeds at each seed's trimmed code; the start-up and drift benches trim first. The last run, on
the macro after the noise's second cut with vref_core and vref_amp extracted (``bias_ratio`` on the
schematics, since it probes device currents by name), printed:

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF mV
     - trim mV
     - drift ppm/°C
     - linear ppm/°C
     - quadratic ppm/°C²
     - OFFSET step mV
     - noise nV/√Hz
     - PSRR dB
     - PM °
     - settle µs
     - settle, 10 seeds µs
     - Vce 10 µs / 1 ms ramp V
     - I_b/I_C min
     - Q3 Vce min V
     - stuck-high Vce Q1 / Q2 / Q3 V
   * - ss, 3.6 V, −20 °C, wcs
     - 1205.8
     - −0.69
     - 0.76
     - −0.83
     - +0.0068
     - 1.004 to 1.004
     - 75.8
     - 67.3
     - 68.8
     - 21.6
     - 19.6 to 29.2
     - 1.05 / 1.02
     - 1.229
     - 0.85
     - 1.16 / 1.330 / 1.12
   * - ff, 3.0 V, 85 °C, bcs
     - 1194.0
     - −0.19
     - 3.47
     - −3.60
     - −0.0079
     - 0.993 to 0.994
     - 85.5
     - 68.8
     - 61.4
     - 15.8
     - 14.5 to 19.6
     - 0.76 / 0.65
     - 1.227
     - 0.54
     - 0.97 / 0.979 / 0.92
   * - ss, 3.0 V, −20 °C, bcs
     - 1196.1
     - −0.18
     - 3.28
     - −3.42
     - −0.0042
     - 0.996 to 0.996
     - 69.0
     - 70.4
     - 60.1
     - 13.6
     - 11.8 to 20.9
     - 0.91 / 0.87
     - 1.226
     - 0.41
     - 1.12 / 1.174 / 1.01
   * - ff, 3.6 V, 85 °C, wcs
     - 1208.6
     - −0.71
     - 0.96
     - −1.05
     - +0.0054
     - 1.005 to 1.005
     - 94.4
     - 66.0
     - 71.0
     - 15.1
     - 11.6 to 15.8
     - 0.90 / 0.88
     - 1.230
     - 0.88
     - 0.99 / 1.139 / 1.04
   * - ss, 3.0 V, 85 °C, wcs
     - 1208.5
     - −0.71
     - 1.05
     - −1.16
     - +0.0050
     - 1.005 to 1.005
     - 94.3
     - 66.1
     - 70.9
     - 19.5
     - 16.5 to 22.5
     - 0.83 / 0.74
     - 1.227
     - 0.44
     - 1.07 / 1.104 / 0.93
   * - ff, 3.6 V, −20 °C, bcs
     - 1196.1
     - −0.19
     - 3.29
     - −3.41
     - −0.0045
     - 0.996 to 0.996
     - 69.0
     - 70.0
     - 59.7
     - 16.2
     - 14.3 to 21.7
     - 1.05 / 1.03
     - 1.229
     - 0.86
     - 1.07 / 1.285 / 1.12

The drift bench's terms at the sign-off corners, from the same design in the last sign-off
run, are:

.. list-table::
   :header-rows: 1

   * - Corner
     - trimmed code, verified VREF
     - drift ppm/°C
     - linear ppm/°C
     - quadratic ppm/°C²
   * - tt
     - 32, 1.199836 V
     - 1.536
     - −1.63
     - −0.0005
   * - slow
     - 27, 1.199312 V
     - 1.051
     - −1.16
     - +0.0050
   * - fast
     - 35, 1.199810 V
     - 3.290
     - −3.41
     - −0.0045

The quadratic term, −0.18 ppm/°C² on the first release, is now within ±0.008 ppm/°C²
everywhere, and what is left is tilt: the trim's rounding (2.86 ppm/°C per mV of the verified
VREF's error) and the V_BE shift of the HBT corners, which the PTAT trim turns into slope
through α. The drift stays at or under 3.47 ppm/°C at every crossing, against the own row's
5 ppm/°C.

Every row of the sign-off configuration that these benches feed was met at every crossing
but one: the typical-corner row vref_mid_tt, which holds at tt only and reads 1194.0 to
1208.6 mV here (the trim covers it: trim error at most 0.71 mV). The noise stays under the
stretch row's 100 nV/√Hz at every crossing, 94.4 nV/√Hz at most (ff, 3.6 V, 85 °C,
worst-case passives), and so under the own row's 95 nV/√Hz too, which holds the three
sign-off corners. I_b/I_C stays at 1.226 or more everywhere, and the replica's least Vce is
0.41 V (ss, 3.0 V, −20 °C, best-case passives). Every seed of the ramp settles within
29.2 µs, and every npn13G2 stays at least 0.17 V under the 1.5 V limit: Q2 reaches 1.330 V
in the stuck-high release at ss, 3.6 V and −20 °C, and 1.07 V in the ramps.

The first run, on the schematics with estimated wire loads and the mirror at 20/20 µm, gave
the same picture but for one miss, mended in the next entry.

That miss was the release from the stuck-high state at 3.6 V and −20 °C, on both
processes: Q2 reaches 1.498 V (ss) and 1.490 V (ff), within 0.1 V of the 1.5 V limit.
Waveforms (``benches/own/stuck_high.sp`` with every node saved) show how. Held high, VBG is
1.61 V, E 0.81 V and F2 = VCP + VSG(MC2) = 1.73 V. Released, the output device is off, and
the divider empties VREF in about 0.1 µs, down to the start-up's catch near VBG = 0.7 V, so
E2 falls to 0.05 V. F2 carries the collector capacitance of Q2's 256 units, about 9.6 pF
from its slope, and falls through MC2 into the mirror diode MM2, which rises to 1.37 V and
pushes MC2 into triode, while MB2 still feeds 42 µA into F2 until IBP rises. The start-up
then pulls PG in bursts and VREF rings between 0.7 and 1.7 V at about 14 MHz for 1 µs; every
dip repeats the case.

Release from the stuck-high state
---------------------------------

The first crossings run found Q2 at 1.498 V after the stuck-high release at ss, 3.6 V and
−20 °C. F2 must fall with E, and its only way down is MC2 into the mirror diode MM2; at 20/20
µm MM2 rose to 1.37 V and left MC2 in triode. Each try below ran ``benches/own/stuck_high.sp``
at that crossing on the schematics (``signoff sim benches/crossings.toml stuck_high --corner
slow_cold_high``), and the noise bench at tt, slow and fast:

.. list-table::
   :header-rows: 1

   * - Mirror MM1/MM2
     - Cascodes MC1/MC2
     - Q1 / Q2 / Q3 Vce V
     - Noise nV/√Hz (tt, slow, fast)
   * - 20/20 (before)
     - 10/1
     - 1.28 / 1.494 / 1.25
     - 102.9, 96.1, 110.7
   * - 20/10
     - 10/1
     - 1.28 / 1.367 / 1.28
     - 116.3, 108.1, 125.1
   * - 20/20
     - 20/1
     - 1.16 / 1.431 / 1.25
     - not run
   * - 20/10
     - 20/1
     - 1.17 / 1.282 / 1.27
     - not run
   * - 40/20
     - 10/1
     - 1.28 / 1.355 / 1.28
     - 102.7, 95.9, 110.3
   * - 40/20
     - 20/1
     - 1.17 / 1.273 / 1.27
     - 102.7, 95.9, 110.3

A shorter mirror halves its area and costs 13 nV/√Hz; a wider one keeps the area per unit of
gm and costs nothing. The mirror is now 40/20 µm, with the cascodes unchanged, which keeps
the change to one row of the amplifier's layout. Its phase margin on the schematics was
73.2°, 75.3° and 75.2° at tt, slow and fast, against 76.4° to 78.2° before.

With both leaves drawn and extracted (``signoff sim benches/crossings.toml stuck_high startup
startup_slow --corner slow_cold_high,fast_cold_high``), the release gives 1.28 / 1.357 / 1.28 V
(Q1 / Q2 / Q3) at ss and 1.19 / 1.319 / 1.29 V at ff, 3.6 V and −20 °C, and the 10 µs and
1 ms ramps there 1.18 and 1.01 V (ss) and 1.19 and 1.02 V (ff): every npn13G2 stays at least
0.14 V under the limit.

Extracted core through gmin stepping
------------------------------------

signoff's extraction of the drawn core keeps the 72 dummy npn13G2 of the array's ring, every
terminal on AVSS, and writes every npn13G2 without ``selft=0``. The dummies' inner nodes have
almost no conductance. In one ngspice run of ``benches/vref.sp`` a corner on each netlist
(one thread, tt, slow and fast), the operating point at tt and fast went through gmin
stepping with "singular matrix" warnings and took 10.1 and 9.5 s against about 3 s on the
schematic, and VREF moved by −0.07 to −0.11 mV. ``scripts/own_extract.py`` leaves the
all-AVSS dummies out and adds ``selft=0``, as the schematic has it; on that netlist the same
runs take about 3 s, give the schematic's VREF within 1 nV and name no singular matrix. Both
configurations that simulate the drawn core use it, and ``signoff extract`` is run with the
own path emptied (``-D own_extract=``), since it refuses to run while that path does not
exist yet.

On the drawn amplifier (``signoff run signoff/vref_amp.toml``, item
loop_phase_margin_drawn_amp/schematic, which simulates its extraction) the phase margin is
75.0°, 76.9° and 77.2° at tt, slow and fast.

Gmin stepping in two drift runs
-------------------------------

In the sign-off run, two of the drift bench's logs (slow corner at code 28, tt at code 33, the
trimmed codes) showed dynamic gmin stepping, which converged, with a singular matrix named at
a decoder node. The decoder was not the cause. Run again with ngspice's notes unbuffered
(``stdbuf -o0``, a probe deck of the macro's analog nodes at 22 temperatures), the slow run
stepped at 60 to 75 °C, where the replica's collector C3 sat at 0.91 to 0.96 V against its
fixed guess of 1.21 V; the tt run stepped once, at −10 °C. The same probe at tt, ss and ff,
each at 3.0, 3.3 and 3.6 V, showed that C3 depends on the supply and the temperature far
more than on the process: a plateau that rises 0.18 V per volt of supply and, at low supply
or heat, a fall of 3.2 mV/K. The guess is now the lower of two lines fitted to those runs
(``scripts/make_start_guess.py``), within 60 mV of every point.

With it, the probe converged by direct Newton at every point of the three sign-off corners,
of ss and ff at 3.3 V and of ff at 3.0 V, and at codes 28 (slow) and 33 (tt);
``signoff sim signoff/lizard_vref.toml drift`` at slow and tt gives 10.193 and 11.068 ppm/°C,
as before, with no gmin stepping in any log. Two points off the sign-off corners still step
and converge: ss at 3.6 V from 5 to 20 °C (and −10 °C) and tt at 3.0 V at 70 °C, where the
analog nodes are within 0.11 V of their guesses; no sign-off bench runs there. A Newton limit
of 500 iterations (``itl1``) did not change them, so it was not kept.

Supply term of the model
------------------------

The first model bench took the model's line gain from two operating points, at 3.0 and 3.6 V
(27 °C, mid-code, tt): +6.2 µV/V, against −25.6 µV/V (−91.8 dB) that the AC run gives at
0.1 Hz and 3.3 V. VREF does not move linearly with the supply, and the model's zero, put
where its gain meets the measured gain at 10 kHz, landed at 157 Hz instead of about 650 Hz.
The line gain now comes from the AC run at 0.1 Hz, signed, and the two runs at 3.0 and 3.6 V
are gone. A part trimmed at 3.3 V and used at 3.0 or 3.6 V differs from the model by the
difference of the two gains times 0.3 V, about 10 µV.

Model judged off its fit points
-------------------------------

The model had been fitted at codes 0 and 63, at five temperatures and the corner's supply, and
compared at exactly those points. Judged at the trimmed code, between the fit temperatures and at
3.0 and 3.6 V, its supply term had the wrong sign at 85 °C (tt, 3.3 to 3.0 V: +7.7 µV against
−35 µV), its rejection at 1 MHz was 9.3 dB optimistic, and its noise was −9 % at 0.1 Hz and
+13 % at 100 Hz. The model now has line(T), quadratic in T, two second-order sections and the
loop's second pole in ripple(s), and a flicker exponent fitted from 1 Hz, 10 Hz and 10 kHz.

Its first run on that model missed model_psrr_1k at the slow corner: +2.96 dB. line(T) came from
two operating points 0.1 V apart (3.0 and 3.1 V), and at the slow corner VREF bends near 3.0 V:
the tangent falls from 53 to 33 µV/V between 3.0 and 3.02 V (code 28, −20 °C), so the step gave
+25.8 µV/V at −20 °C where the AC run gives +58.3 µV/V at 0.1 Hz, and ripple(s), fitted against
the AC run's gain, sat on the wrong floor. line(T) now comes from the tangents, an AC run at
0.01 Hz after each fit point's operating point; the miss became −0.38 dB. The supply term is
still linear in AVDD, so away from 3.3 V it differs from the transistors' by up to 44 µV
(slow, 3.6 V, 42 °C; 39 µV at fast, 3.0 V, 85 °C, in the model bench of the last sign-off
run), well inside the 1.5 mV of model_agreement.

ngspice commands that fail quietly
----------------------------------

Three commands of the model's runs printed an error and still let ngspice exit with 0:
a second ``noise`` analysis with one point (``lin 1``) makes no second pair of plots, so
``setplot noise3`` failed; ``meas`` prints its own result, so a ``print`` of the same name
gave it twice and the parser refused it; and ``write`` with four thousand vectors by name
stops with "too many args" and writes nothing. The model bench now runs one ``noise`` over
decades and reads its points by index, prints a copy of each measure under another name,
and the records write every vector and pick the parts'. The trim procedure's log check fails
a run on an error line, and the records fail on a missing rawfile, so none of the three
passed unseen.

Model agreement printed without its prefix
------------------------------------------

The model and the transistors agree to about 20 µV over temperature at every corner, so the
first run printed ``agree_mv = 0.019`` and signoff took the figure for one printed in volts
("seems not to be printed in mV"). The figure is in mV, and the bench says so to signoff with
``as_printed = ["agree_mv"]``.

Start-up loop ringing
---------------------

In ``signoff sim signoff/lizard_vref.toml startup --corner slow``, VREF rang between 0.70
and 1.40 V with a period of about 59 ns from 5 µs to 25 µs of the 10 µs ramp. The main
loop took no part: EAO was still climbing on the surplus of I_b towards the driver's
threshold, which it reached near 0.9 V at 25 µs. The start-up block regulated VBG by
itself, through MSS, X, MSP, PG, MP and VREF: X swung from 0.01 to 1.62 V each cycle and
PG from 1.90 to 2.27 V. Broken at MSP's gate with EAO held at 0.3 V (a scratch deck),
that loop has 50 to 53 dB of gain and poles near 2 MHz (VREF), 9 MHz (X) and 25 MHz
(PG); it crosses unity gain at 62 to 70 MHz with −90° to −98° of phase margin at tt,
slow and fast. At tt and fast the bench's 100 ns time step damped the ringing out of
sight; with a 2 ns step VREF rang there too (0.64 to 1.29 V at tt, 0.56 to 1.14 V at
fast).

CC (5 pF, cap_cmim to AVDD) and RZ (21 kΩ) on X put the dominant pole on X and a zero
near the VREF pole. The same deck then gives 82° to 91° of phase margin and at least
28 dB of gain margin with 0.5 and 1 pF on VREF, at every corner. CC goes to AVDD so that
X rises with the supply. The start-up benches show no reversal of VREF by more than
20 mV at any corner, with the bench's step or a 2 ns step; one overshoot of 149 to
158 mV at the main loop's take-over remains. The slow corner settles later (35.3 µs
against 27.6 µs): the ringing had lifted VBG to the running state for part of each
cycle and charged C_comp faster.

The start-up bench now counts the turns of VREF by more than 20 mV after the ramp ends
(``benches/startup_ringing.py``, run after each start-up run), held by the own rows
startup_ringing at every corner and startup_trimmed_ringing over the ten trimmed seeds at
the slow corner, at most 10. Settling gives 3 to 5 turns. The circuit without CC and RZ gave
387 at the slow corner with the bench's 100 ns step (one ngspice run of the sign-off deck on
a copy of the netlist without them). At tt and fast that step damps the ringing out of
sight, and a 20 ns step still gave 4 turns at tt; only a step of about 2 ns resolves it
there, at some 12 minutes a corner, so the rows catch this fault at the slow corner, where
it rang the most, and the bench keeps its 100 ns step.

Start-up, second cut
--------------------

With the start-up compensated, 10 seeds at the slow corner settled in 27.5 to 59.3 µs at
their trimmed codes (``signoff sim signoff/lizard_vref.toml startup --corner slow --samples
10``, MSS 2/1 µm). The long part is a partial state: MSS pulled X low as soon as VBG passed
about 0.75 V, so the start-up let go while the core ran at a small part of its current, and
C_comp at EAO charged on the small surplus of I_b that this leaves. In the stuck-high
release at ss, 3.6 V and −20 °C (``benches/own/stuck_high.sp`` with its nodes written out),
VBG sat at 0.78 V and VREF at 0.89 V for over 20 µs while EAO crept up.

The start-up now lets go later, by a weaker sensor, and still acts on PG alone (case R2).
Each size was run on the 10 µs ramp at the trimmed code:

.. list-table::
   :header-rows: 1

   * - MSS W/L µm
     - Run
     - Result
   * - 2/1 (before)
     - 10 seeds, slow
     - 27.5 to 59.3 µs
   * - 0.5/4
     - ss, 3.6 V, −20 °C, wcs, no mismatch (one ngspice run of that crossing's ramp deck with MSS changed)
     - never lets go: X stays at 1.07 V, VBG at 1.141 V, VREF 113 mV high at the end
   * - 0.5/2
     - 10 seeds at tt, slow and fast; 10 seeds at each crossing (``make crossings``)
     - 13.8 to 17.5, 18.7 to 26.6 and 10.6 to 13.2 µs; 10.1 to 27.8 µs at the crossings

At 0.5/2 the start-up holds VBG near 0.9 V while EAO climbs (12 to 18 µs at the slow corner),
and X ends at 0.07 V at the slow corner and 0.11 V at ss, 3.6 V and −20 °C, where the
sensor is weakest, so MSP is off once the core runs (one ngspice run of each ramp deck with X
written out).

The first crossings run of this cut put Q2 at 1.425 V in the stuck-high release at ss, 3.6 V
and −20 °C, under 0.1 V from the limit. The start-up did not cause it: the checkout before
this cut gives 1.425 V, and the one before Q3 moved into the core's array 1.414 V. The
record of 1.357 V in the entry above predates the start-up's compensation. With CC on X,
X rises slowly once VBG falls, so the start-up no longer catches VREF on its way down: VBG
falls to 0 V, E2 with it, and F2's 9.6 pF has to follow through MC2 into the mirror diode
(F2 1.35 V, DM 1.24 V and E2 0 V at the peak). MC1 and MC2 are now 20/1 µm, four 5/1 units a
side, as the earlier study had shown: on the schematics Q2 falls from 1.408 to 1.338 V at
that crossing, the phase margin moves by 0.1° or less and the noise by 0.03 nV/√Hz at tt,
slow and fast (``signoff sim signoff/lizard_vref.toml loop noise psrr --schematic``); with
both leaves extracted the release gives 1.353 V (ss) and 1.281 V (ff). The collectors now sit
0.07 to 0.10 V above VBG, against 0.14 to 0.15 V (operating point at tt, slow and fast).

With the cascodes changed, two of the 10 seeds at ss, 3.6 V and −20 °C aborted at 2.8 µs
("timestep too small" in a Q2 unit), when AVDD was 0.65 V and no node of the core was above
0.07 V: the HBTs' nodes carry femtoamps there and float. Both ramp decks now set ``rshunt =
1e12`` (1 pA per volt from each node to ground); every seed there then settled, 17.9 to
27.6 µs (``signoff sim benches/crossings.toml startup --corner slow_cold_high --samples 10``).

Datasheet and records after the pending reasons
-----------------------------------------------

Once every drawn leaf had its layout key in every configuration, the run of
``signoff/vref_core.toml`` held a DRC and an LVS item for vref_amp as well as for
vref_core, and ``make datasheet_tables`` stopped on "2 drc items". The layout table now takes
the item named after each leaf, and a test holds a report whose items name only a sibling.

The model records then stopped on a model state of −3·10⁻³³ V: they read their operating
point through the noise bench's rawfile reader, which refuses negative values, as a noise
power must. The reader takes ``signed=True`` for operating points, and the model records use it.

Noise from 0.1 to 10 Hz
-----------------------

The model's noise was first fitted from two densities, at 1 Hz and 10 kHz (its white and 1/f
parts). Against the transistors' ``.noise`` at each decade from 0.1 Hz to 10 kHz, printed by
the model bench, the fit is within −10 % (0.1 Hz) to +14 % (100 Hz). Integrated from 0.1 to
10 Hz at mid-code, the plot runs of ``make datasheet`` give 4.74, 4.18 and 5.43 µV rms for the
transistors (plot bench noise_spectrum, ``benches/plots.toml``) against 4.71, 4.16 and
5.40 µV rms for the model (``scripts/model_records.py``), at tt, slow and fast. The 1/f part
dominates the band; about 31 µV peak to peak at tt.

A flicker exponent, fitted from a third density at 10 Hz, now brings the model within −1.5 %
(0.1 Hz) and −1.2 % (100 Hz) of the transistors at the three corners, and the rows
model_noise_100 and model_noise_1k hold it. The integrated figures above are of the
two-density fit and were not rerun.

Temperature of the ladder row
-----------------------------

The locked row trim_monotonic says "at 27 C", but it has no temperature of its own, so signoff
runs the ladder bench at each corner's temperature: −20 °C at the slow corner and 85 °C at the
fast one, where the step is 1.267 and 1.823 mV. The specification asks for a VREF monotonic in
the code at every corner, which those runs show; the bench at 27 °C with each corner's process
was not run, and the datasheet states the temperatures that were.

Placement measure without a verdict
-----------------------------------

A shortened ``scripts/placement.py`` printed each group's centroid offset but judged none: it
had no tolerance, exited 0 whatever the offsets, and no longer had the functions that
``tests/test_placement.py`` calls, so the test was not collected and the planted low Q1
(``tests/cases/placement_q1_low.patch``) went uncaught. The measure keeps its tolerance of
0.01 µm and its verdict. Of the shortening it keeps the labels DM, S1 and S2 in
``layout/vref_amp.tcl``: the amplifier's groups are now found by those nets, and R1 by E2,
instead of by tracing from a group found before. On the built leaves every group is centred
(0.0000 µm); with the planted patch Q1 lies 1.68 µm below the array's centre and Q2 0.21 µm
above it, and both fail (``make placement``).

Tilt of the first release
-------------------------

The drift bench's fit terms (``benches/drift.py``, about the box's centre at 32.5 °C) on the
first release, with its 23/20 divider and no correction, gave a linear term of 10.06, 8.97 and
9.80 ppm/°C and a quadratic term of −0.182, −0.179 and −0.183 ppm/°C² at tt, slow and fast
(``signoff sim signoff/lizard_vref.toml drift``, core and amplifier extracted). The box drift of
10.3 to 11.2 ppm/°C was therefore mostly a tilt, the same at every corner: the divider put the
trimmed VBG about 3.6 mV of VREF above its zero-TC point. The bow alone, some 0.6 mV at the
box's ends, is about 5 ppm/°C. The divider of the corrected core is therefore centred by the
bench's linear term, not by a formula.

Correction sized before the divider
-----------------------------------

A first cut of 12 rsil units of 1 × 4 µm (0.44 kΩ, 5.3 % of R_PTAT) with the 23/20 divider left
a quadratic term of +0.025 ppm/°C² (over-corrected by about 14 %) and a linear term of
+70.7 ppm/°C at tt (``signoff sim`` on the schematics): the correction adds V_PTAT·α, some
65 µV/K, to the slope at VREF, so the zero-TC VBG falls by about 20 mV and the divider must rise
to about 1.174. Cutting R2a to 20 units then moved the trimmed code to 55 and 56 and the linear
term only to −10.2 ppm/°C: the trim lands on the R_PTAT that gives 1.200 V, so the divider alone
sets the trimmed state, and R2a only picks the code that reaches it. The correction is now 11
units (0.40 kΩ), the divider is set from the linear term, and R2a is sized last for the code.

Trim rounding tilts the die
---------------------------

With the divider at 1.1730 the linear term was −2.85, −2.24 and −5.18 ppm/°C at tt, slow and
fast, and the fast corner's box drift 5.04 ppm/°C (``signoff sim`` drift on the schematics). The verified VREF lay 0.27, 0.62 and 0.55 mV
below 1.200 V, and every millivolt of trim error is PTAT that tilts the die by about
2.86 ppm/°C (the PTAT term's slope over its value at 305.65 K, with α). Less the rounding, the
tilt was −2.08, −0.48 and −3.62 ppm/°C. The divider was lowered by 0.06 % to 1.1723, which
centres that tilt between the corners (−0.19, +1.38 and −1.70 ppm/°C) and leaves the rounding,
at most half a step of 1.54 mV or 2.2 ppm/°C, inside the 5 ppm/°C row.

Mid-code over its row
---------------------

R2a of 22 units and a parallel pair put VREF at mid-code at 1203.6 mV at tt, over the locked
1203 mV of row vref_mid_tt (trimmed code 30). A quarter unit (four units in parallel) in place
of the half brings it to 1199.6 mV (``signoff sim`` vref at tt on the schematics, and the same
in the last sign-off run with the core extracted).

Start guess after the correction
--------------------------------

The first sign-off run of the corrected macro failed bench drift_shift_low at tt: at −10 °C,
OFFSET code 15 and TRIM code 33, Newton from the start guess ran to NaN, and gmin stepping,
source stepping and the transient operating point all failed after it. The correction lowers
VBG by about 18 mV, so the guess's levels for VBG, E, E2, the collectors, EAO, the start-up's
node X and the replica's collector were 17 to 85 mV off. The levels at 27 °C in
``scripts/make_start_guess.py`` now come from the vref bench at tt on the corrected macro,
with the slopes as before, and the bench passes at every corner.

Budget decks without the OFFSET code
------------------------------------

The first ``make budget`` and ``make ki_study`` after OFFSET was added stopped on an ngspice
fatal error: ``budget/decks/point.sp`` and ``range.sp`` include the start guess, which now
reads guess_offset, and the two decks did not set it. Both set ``guess_offset=8`` now, as
every other deck on the fixture does, and an unset code still stops ngspice rather than
falling back to a default.

Noise, second cut
-----------------

The stretch row (100 nV/√Hz at 1 kHz) was missed at tt and fast, 100.3 and 108.4 nV/√Hz
(``signoff sim signoff/lizard_vref.toml noise --schematic``). The noise bench's device groups
at fast put R1 at 67.7 nV/√Hz (25 % of its power 1/f), Q1 at 40.0, the mirror MM1/MM2 at 29.6
each (64 % 1/f), Q2 at 29.3, MB1/MB2 at 24.6 each (94 % 1/f), R2a at 20.1 and RS1/RS2 at 20.0
each. Three attempts, in order of cost, each run with the same command:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Noise nV/√Hz (tt, slow, fast)
     - Supply µA at tt
     - Phase margin ° (tt, slow, fast)
   * - Before
     - 100.3, 93.2, 108.4
     - 90.3
     - 69 to 72
   * - 1: every rppd in R1, R2a and the trim ladder 4 µm long (R1 and R2a 3.77 × 4 µm, 3.8 times
       the area), the divider's units 1.92 × 16 µm
     - 96.1, 89.9, 103.2
     - 90.3
     - not run
   * - 2: MB1/MB2 from 80/4 to 160/8 µm, MM1/MM2 from 40/20 to 80/40 µm
     - 88.8, 83.7, 94.6
     - 90.3
     - 78.0, 80.5, 74.5
   * - 3: the core current 1.2 times: every core, bias and amplifier width 1.2 times (resistors
       at 1/1.2 of their value), C_comp kept
     - 81.5, 76.8, 86.7
     - 102.0
     - 71.2, 73.7, 67.7

The second attempt met the own row (95 nV/√Hz) at fast by 0.4 nV/√Hz, too little for the
stretch row at the hot crossings, so the third was taken. Its resistor units are 4.53 × 4 µm.
R1 and Q1/Q2's shot noise are now most of the power: at fast the core is 73.7 nV/√Hz alone,
and only more current lowers it.

In the sign-off run with the redrawn core and amplifier extracted (``signoff run
signoff/lizard_vref.toml``) the noise is 80.4, 75.7 and 85.6 nV/√Hz at tt, slow and fast, so
the stretch row and the own row noise_margin (95 nV/√Hz) hold at every corner, and the supply
current at tt is 102.2 µA, within the own row's 110 µA. Against the goal of 80 nV/√Hz, tt
is 0.4 nV/√Hz over: about 1 % more core current would close it there. The goal at fast as
well would take the core current another 1.15 times, since the noise falls as its square
root, or about 10 µA more at tt, over the 110 µA budget; a larger emitter ratio than 1:8 is
the other way, at several times Q2's area.

Loop after the second cut
-------------------------

The second cut moved the loop's unity gain from 0.56 to 1.87 MHz at tt (loop bench on the
schematics). The longer I_b sources alone account for most of it: on the first release's core
with MB1/MB2 at 160/8 µm and MD at 32/8 µm, the same bench gave 1.13 MHz and 94°. Why the
sources' size moves the loop gain this much was not traced. The phase margin stays above the
45° row: 70.8, 73.3 and 67.5° on the schematics and 65.7, 68.2 and 62.1° with both leaves
drawn (``signoff sim signoff/vref_amp.toml loop``; the sign-off run gives the same). A copy of
the fast corner's deck without the core's extracted capacitances gave 67.2°, and without the
amplifier's 0.7° more than drawn, so the loss is mostly on the collectors' wiring in the Q
array. With 1 pF at VREF the schematics give 64.5, 67.3 and 60.9° (``scripts/loop_loads.py``).

The third attempt moved VREF at mid-code to 1205.6 mV (V_BE rises with the current), over row
vref_mid_tt. R2a without its parallel quad (22 units) gave 1201.5 mV. A 12th rsil unit then
brought the quadratic term from −0.017 to 0.000 ppm/°C² at tt (the 4 µm rppd units' TC is
about +100 ppm/K, not +40, which lowers α), and the divider was set from the linear term again.

Drift at the package shift by the trim's rounding
-------------------------------------------------

With the divider at 1.1730 and R2a of 21 units and a tail, drift_shift_low missed at slow,
5.107 ppm/°C (linear term +4.98; ``signoff sim`` on the schematics). A shift of −8 mV takes
OFFSET code 15 (+7 mV), and its last millivolt falls on the PTAT trim: about 2.9 ppm/°C more
than at shift 0, on top of the rounding, up to half of the 1.546 mV step (2.2 ppm/°C). The
linear terms less their rounding were +2.32, +0.30 and −1.38 ppm/°C at slow, tt and fast, so
moving the divider alone could not keep every rounding of the three shifts under 5 ppm/°C.
The tail unit R2T shifts where the codes fall against the target: a scan of both, from those
figures, gave a worst case of 3.4 ppm/°C with every rounding within 0.3 mV of a tie taken
either way, at R2T = 0.69 of a unit (6.53 × 4 µm) and a divider of 1.1735. The drift benches
then gave 1.54, 1.06 and 3.30 ppm/°C at shift 0, 2.94, 3.41 and 1.18 at −8 mV, and 1.48, 0.98
and 3.23 at +7 mV (tt, slow, fast), and VREF at mid-code 1199.8 mV.

Ramp seeds that float again after the second cut
------------------------------------------------

The first ``make crossings`` after the noise's second cut lost one of the 10 seeds at ff,
3.6 V and −20 °C: the 10 µs ramp stopped at 2.4 µs, AVDD near 0.5 V, on "timestep too small"
in a Q2 unit of the extracted core, the failure that ``rshunt = 1e12`` had cured at ss. With
``rshunt = 1e11`` that seed ran through, but the next crossings run stopped the nominal ramp
at ss, 3.6 V and −20 °C the same way at 2.8 µs. ``rshunt = 1e10`` ran both, and a sign-off
run with it passed, but its settled VREF had moved by about 1.8 mV (row startup_final_error
1.77 mV at tt, against 0.03 mV): the shunt loads the inner nodes of every npn13G2 unit, 256 of
them in Q2 against 32 in Q1, by an estimated 0.3 nA a unit, of the order of the base current. Run again by hand in
ngspice, both decks settled with ``rshunt = 1e12`` and ``abstol = 1e-11`` (15.0 and 21.6 µs),
and the nominal one ended at the same error as with the shunt alone (0.609 mV). Both ramp
decks now set those two options.

Timestep at the fuse-load step
------------------------------

The fuse-load bench (``benches/trim_step.py``) steps every TRIM and OFFSET bit at once with
10 ns edges. Its first run at the slow corner stopped in the case 63 to 0, 5.2 ns into the
edge::

   doAnalyses: TRAN:  Timestep too small; time = 6.00052e-05, timestep = 2.5e-20: trouble with
   xbench.xdut.xcore.x47:npn13g2_nx_vbic-instance q.xbench.xdut.xcore.x47.qnpn13g2
   tran simulation(s) aborted

x47 is one of Q2's 256 units in the extracted core. The bits stood at 1.45 V, where the
decoder's input inverters switch, and PT, E2 and VBG had not yet moved by 0.1 mV. A linear edge
adds no truncation error, so the steps had grown from the edge's start: 0.34, 0.67, 1.35, 1.39
and 1.43 ns. Newton failed on the next step, across the switching, and so did every retry at an
eighth of the step: ngspice holds each VBIC branch current's Newton update, the junction
charge's current included, to reltol·|I| + abstol, and that charge's conductance C/dt grows
with every cut, so the check gets harder as the step shrinks. Neither 100 iterations a
timepoint (``itl4``) nor the sparse solver in place of KLU moved the stop. abstol moved it by
chance alone: the edge ran with 2e-11 and 1e-10 A and stopped with 5e-11 A, 4.7 ns into it.

The bench deck now sets ``trtol = 1`` (ngspice's default is 7). The steps through the linear
part of the edge are then at most 0.77 ns, and 0.34 ns or less where the bits cross the
threshold. Scratch decks of the same case at the slow corner, stepped at 40 times from 20.0 to
21.4 µs, stopped once without the option (another Q2 unit, 4.7 ns into the edge) and never
with it. At tt the settled VREF of every case moved by less than 1 nV and the settling by
0.4 ns or less, with the bench run with and without the option; each run takes up to a
quarter longer. The bench then ran through at tt, slow and fast, at slow_cold_high and
fast_cold_high (``signoff sim benches/crossings.toml trim_step --corner CORNER --samples 0``)
and over 3 seeds at slow.
Start-up margin before the third cut
------------------------------------

The sensor that sensed VBG against MSS's threshold (0.5/2 µm) was run in the settled macro
before its redesign (``benches/startup_margin.py --code63``, ``signoff sim`` at tt, slow,
fast and every crossing of ``benches/crossings.toml``, 10 seeds each, on commit 9fa4d95's
circuit). At ``slow_cold_high`` the first run lost seed 3 to a singular matrix at code 0; the
figures there come from a second run with the bench's 1 pA/V shunt (see "Stress points near
the release"). The margin is how many times stronger the pull-up on X could be before X leaves its
low state, with MSP held off; X and MSP's current are those of the settled macro. In every run
X sat low and MSP drew under 0.03 nA, so no part stuck with PG held, but the margin fell with
the code, as VBG does, and was smallest at code 0, the power-up state while the fuses are
unread:

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at code 0, least
     - At the trimmed code, least
     - At code 63, least
     - X at code 0, most
     - Pull-up
     - Seed that trims highest: code, margin at code 0
   * - tt
     - 1.82
     - 2.26
     - 2.62
     - 105 mV
     - 1.14 to 1.15 µA
     - seed 2: code 39, 1.85
   * - slow
     - 1.85
     - 2.24
     - 2.68
     - 87 mV
     - 0.98 to 0.99 µA
     - seed 2: code 34, 1.90
   * - fast
     - 1.88
     - 2.37
     - 2.69
     - 119 mV
     - 1.25 to 1.27 µA
     - seed 2: code 42, 1.90
   * - ``slow_cold_high``
     - 1.22
     - 1.48
     - 1.77
     - 168 mV
     - 1.48 to 1.50 µA
     - seed 2: code 34, 1.25
   * - ``fast_hot_low``
     - 2.79
     - 3.52
     - 4.00
     - 74 mV
     - 0.84 to 0.85 µA
     - seed 2: code 42, 2.82
   * - ``slow_best_passives``
     - 1.77
     - 2.25
     - 2.58
     - 90 mV
     - 0.98 to 0.99 µA
     - seed 2: code 42, 1.81
   * - ``fast_worst_passives``
     - 1.97
     - 2.36
     - 2.79
     - 114 mV
     - 1.25 to 1.27 µA
     - seed 2: code 34, 1.99
   * - ``slow_hot_low``
     - 2.13
     - 2.64
     - 3.23
     - 88 mV
     - 0.72 to 0.73 µA
     - seed 2: code 34, 2.15
   * - ``fast_cold_high``
     - 1.82
     - 2.21
     - 2.47
     - 108 mV
     - 1.70 to 1.72 µA
     - seed 2: code 42, 1.86

At ss, 3.6 V and −20 °C the pull-up is strong (1.49 µA) and the margin 1.22 at code 0: a
pull-up 22 % stronger, or MSS that much weaker (its threshold spreads about 7 mV σ), and
the sensor lets go. VBG at
code 0 went down to 0.957 V (fast, seed 2, trimmed to code 42).

Current sensor, first cut
-------------------------

The third cut senses the core's current, not VBG: MSC, a quarter of MD on IBP with four RD
units as its degeneration, copies I_C3; an NMOS mirror turns the copy into a sink on X against
the pull-up MSU. The first cut (copy degenerated by one rhigh resistor, sink twice the diode,
CC still 5 pF to AVDD, MSP 1/2 µm) let X rise with the ramp through CC faster than the sink
could pull it down: MSP drew 50 µA, VREF reached 2.87 V and VBG 1.89 V before X fell, and the
10 µs ramp settled in 29.2 µs at the slow corner (scratch copies of the startup bench's deck
with the start-up swapped). CC to AVSS instead left X to be charged by the pull-up alone: MSP turned on only 12 µs
into the run, and the ramp took 28.6 µs. With MSP long (1/8 µm) and CC to AVDD at 2 pF the
ramp settled in 15.4 to 18.6 µs at tt, slow and fast, without a turn.

Sensor spread with an rhigh copy
--------------------------------

With the copy degenerated by rhigh (0.5 × 138 µm, 408 kΩ) and the sink at twice the diode,
the margin ranged from 1.24 (ss, 3.6 V, −20 °C) to 6.04 (ff, 3.0 V, 85 °C) over the corners
and crossings (``signoff sim`` of the margin bench, no mismatch), 1.88 at the slow corner. The
sink's current spread 2.8 times, against 1.7 for I_C3: rhigh's TC and corner are not RD's.
Four RD units in series make the copy exactly I_C3/4, and a sink of four times the diode
puts the margin at 3.36 to 10.07 over the same cases, 5.67, 5.09 and 6.81 at tt, slow and fast.

Hunting with the stronger sink
------------------------------

With the sink at four times the diode and CC at 2 pF, the ramp took 36.5 µs with 12 turns at
the slow corner and 39.5 µs at ss, 3.6 V, −20 °C. The sensor now lets go at a fifth of the
running current or less: X fell in under a microsecond, EAO was still at 0.5 V, and the core
fell back to zero current, so the start-up took over again, more than once. CC at 5 pF slows X's fall
enough that the core holds while EAO rises: 16.6 to 22.7 µs and no turn at every corner and
crossing without mismatch (scratch sweep of k = 2, 3, 4, CC = 2 and 5 pF, RZ = 21 and
84 kΩ at slow and at ss, 3.6 V, −20 °C first).

Stress points near the release
------------------------------

The margin bench first scaled the pull-up with the start-up loop closed. Near the release MSP
turned on, the operating point fell back to gmin stepping, and at ss, 3.6 V and −20 °C it
failed ("Transient op started", then "timestep too small"). With MSP's multiplier at 1e-9
during the stress the loop is open and X is set by the sink and the pull-up alone; the margin found so agreed with the closed-loop one within 0.6 % at tt and slow. Two of 10 seeds at
ss, 3.6 V, −20 °C still stopped on a singular matrix at a floating decoder and ladder node;
``.option rshunt=1e12`` in the bench's deck carries them through and moves VREF by 0.02 mV.

Ramp curve with repeated times
------------------------------

At ss, 3.0 V and −20 °C with best-case passives, one seed's 10 µs ramp cut its step to
femtoseconds near 3.15 µs and recovered, and wrdata printed six points with the same time to
its 11 digits. The turn counter refused the curve ("time does not rise") though the run had
settled (24.2 µs). The reader now keeps one of the points that share their printed time when
VREF moves under 1 µV between them, and still fails on a time that falls.

Fuse-load settling
------------------

The fuse-load bench's full-scale steps settle to 0.3 mV in 7.3, 8.0 and 8.5 µs at tt, slow
and fast (code 0 to the trimmed code; scratch copies of the bench's decks), over the own row's
5 µs, while one code settles in 0.2 µs and 31 to 32 with TRIM[5] late in 0.7 µs. At the step
R_PTAT changes at once while VBG lags, Q3's V_BE collapses for some 100 ns, and I_C3 with
it. The gate node IBP of MB1 and MB2 (3072 µm² of gate, about 8 pF, over RD's 102 kΩ, a
pole near 170 kHz) rises 30 mV and rings back with a period near 6 µs; VREF follows it, −6.5 to
+4.6 mV between 1 and 5 µs after the step. Three attempts, each in the same scratch decks with
ideal elements first:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Full-scale step, tt (slow, fast)
     - 10 µs ramp
   * - 1: 1 MΩ between MD's node and the MB gates, so that I_b does not follow the dip
     - 2.5 µs (500 kΩ: 6.8 µs)
     - with the start-up's copy on the filtered node, VREF rose to 1.7 to 3.3 V and settled
       in 24 to 77 µs; with the copy on MD's node, I_b came up through the resistor and the
       ramp took 78 to 118 µs, and at ss, 3.0 V, 85 °C had not settled by the run's end
   * - 2: a capacitor across RD, so that MD's own g_m holds IBP above 40 kHz
     - 10 pF 5.9 µs, 20 pF 6.3 µs, 40 pF 4.4 µs (2.1, 4.6)
     - 40 pF: 23 to 33 µs at tt, slow, fast and ss, 3.6 V, −20 °C, against 17 to 20
   * - 3: a capacitor from IBP to AVDD, so that the dip moves IBP less
     - 10 pF 6.7 µs, 30 pF 2.4 µs (fast 2.3)
     - 20 and 30 pF: 64 and 80 µs at slow; with 30 pF the power-up step at slow let VREF fall
       by up to 0.12 V, and it took 25 µs

A capacitor at E (20 and 50 pF) made the step slower (7.5 and 16.8 µs). Only the second
attempt met the row at every corner without losing the start-up, and its 40 pF is about
27000 µm² of MIM, more than the whole of C_comp; a MOS capacitor cannot stand in, since only
0.62 V lies across RD. Halving RD and RS would double IBP's pole, but g_m·RS would fall from about 6 to 3 and
MB's noise power rise about three times, by estimate (not simulated), against row
noise_margin's 9 nV/√Hz of room at fast. The row stays in ``signoff/pending``
with the built circuit's figures; a step of one code, which the trim procedure makes, settles
well within it.

Start-up, third cut, at the crossings
-------------------------------------

``make crossings`` on the third cut ran every seed at every crossing. The sensor's margin
(bench startup_margin_codes, codes 0, trimmed and 63, 10 seeds) is 3.10 to 10.65, least at
``slow_cold_high`` (3.29 at ``fast_cold_high``), and the same at every code to 0.01; the seed
that trims highest (seed 2, code 34 or 42) has 3.17 there. The 10 µs ramp settles in 13.5 to
29.3 µs on every seed, with 2 or 3 turns and Vce at most 1.09 V, and the stuck-high release
leaves Q2 at 1.330 V or less (bench stuck_high). The fuse-load bench gives 6.81 to 8.18 µs for
the full-scale step (row trim_step_settling, pending), 0.14 to 0.24 µs for one code and 0.53
to 1.18 µs with TRIM[5] 20 ns late, with X at most 0.030 V after any step. The rows that miss
at the crossings are those the crossings judge outside their corners (vref_mid_tt, 1194.0 to
1208.6 mV, and supply_current_budget, 128.5 µA at ``fast_hot_low``) and trim_step_settling.
