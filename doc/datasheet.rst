.. Partly generated: the parts between the "generated" marker comments are written by
.. scripts/datasheet.py (make datasheet); the rest is written by hand.

lizard-vref datasheet
=====================

lizard-vref is a trimmed 1.200 V bandgap reference hard macro on IHP SG13G2 for the column
ADCs of image sensors. It runs from AVDD of 3.0 to 3.6 V, and one trim of its six-bit
TRIM[5:0] code at 27 °C brings VREF within ±1.0 mV of 1.200 V. VREF drives the gate
capacitance of the ADC reference buffer and nothing else.

A Brokaw core of npn13G2 units (32 against 256) sets the temperature behaviour. A
folded-cascode error amplifier in sg13_hv devices forces equal collector currents, and only a
quarter of each collector current folds into its NMOS mirror, so the mirror's mismatch reaches
the core divided by four. A PMOS output stage drives VREF through a divider that closes the loop
on the core's bases. A 64-tap rppd ladder in the PTAT resistor, one switch per tap, trims the PTAT
term, so the one trim at 27 °C sets both the value and, to first order, the slope.

The curvature correction draws 5.7 % of the PTAT resistor in rsil (TC1 +3100 ppm/K) in place of
rppd, so the PTAT term rises by about 170 ppm/K over the core's own and cancels the bow of
V_BE; it adds no device and no current. OFFSET[3:0] moves the divider's bottom tap for the
package shift that the part will see, 1 mV of VREF a code, without tilting the die.

Block diagram
-------------

::

    AVDD ─┬────────────────────┬──────────────────────────┬──────────────────────┐
          │                    │                          │                      │
     vref_bias             vref_amp                   vref_out               vref_startup: IBP copy
     Q3 replica ─ IBP ──►  MB1, MB2 (RS 21 kΩ)        MPD diode ── PG ──► MP ── VREF ──┐
     VG follower           F1, F2 folding nodes       MN + RSN ◄── EAO        │         │
     VCP = E (RC)          MC1, MC2 (gate VCP)        PG pulled low by ───────┘       R_top
          │                MM1, MM2 mirror ── EAO ── C_comp to AVSS                     │
          │                    │ F1 = C1  F2 = C2                                  VBG ─┤─► bases
     vref_core: Q1 (32), Q2 (256), Q3 (8) + R1, R2a, rsil from E to PT                R_bot
     vref_trim: 64 rppd units from PT, one switch per tap to AVSS                       │ OB
     vref_trimdec: TRIM[5:0] → one-hot SEL[63:0], static sg13_hv CMOS on AVDD    vref_offset:
     vref_offsetdec: OFFSET[3:0] → one-hot SEL[15:0], the same slices           16 taps, a switch
                                                                                each to AVSS

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Description
   * - AVDD
     - supply
     - 3.0 to 3.6 V
   * - AVSS
     - ground
     - substrate and return
   * - TRIM[5:0]
     - input
     - static CMOS levels referred to AVDD and AVSS, held by fuses outside the macro; code 32
       is nominal and VREF rises with the code; code 0 until the fuses are read (see
       "Power-up and fuse load")
   * - OFFSET[3:0]
     - input
     - static CMOS levels, held by fuses outside the macro; code 8 is 0 mV, and each code
       moves VREF by 1 mV at a fixed TRIM code, from −8 mV (code 0) to +7 mV (code 15); code 0
       until the fuses are read
   * - VREF
     - output
     - 1.200 V after trim, into the gates of the ADC reference buffer, no DC load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Range
     - Note
   * - AVDD
     - 3.0 to 3.6 V
     - the macro has no other supply
   * - Junction temperature
     - −20 to 85 °C
     -
   * - VREF load
     - gate capacitance only
     - the benches load VREF with two sg13_hv_nmos gates of 10 µm × 5 µm (about 0.5 pF)
   * - TRIM[5:0], OFFSET[3:0]
     - static, 0 or AVDD
     - held by the fuses outside the macro
   * - Trim insertion
     - 27 °C, AVDD 3.3 V
     - once, by the procedure below

Every figure below comes from simulations at these corners of process, supply and
temperature (``signoff/corners.toml``):

.. generated corners: written by scripts/datasheet.py; do not edit

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS process
     - AVDD
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 3.3 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 3 V
     - -20 °C
     - res wcs, cap wcs, hbt wcs
   * - fast
     - ff
     - 3.6 V
     - 85 °C
     - res bcs, cap bcs, hbt bcs

.. end of generated corners

Electrical characteristics
--------------------------

Each row is a row of the sign-off configuration, judged at every corner that it names. The
Source column says which netlists the figures were simulated on. vref_core and vref_amp are
drawn, and their extracted netlists (devices and capacitance, no wire resistance) stand in
for their schematics. The other leaves are not drawn yet and are simulated from their
schematics with estimated wire loads. The row of the model compares the Verilog-A model with
the transistors. Every row without a temperature of its own runs at each corner's temperature
and supply, the ladder's ``trim_monotonic`` included.

.. generated electrical: written by scripts/datasheet.py; do not edit

From ``signoff run signoff/lizard_vref.toml`` (verdict OPEN). Typ is the tt figure with nominal devices; Min and Max span every corner and seed that the row holds.

.. list-table::
   :header-rows: 1
   :widths: 12 28 10 7 7 7 6 10 9 14 14

   * - Row
     - Parameter
     - At
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Status
     - Run
     - Source
   * - ``vref_mid_tt``
     - VREF at mid-code (TRIM = 32), no mismatch
     - tt
     -
     - 1199.8
     -
     - mV
     - 1197 to 1203
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench vref
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``vref_trimmed``
     - VREF - 1.200 V at 27 C and the corner's supply, after the trim procedure at 27 C and 3.3 V, nominal devices
     - tt, slow, fast
     - -0.7064
     - -0.1639
     - -0.1639
     - mV
     - -1 to 1
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench trim
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``untrimmed_3sigma``
     - sigma of the untrimmed VREF at mid-code over 40 seeds, typical corner, 27 C (3 sigma at most 25 mV)
     - tt, sigma of 40 samples
     -
     - σ = 5.31, 3σ = 15.93
     -
     - mV
     - ≤ 8.333
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench vref
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``trimmed_seeds``
     - VREF - 1.200 V after the trim procedure, every one of 40 seeds, typical corner, 27 C, 3.3 V
     - tt, 40 seeds
     - -0.7767
     -
     - 0.7847
     - mV
     - -1 to 1
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench trim
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``trim_monotonic``
     - smallest VREF step between adjacent trim codes over all 63 steps, at 27 C
     - tt, slow, fast
     - 1.294
     - 1.547
     - 1.862
     - mV
     - ≥ 0.1
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench ladder
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``drift``
     - box method, -20 to 85 C, after the trim procedure at 27 C
     - tt, slow, fast
     - 1.051
     - 1.536
     - 3.29
     - ppm/C
     - ≤ 50; stretch ≤ 25
     - met; stretch met
     - ``signoff run signoff/lizard_vref.toml``, bench drift
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``noise``
     - output noise density at 1 kHz from .noise
     - tt, slow, fast
     - 75.72
     - 80.4
     - 85.61
     - nV/rtHz
     - ≤ 200; stretch ≤ 100
     - met; stretch met
     - ``signoff run signoff/lizard_vref.toml``, bench noise
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``psrr``
     - AVDD to VREF rejection at 10 kHz
     - tt, slow, fast
     - 67.55
     - 69.15
     - 69.16
     - dB
     - ≥ 40
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench psrr
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``loop_phase_margin``
     - phase margin of the regulation loop with the reference buffer's gate load
     - tt, slow, fast
     - 62.04
     - 65.63
     - 68.17
     - deg
     - ≥ 45
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench loop
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``startup_fast``
     - from the start of a 10 us AVDD ramp until VREF stays within 1% of 1.200 V
     - tt, slow, fast
     - 16.54
     - 20.02
     - 20.02
     - us
     - ≤ 100
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``startup_slow``
     - VREF error 100 us after the end of a 1 ms AVDD ramp (no stuck state)
     - tt, slow, fast
     - -0.051
     - -0.01208
     - -0.01208
     - \%
     - -1 to 1
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup_slow
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``vce_fast_ramp``
     - largest collector-emitter voltage of any npn13G2 during and after the 10 us ramp
     - tt, slow, fast
     - 0.9011
     - 0.9686
     - 0.9686
     - V
     - ≤ 1.5
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``vce_slow_ramp``
     - largest collector-emitter voltage of any npn13G2 during and after the 1 ms ramp
     - tt, slow, fast
     - 0.8624
     - 0.8957
     - 0.8957
     - V
     - ≤ 1.5
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup_slow
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``supply_current``
     - settled AVDD current, taken from the transient
     - tt
     -
     - 103.8
     -
     - uA
     - ≤ 200
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``model_agreement``
     - largest difference between the model's and the transistors' trimmed VREF over -20 to 85 C
     - tt, slow, fast
     - 0.0317
     - 0.0321
     - 0.0753
     - mV
     - ≤ 1.5
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench model
     - model against the transistors (extracted vref_amp and vref_core, other blocks schematic)
   * - ``model_psrr_1k``
     - model's AVDD to VREF rejection at 1 kHz less the transistors'
     - tt, slow, fast
     - -0.735
     - -0.735
     - -0.247
     - dB
     - -2 to 2
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench model
     - model against the transistors (extracted vref_amp and vref_core, other blocks schematic)
   * - ``model_psrr_10k``
     - model's AVDD to VREF rejection at 10 kHz less the transistors'
     - tt, slow, fast
     - -0.418
     - -0.418
     - 0.004
     - dB
     - -2 to 2
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench model
     - model against the transistors (extracted vref_amp and vref_core, other blocks schematic)
   * - ``model_psrr_1m``
     - model's AVDD to VREF rejection at 1 MHz less the transistors'
     - tt, slow, fast
     - 0.027
     - 0.752
     - 0.752
     - dB
     - -2 to 2
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench model
     - model against the transistors (extracted vref_amp and vref_core, other blocks schematic)
   * - ``model_noise_100``
     - model's output noise density at 100 Hz over the transistors', less one
     - tt, slow, fast
     - -0.7
     - -0.54
     - -0.36
     - \%
     - -10 to 10
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench model
     - model against the transistors (extracted vref_amp and vref_core, other blocks schematic)
   * - ``model_noise_1k``
     - model's output noise density at 1 kHz over the transistors', less one
     - tt, slow, fast
     - 0.07
     - 0.29
     - 0.58
     - \%
     - -10 to 10
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench model
     - model against the transistors (extracted vref_amp and vref_core, other blocks schematic)
   * - ``drift_corrected``
     - box drift of VREF over -20 to 85 C after the trim at 27 C and 3.3 V, package shift 0
     - tt, slow, fast
     - 1.051
     - 1.536
     - 3.29
     - ppm/C
     - ≤ 5
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench drift
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``drift_shift_low``
     - box drift of VREF over -20 to 85 C after the trim for a package shift of -8 mV
     - tt, slow, fast
     - 1.187
     - 2.942
     - 3.415
     - ppm/C
     - ≤ 5
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench drift_shift_low
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``drift_shift_high``
     - box drift of VREF over -20 to 85 C after the trim for a package shift of +7 mV
     - tt, slow, fast
     - 0.973
     - 1.471
     - 3.223
     - ppm/C
     - ≤ 5
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench drift_shift_high
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``trimmed_shift_low``
     - VREF - (1.200 V + 8 mV) after the trim for a package shift of -8 mV, every one of 10 seeds
     - tt, 10 seeds
     - -0.7403
     -
     - 0.3734
     - mV
     - -1 to 1
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench trim_shift_low
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``trimmed_shift_high``
     - VREF - (1.200 V - 7 mV) after the trim for a package shift of +7 mV, every one of 10 seeds
     - tt, 10 seeds
     - -0.7403
     -
     - 0.6255
     - mV
     - -1 to 1
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench trim_shift_high
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``offset_step_min``
     - smallest VREF step between neighbouring OFFSET codes, TRIM at mid-code; 1 mV by design
     - tt, slow, fast
     - 0.9932
     - 0.9985
     - 1.004
     - mV
     - ≥ 0.9
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench offset_ladder
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``offset_step_max``
     - largest VREF step between neighbouring OFFSET codes, TRIM at mid-code; 1 mV by design
     - tt, slow, fast
     - 0.9938
     - 0.999
     - 1.004
     - mV
     - ≤ 1.1
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench offset_ladder
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``trim_step``
     - mean VREF step a TRIM code between codes 16 and 48 at 27 C and 3.3 V, from the trim procedure's reads
     - tt, slow, fast
     - 1.547
     - 1.547
     - 1.547
     - mV
     - 1.2 to 1.7
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench trim
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``noise_margin``
     - output noise density at 1 kHz from .noise, mid-code; the stretch row's 100 with margin
     - tt, slow, fast
     - 75.72
     - 80.4
     - 85.61
     - nV/rtHz
     - ≤ 95
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench noise
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``supply_current_budget``
     - settled AVDD current, taken from the transient, at most 110 uA
     - tt
     -
     - 103.8
     -
     - uA
     - ≤ 110
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``startup_margin``
     - times the start-up's pull-up could grow before the sensor's node X leaves its low state, the lower of TRIM code 0 (OFFSET 0) and the trimmed codes, every one of 10 seeds
     - tt, 10 seeds; slow, 10 seeds; fast, 10 seeds
     - 4.689
     -
     - 7.2
     -
     - ≥ 2.5
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup_margin
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``vce_replica_fast_ramp``
     - largest collector-emitter voltage of the bias replica Q3 during and after the 10 us ramp
     - tt, slow, fast
     - 0.9011
     - 0.9686
     - 0.9686
     - V
     - ≤ 1.5
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``vce_replica_slow_ramp``
     - largest collector-emitter voltage of the bias replica Q3 during and after the 1 ms ramp
     - tt, slow, fast
     - 0.8624
     - 0.8957
     - 0.8957
     - V
     - ≤ 1.5
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup_slow
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``startup_ringing``
     - turns of VREF by more than 20 mV after the 10 us ramp ends, at the trimmed code
     - tt, slow, fast
     - 2
     - 3
     - 3
     -
     - ≤ 10
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``startup_final_error``
     - mean \|VREF - 1.200 V\| over the last 10 us of the fast-ramp run, at the trimmed code
     - tt, slow, fast
     - 0.0001446
     - 0.0001446
     - 0.0006123
     - V
     - ≤ 0.012
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``trimmed_seeds_corners``
     - VREF - 1.200 V after the trim procedure, every one of 10 seeds, slow and fast corners
     - slow, 10 seeds; fast, 10 seeds
     - -0.7835
     -
     - 0.7744
     - mV
     - -1 to 1
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench trim
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``startup_seeds_corners``
     - settling of the 10 us ramp to 1% of 1.200 V at the seed's trimmed code, every one of 10 seeds, every corner
     - tt, 10 seeds; slow, 10 seeds; fast, 10 seeds
     - 14.95
     -
     - 26.42
     - us
     - ≤ 50
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``startup_trimmed_seeds``
     - settling of the 10 us ramp to 1% of 1.200 V at the seed's trimmed code, every one of 10 seeds
     - slow, 10 seeds
     - 18.08
     -
     - 24.29
     - us
     - ≤ 100
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``startup_trimmed_ringing``
     - turns of VREF by more than 20 mV after the 10 us ramp ends at the seed's trimmed code, every one of 10 seeds
     - slow, 10 seeds
     - 3
     -
     - 3
     -
     - ≤ 10
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``vce_trimmed_seeds``
     - largest Vce of any npn13G2 in the 10 us ramp at the seed's trimmed code, every one of 10 seeds
     - slow, 10 seeds
     - 0.9561
     -
     - 0.9694
     - V
     - ≤ 1.5
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``supply_current_corners``
     - settled AVDD current, taken from the transient, slow and fast corners
     - slow, fast
     - 84.59
     -
     - 129.4
     - uA
     - ≤ 200
     - met
     - ``signoff run signoff/lizard_vref.toml``, bench startup
     - extracted vref_amp and vref_core, other blocks schematic
   * - ``trim_step_settling``
     - settling of VREF to 0.3 mV of its final value after every TRIM and OFFSET bit steps at once with 10 ns edges: code 0 to the trimmed codes, 63 to 0, 31 to 32 aligned and with TRIM[5] 20 ns late; the worst case
     - tt, slow, fast
     - 7.308
     - 7.308
     - 8.472
     - us
     - ≤ 5
     - open, in signoff/pending
     - ``signoff run signoff/lizard_vref.toml``, bench trim_step
     - extracted vref_amp and vref_core, other blocks schematic

.. end of generated electrical

Typical curves
--------------

The curves come from short plot runs of the sign-off benches at the three corners without
mismatch (``make datasheet``, which runs ``signoff sim signoff/lizard_vref.toml`` with the
benches below and ``--corner tt,slow,fast --samples 0`` into ``build/datasheet/runs``). Each
plot's title names its bench and the netlists that its runs used. CI does not run them, so
the curves are as new as the last ``make datasheet``.

.. figure:: datasheet/drift.png

   VREF against temperature after the trim procedure at 27 °C and 3.3 V, from −20 to 85 °C
   at each corner's own supply (bench drift). The legend gives the code that the trim chose.

.. figure:: datasheet/ladder.png

   VREF against the trim code at each corner's own temperature and supply (bench ladder).

.. figure:: datasheet/noise.png

   Output noise density at mid-code from 0.1 Hz to 100 kHz (plot bench noise_spectrum of
   ``benches/plots.toml``, the noise bench's circuit swept in frequency, transistors' ``.noise``),
   with the model's white and 1/f^n fit dashed (bench model). The legend gives the model's noise
   from 0.1 to 10 Hz in µV peak to peak (6.6 σ, ``make model_records``): a figure of the model, not
   of the transistors. The grey line marks 1 kHz, where rows ``noise``, ``noise_stretch`` and
   ``noise_margin`` are judged.

.. figure:: datasheet/noise_shares.png

   Output noise at 1 kHz, in all and by block (bench noise).

The noise at 1 kHz is mostly thermal and shot noise of the core: R1 (nine 4.53 × 4 µm rppd
units, 1/f under a tenth of its power) and the collectors' shot noise of Q1 and Q2, at 24 µA a
side. The amplifier's I_b sources (192/8 µm over 21 kΩ) and mirror (96/40 µm) are large enough
that the amplifier gives under a quarter of the noise power at fast. The noise bench prints each block's share and,
within each block, each device group's with its 1/f part. In the last sign-off run the output
noise at 1 kHz is 80.4, 75.7 and 85.6 nV/√Hz at tt, slow and fast (rows ``noise``,
``noise_stretch`` and ``noise_margin``); 80 nV/√Hz at every corner would take about 1.15 times
the core current, some 10 µA more. From 0.1 to 10 Hz the transistors give 2.28, 2.01 and
2.63 µV rms (plot bench noise_spectrum, ``make datasheet``), and the model 15, 13 and 17 µV
peak to peak (the records below).

.. figure:: datasheet/psrr.png

   Rejection from AVDD to VREF from 10 Hz to 10 MHz (bench psrr). The grey line marks
   10 kHz, where the row is judged.

.. figure:: datasheet/loop.png

   Gain and phase of the regulation loop, opened between the error amplifier and the driver
   of the output stage, with the buffer's gate load (bench loop).

.. figure:: datasheet/startup.png

   VREF on a 10 µs and a 1 ms AVDD ramp at the corner's trimmed code (benches startup and
   startup_slow, which trim first). AVDD is drawn as the source's ramp in each run's deck.
   This plot was redrawn from plot runs of these two benches alone after the start-up's third
   cut (``make datasheet_plot PLOTS=startup BENCHES="startup startup_slow"``); the other
   curves come from the last full ``make datasheet``, before it. On the fast ramp VREF rises
   above 1.200 V by at most 96, 90 and 111 mV (tt, slow, fast) while the start-up block and then
   the main loop bring it up, and is back within 1 % in at most 1.3 µs; during start-up the
   buffer's inputs see VREF above its final value.

Trim procedure
--------------

VREF rises with the code, one ladder unit a code (see the ladder plot and the row
``trim_monotonic``). OFFSET takes the package shift first, as a value trim on the divider
that leaves the die at its zero-TC point; TRIM then trims the die to 1.200 V less the shift.
A shift of −8 mV needs +8 mV, one code past OFFSET's top, so that last millivolt falls to the
PTAT trim and tilts the die by about 2.8 ppm/°C (rows ``drift_shift_low`` and
``trimmed_shift_low``). The production test trims each part once:

.. generated trim: written by scripts/datasheet.py; do not edit

#. Take the package shift s that packaging will add to VREF, in mV (-8 to +7 mV; 0 when none is known). A shift outside that range is refused.
#. Set OFFSET to 8 − s / 1 mV, rounded to the nearest integer and held within 0 to 15. The target is V\ :sub:`T` = 1.200 V − s.
#. Hold the part at 27 °C with AVDD at 3.3 V.
#. Set TRIM to 16 and read VREF (V\ :sub:`16`), then set 48 and read V\ :sub:`48`.
#. The step is (V\ :sub:`48` − V\ :sub:`16`) / 32. It must be positive.
#. The code is 16 + (V\ :sub:`T` − V\ :sub:`16`) / step, rounded to the nearest integer and held within 0 to 63.
#. Set that code and read VREF again. The part passes when VREF lies within ±1.0 mV of V\ :sub:`T`.
#. The fuses outside the macro then hold the codes on TRIM[5:0] and OFFSET[3:0].

.. end of generated trim

The procedure is ``tools/trim_procedure.py`` (``trim_for_package``). The sign-off benches
trim and drift run it on the simulated macro, so rows ``vref_trimmed``, ``trimmed_seeds`` and
``drift`` hold a part trimmed exactly this way at a shift of 0, and rows ``trimmed_shift_low``,
``trimmed_shift_high``, ``drift_shift_low`` and ``drift_shift_high`` at −8 and +7 mV. A part
trimmed at 3.3 V and used at 3.0 or 3.6 V is covered by ``vref_trimmed``, which reads VREF at
each corner's own supply.

The package shift has a temperature coefficient of its own, about +0.044 mV/°C (σ 0.012 mV/°C,
"Voltage Shift in Plastic-Packaged Bandgap References", section V), some 37 ppm/°C of 1.2 V.
It belongs to the package, is not compensated, and adds to the die's drift in the table above.

Power-up and fuse load
----------------------

The fuses that hold TRIM[5:0] and OFFSET[3:0] lie outside the macro and are read after AVDD
is up, so the macro powers up at code 0 on both and steps to its codes when they are read.
At code 0 VREF sits 32 to 84 mV under its trimmed value over the seeds at tt, slow and fast
(bench startup_margin in the sign-off run): VREF enters its 1 % band only once the fuses are
read. Row ``startup_fast`` holds the trimmed codes on TRIM and OFFSET from the start of
the ramp, and the full-scale step from code 0 settles to 0.3 mV in at most 8.47 µs (bench
trim_step in the sign-off run, below), so the 100 µs start-up needs the fuses read within
about 90 µs of the start of the ramp.

The start-up senses the core's current, which TRIM and OFFSET do not move: a copy of the bias
replica's current sinks from node X against a weak pull-up, and while the sink is the weaker,
MSP pulls PG down. Row ``startup_margin`` gives how many times stronger the pull-up could be
before X leaves its low state, the lower of code 0 and the trimmed codes, on 10 seeds: 5.22
to 6.04, 4.69 to 5.43 and 6.29 to 7.20 at tt, slow and fast in the sign-off run, against a
limit of 2.5 that keeps a win by two for a part whose sensor is four sigmas weak. Over the
crossings of ``benches/crossings.toml`` it is 3.10 to 10.65, at every code from 0 to 63
(``make crossings``, 10 seeds each).

When the fuses are read, every bit steps at once. Bench trim_step ramps AVDD at code 0, then
steps TRIM and OFFSET to the trimmed codes with 10 ns edges through 1 kΩ, and also 63 to 0, and
31 to 32 aligned and with TRIM[5] 20 ns late, which passes through code 0. In the sign-off run
the full-scale step from code 0 settles to 0.3 mV of its final value in 7.31, 8.03 and 8.47 µs
at tt, slow and fast, over the own row's 5 µs, which stays in ``signoff/pending`` (design
notes, "Fuse-load settling"); a step of one code settles in 0.16 to 0.20 µs, and 0.67 to
0.90 µs with TRIM[5] late. The start-up does not take over on a downward step: after every step X stays under 0.020 V
and MSP carries under 1 pA (0.030 V at the crossings, ``make crossings``).

Error budget
------------

The error budget (``budget/``, ``make budget``) predicts the 3σ shift of the untrimmed VREF
from each source of mismatch and sets it beside the Monte Carlo of bench vref over the 40
seeds of row ``untrimmed_3sigma``. Device sigmas come from ngspice pair benches
(``benches/pairs/``, the kit's mismatch libraries, 200 seeds) at the schematics' sizes and
currents; each term's sensitivity comes from a hand formula or a small simulation, as its
row says. The resistors' absolute tolerance moves every part alike, so it enters the trim
range, not the RSS. The budget's last run:

.. generated budget: written by scripts/datasheet.py; do not edit

lizard-vref error budget at tt, 3.3 V, 27 C, mid-code

Device sigmas from the pair benches (seeds 1 to 200, mismatch libraries); each term's sigma at VREF, and its ratio to the sigma of the 40-seed Monte Carlo.

.. list-table::
   :header-rows: 1

   * - Kind
     - Term
     - Device sigma
     - Sensitivity
     - From
     - sigma mV
     - 3 sigma mV
     - Term/MC
   * - V\_BE mismatch
     - Q1 (32) against Q2 (256), npn13G2 area
     - unit V\_BE 2.73 mV
     - Q1 11.28, Q2 8.32 V/V
     - simulation: offset at the bases
     - 5.622
     - 16.87
     - 1.058
   * - V\_BE mismatch
     - bias replica Q3 (8 units)
     - V\_BE 0.946 mV
     - 1.787 V/V
     - simulation: offset at Q3's bases
     - 1.691
     - 5.07
     - 0.318
   * - resistor mismatch
     - R1 against R\_PTAT (R2a and ladder)
     - R\_PTAT/R1 0.147 %
     - V\_PTAT 0.363 V x 1.174
     - hand: V\_PTAT·δ\_RR·VREF/VBG
     - 0.627
     - 1.88
     - 0.118
   * - resistor mismatch
     - divider R\_top/R\_bot (3/16 units)
     - unit 0.289 %
     - 0.189 V
     - hand: VREF·R\_top/(R\_top+R\_bot)
     - 0.344
     - 1.03
     - 0.065
   * - resistor mismatch
     - I\_b degeneration RS1/RS2
     - I\_b 0.065 %
     - 0.488 V x I\_b/I\_C 1.229
     - simulation: current at F1
     - 0.390
     - 1.17
     - 0.073
   * - transistor mismatch
     - I\_b sources MB1/MB2
     - I\_b 0.015 %
     - 0.488 V x I\_b/I\_C 1.229
     - simulation: current at F1
     - 0.090
     - 0.27
     - 0.017
   * - transistor mismatch
     - cascodes MC1/MC2
     - V\_G 1.462 mV
     - 0.0015 V/V
     - simulation: offset at MC1's gate
     - 0.002
     - 0.01
     - 0.000
   * - transistor mismatch
     - driver MN
     - V\_G 0.748 mV
     - 0.00035 V/V
     - simulation: offset at MN's gate
     - 0.000
     - 0.00
     - 0.000
   * - transistor mismatch
     - output mirror MPD against MP (5)
     - V\_G 1.800 mV
     - 0.00117 V/V
     - simulation: offset at MPD's gate
     - 0.002
     - 0.01
     - 0.000
   * - folding attenuation
     - mirror MM1/MM2 after K\_I = 0.229
     - I\_D 0.131 %
     - K\_I x 0.488 V
     - hand: K\_I·δ\_mirror·S\_F, S\_F simulated
     - 0.147
     - 0.44
     - 0.028
   * - resistor absolute tolerance
     - all rppd together (res wcs against bcs)
     - kit res corners
     -
     - simulation: res corners, 27 C, 3.3 V
     - 0.897
     - 2.69
     -
   * - total
     - RSS of the mismatch terms
     -
     -
     - budget
     - 5.930
     - 17.79
     - 1.116
   * - total
     - Monte Carlo, vref bench, 40 seeds
     -
     -
     - signoff sim, tt
     - 5.312
     - 15.94
     - 1.000

Measured shares: the vref bench over the same 40 seeds with mismatch on one group of devices only (mm\_ok=0 on every other), all leaves from their schematics.

.. list-table::
   :header-rows: 1

   * - Group
     - Budget sigma mV
     - Measured sigma mV
     - Measured/budget
   * - q1\_q2
     - 5.622
     - 5.033
     - 0.90
   * - q3
     - 1.691
     - 1.789
     - 1.06
   * - core\_resistors
     - 0.627
     - 0.658
     - 1.05
   * - divider
     - 0.344
     - 0.352
     - 1.02
   * - sources
     - 0.400
     - 0.407
     - 1.02
   * - cascodes
     - 0.002
     - 0.036
     - 16.35
   * - mirror
     - 0.147
     - 0.117
     - 0.79
   * - rest
     - 0.002
     - 0.043
     - 20.02
   * - all groups, RSS
     - 5.930
     - 5.410
     - 0.91

Trim range at 27 C and 3.3 V. A part's centre is the corner's mid-code VREF plus the Monte Carlo's mean shift (+0.75 mV); the trim must reach the mismatch 3 sigma of the budget (17.8 mV) and the package shift that OFFSET leaves to it (±1 mV) beyond it, and the ladder's reach is VREF at codes 63 and 0 against code 32 at that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Centre - 1.200 V, mV
     - Need up mV
     - Ladder up mV
     - Need down mV
     - Ladder down mV
     - Margin mV
   * - tt
     - +0.58
     - 18.2
     - 47.9
     - 19.4
     - 49.5
     - +29.7
   * - res\_wcs
     - -1.99
     - 20.8
     - 47.9
     - 16.8
     - 49.5
     - +27.2
   * - res\_bcs
     - +3.39
     - 15.4
     - 48.0
     - 22.2
     - 49.5
     - +27.3
   * - hbt\_wcs
     - +10.36
     - 8.4
     - 48.0
     - 29.2
     - 49.5
     - +20.3
   * - hbt\_bcs
     - -6.87
     - 25.7
     - 47.9
     - 11.9
     - 49.5
     - +22.3
   * - mos\_ss
     - +0.59
     - 18.2
     - 47.9
     - 19.4
     - 49.5
     - +29.8
   * - mos\_ff
     - +0.57
     - 18.2
     - 48.0
     - 19.4
     - 49.5
     - +29.7
   * - slow\_trim
     - +7.79
     - 11.0
     - 47.9
     - 26.6
     - 49.5
     - +22.9
   * - fast\_trim
     - -4.08
     - 22.9
     - 47.9
     - 14.7
     - 49.5
     - +25.1

Needed: up 25.7 mV (hbt\_bcs), down 29.2 mV (hbt\_wcs); the ladder reaches up 47.9 and down 49.5 mV at tt; least margin +20.3 mV (hbt\_wcs).

Notes

- The resistor absolute tolerance is a process term: it moves every part alike, so it is left out of the RSS and enters the trim range through the corners' mid-code offsets (res corners alone: -2.58 and +2.81 mV).
- The resistor term is V\_PTAT·δ\_RR alone. R1 also sets I\_C, so Q1's V\_BE falls by n·V\_T·δR1 as well; that adds 5.5 % to the term and is left out.
- S\_F = 0.488 V per unit relative collector current error (current drawn at F1). The mirror term is K\_I·δ\_mirror·S\_F with K\_I = I\_MC/I\_C = 0.229 at the operating point; current drawn at EAO gives 0.1118 V per unit mirror error, against K\_I·S\_F = 0.1117 V.
- The mirror term halves with K\_I in the formula at a fixed δ\_mirror, while in the circuit δ\_mirror itself rises at the lower current: the mirror pair gives 0.131 % at 5.71 uA and 0.152 % at half of it, so half of K\_I leaves 0.58 of the term, not 0.50 (make ki\_study measures it).
- The bias mirror (MD, RD against MB, RS) and the replica cascode move both I\_b sources alike: they change K\_I, not the balance of the collectors, and have no term; their share is in group rest.

Run: python3 -m budget run, 761 s.

.. end of generated budget

.. figure:: datasheet/budget.png

   Each term's 3σ at VREF, their RSS and the 40-seed Monte Carlo (``make budget``).

The npn area term dominates, and the budget's RSS lies within an eighth of the Monte Carlo. The folded
cascode does its work: the mirror's mismatch reaches VREF multiplied by K_I, which the
circuit confirms (current drawn at EAO against K_I·S_F in the notes above). Its term is about a
quarter of what an unfolded mirror (K_I = 1) would give by the same formula at the same spread.

K_I, the fraction of the core current that folds into the mirror, was set against noise,
the cascodes' V_T floor and headroom. ``make ki_study`` runs the budget and a 40-seed Monte
Carlo on copies of the netlists with the I_b mirror set for K_I = 0.125, 0.25 and 0.5, the
amplifier unchanged, with the noise and the phase margin at each:

.. generated ki_study: written by scripts/datasheet.py; do not edit

lizard-vref K\_I study at tt, 3.3 V, 27 C, mid-code, every leaf from its schematic (--schematic)

Each K\_I is a copy of the netlists under build/budget/ki\_\*/ with the I\_b mirror (MD width, RD length in vref\_bias) set to (1 + K\_I)·4:1; the amplifier's devices are unchanged. 3 sigma at VREF in mV; the measured columns are the vref bench over 40 seeds with mismatch on that group only. Pair benches at each K\_I's currents, seeds 1 to 200. 'Fixed δ' keeps the mirror spread of K\_I = 0.25 and scales K\_I alone.

.. list-table::
   :header-rows: 1

   * - K\_I set
     - K\_I at op
     - I\_MC uA
     - δ\_mirror %
     - Mirror fixed δ
     - Mirror budget
     - Mirror measured
     - Cascodes budget
     - Cascodes measured
     - I\_b sources budget
     - I\_b sources measured
   * - 0.125
     - 0.106
     - 2.66
     - 0.173
     - 0.205
     - 0.270
     - 0.227
     - 0.0065
     - 0.1088
     - 1.076
     - 1.104
   * - 0.25
     - 0.229
     - 5.71
     - 0.131
     - 0.441
     - 0.441
     - 0.350
     - 0.0067
     - 0.1087
     - 1.200
     - 1.222
   * - 0.5
     - 0.473
     - 11.82
     - 0.100
     - 0.911
     - 0.692
     - 0.540
     - 0.0070
     - 0.1087
     - 1.447
     - 1.460

.. list-table::
   :header-rows: 1

   * - K\_I set
     - I\_b mirror
     - I\_b uA
     - Budget RSS 3σ
     - Monte Carlo 3σ (40)
     - MC mean mV
     - Noise 1 kHz nV/rtHz
     - Phase margin deg
     - Fold empties at, σ
   * - 0.125
     - 4.5:1
     - 27.64
     - 17.76
     - 15.44
     - 1199.88
     - 78.3
     - 63.9
     - 2.7
   * - 0.25
     - 5:1
     - 30.70
     - 17.79
     - 15.47
     - 1199.86
     - 80.4
     - 70.8
     - 5.2
   * - 0.5
     - 6:1
     - 36.80
     - 17.81
     - 15.51
     - 1199.86
     - 84.3
     - 76.5
     - 9.1

Notes

- From K\_I = 0.25 to 0.125 the mirror term falls to 0.47 of its value at a fixed δ\_mirror, to 0.61 in the budget with the pair's own δ\_mirror at the lower current, and to 0.65 in the measured shares.
- 'Fold empties at' is the replica draw, in sigmas of Q3's own V\_BE spread (0.946 mV at K\_I = 0.25), that takes I\_MC to zero: K\_I over dK\_I/dV\_BE3 from the ±1 mV offset runs, a linear estimate. Beyond it the cascodes cut off and the amplifier no longer balances the collectors.

Run: python3 -m budget ki-study (make ki\_study), 1058 s.

.. end of generated ki_study

The mirror term falls with K_I, though by less than K_I itself, since the mirror's own spread
rises at the lower current; the cascodes' V_T floor stays near 0.01 mV at every K_I; the
whole spread does not move, because the npn term dominates. Noise falls with K_I. Against
that, the surplus I_b − I_C that keeps the cascodes on is K_I·I_C itself: at K_I = 0.125 a
2.7σ draw of the replica Q3 empties the fold and the amplifier stops balancing the
collectors, against 5.2σ at 0.25. K_I = 0.25 keeps that margin for the cost of about
2 nV/√Hz; 0.5 buys phase margin that the loop does not need, for 4 nV/√Hz more.

Model
-----

``model/lizard_vref.va`` is a Verilog-A model of the macro for the chip's own simulations
(``make model`` compiles it with OpenVAF into ``build/model/lizard_vref.osdi``; load it with
``pre_osdi`` in ngspice). Its pins are AVDD, AVSS and VREF, and its instance parameters are
the trim code ``code`` (0 to 63), the OFFSET code ``offset`` (0 to 15, 8 at 0 mV) and
``shift``, a part's own error at VREF. It gives

.. math::

   V_{REF} = G\,(1 + g_o\,(o - 8))\,\bigl(V_{BE}(T) + V_T \ln 8\,(r(c) + r_T(c)\,(T - T_0))\bigr)
             + V_B(T) + \bigl(l(T) + R(s)\bigr)\,(V_{AVDD} - V_{AVDD,0})

with :math:`V_{BE}(T) = V_{G0} - (V_{G0} - V_{BE0})\,T/T_0 - X_{TI} V_T \ln(T/T_0)`, the PTAT
gain :math:`r(c)` and its slope :math:`r_T(c)` linear in the code (:math:`r_T` carries the
curvature correction, rsil's TC in R_PTAT against R1, so :math:`V_T r_T (T - T_0)` is its
quadratic term), the divider's gain :math:`G = 1.1735` at OFFSET code 8 with a step
:math:`g_o` of 1 mV over 1.200 V a code :math:`o`, the base current of the core in R_top as :math:`V_B(T)`, a quadratic in
temperature, and the supply term: :math:`l(T)`, the DC gain from AVDD to VREF, quadratic in
temperature, and

.. math::

   R(s) = \frac{(s/\omega_{rise})\,(1 + s/\omega_2)\,Z_u(s)}{P_l(s)\,P_u(s)},
   \qquad P(s) = 1 + \frac{s}{q\,\omega} + \frac{s^2}{\omega^2},

zero at DC: the supply's feed to VREF divided by the loop's gain rises 20 dB a decade from the
loop's dominant pole, steepens at the loop's second pole :math:`\omega_2`, and ends in the
closed loop's poles :math:`P_l` and the upper section :math:`Z_u/P_u`. Its output noise is
:math:`N_w + N_f/f^n` (V²/Hz). The model is continuous in time; it holds no start-up, no
large-signal loop dynamics, no bend of VREF against AVDD beyond the linear term, and no mismatch
other than ``shift``.

The model bench (``benches/model.py``, a bench of ``signoff/lizard_vref.toml``) fits the
parameters at each corner from runs of the transistors at that corner (decks named
``transistors_*``; the model's are ``model_*``): V_BE from VBG − E, the PTAT gain from the
emitter node E and the base current term from VREF − G·VBG, each at TRIM codes 0 and 63 and at
−20, 5, 30, 55 and 85 °C at the corner's supply; :math:`l(T)` from the tangent of VREF against
AVDD at the same points (an AC run at 0.01 Hz); :math:`R(s)` from an AC run at mid-code from
100 Hz to 10 MHz without 1 kHz, 10 kHz and 1 MHz; the noise from the densities at 1 Hz, 10 Hz
and 10 kHz. It then trims the transistors by the production procedure and judges the model
where it was not fitted: VREF at the trimmed code at −20, −7, 17, 42, 70 and 85 °C and at 3.0,
3.3 and 3.6 V, and at OFFSET codes 0 and 15 at 27 °C and 3.3 V (row ``model_agreement``, at
most 1.5 mV; every fit point is at OFFSET code 8), the supply rejection at 1 kHz, 10 kHz
and 1 MHz (own rows within ±2 dB) and the noise at 100 Hz and 1 kHz (own rows within ±10 %),
each against the transistors at mid-code and the corner's temperature and supply, as the psrr
and noise benches run. The parameters that the sign-off run fitted:

.. generated model: written by scripts/datasheet.py; do not edit

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - tt
     - slow
     - fast
   * - ``vbe_ref``
     - V_BE of Q1 at 27 °C
     - mV
     - 658.83
     - 664.39
     - 655.34
   * - ``vg0``
     - V_BE extrapolated to 0 K
     - mV
     - 983.4
     - 983.6
     - 983.3
   * - ``xti``
     - curvature of V_BE (times VT ln T/T0)
     -
     - 3.012
     - 2.998
     - 3.019
   * - ``ratio_base``
     - PTAT gain 2 R_PTAT/R1 at code 0
     -
     - 5.9672
     - 5.9708
     - 5.9623
   * - ``ratio_step``
     - PTAT gain added by one code
     -
     - 0.02451
     - 0.02450
     - 0.02451
   * - ``ratio_tc_base``
     - PTAT gain's slope at code 0
     - ppm/K of 1
     - 2174
     - 2178
     - 2162
   * - ``ratio_tc_step``
     - PTAT gain's slope added by one code
     - ppm/K of 1
     - 4.04
     - 4.02
     - 4.03
   * - ``gain``
     - divider gain (R_top + R_bot)/R_bot
     -
     - 1.1735
     - 1.1735
     - 1.1735
   * - ``base_ref``
     - base current in R_top at 27 °C
     - mV
     - 0.586
     - 1.029
     - 0.322
   * - ``base_tc1``
     - its slope
     - µV/K
     - 5.25
     - 9.50
     - 2.74
   * - ``line_ref``
     - AVDD to VREF at DC, 27 °C
     - µV/V
     - -20.68
     - 121.55
     - -8.63
   * - ``line_tc1``
     - its slope
     - µV/V/K
     - 0.395
     - 0.823
     - -0.378
   * - ``line_tc2``
     - its curvature
     - µV/V/K²
     - 0.0204
     - -0.0110
     - -0.0015
   * - ``second_hz``
     - loop's second pole
     - kHz
     - 1625.6
     - 37.7
     - 2129.4
   * - ``rise_hz``
     - supply gain's rise extended to 0 dB
     - MHz
     - 27.37
     - 24.22
     - 27.61
   * - ``loop_hz``
     - closed loop's poles
     - kHz
     - 3190.5
     - 158.2
     - 3644.6
   * - ``loop_q``
     - their quality factor
     -
     - 1.364
     - 1.241
     - 1.492
   * - ``upper_hz``
     - upper poles
     - MHz
     - 9.093
     - 2.532
     - 10.684
   * - ``upper_q``
     - their quality factor
     -
     - 0.263
     - 1.161
     - 0.512
   * - ``upper_zero_hz``
     - upper zeros
     - MHz
     - 8.643
     - 0.702
     - 10.963
   * - ``upper_zero_q``
     - their quality factor
     -
     - 0.198
     - 0.788
     - 0.371
   * - ``noise_white``
     - white noise
     - nV/√Hz
     - 75.8
     - 72.2
     - 79.7
   * - ``noise_flicker``
     - 1/f noise at 1 Hz
     - nV/√Hz
     - 1054
     - 927
     - 1215
   * - ``noise_exponent``
     - exponent of the 1/f part
     -
     - 1.056
     - 1.055
     - 1.059
   * -
     - trimmed code of the transistors
     -
     - 32
     - 27
     - 35
   * -
     - code of the model's own trim
     -
     - 32
     - 27
     - 35
   * - ``agree_mv``
     - largest difference, −20 to 85 °C, 3.0 to 3.6 V
     - mV
     - 0.0321
     - 0.0753
     - 0.0317
   * - ``psrr_1k_difference_db``
     - rejection at 1 kHz, model less transistors
     - dB
     - -0.73
     - -0.62
     - -0.25
   * - ``psrr_10k_difference_db``
     - rejection at 10 kHz, model less transistors
     - dB
     - -0.42
     - +0.00
     - -0.39
   * - ``psrr_1m_difference_db``
     - rejection at 1 MHz, model less transistors
     - dB
     - +0.75
     - +0.35
     - +0.03
   * - ``noise_100_difference_pct``
     - noise at 100 Hz, model over transistors less one
     - %
     - -0.5
     - -0.4
     - -0.7
   * - ``noise_1k_difference_pct``
     - noise at 1 kHz, model over transistors less one
     - %
     - +0.3
     - +0.6
     - +0.1

.. end of generated model

.. figure:: datasheet/model.png

   VREF of the trimmed transistors (points) and of the model at the same code (lines) at
   3.3 V, and their difference at 3.0, 3.3 and 3.6 V, from the model bench's plot runs
   (``make datasheet``).

Records of the model
~~~~~~~~~~~~~~~~~~~~

Two records are too long for CI and use the model (``scripts/model_records.py``, run by
``make datasheet`` on the model cards of its plot runs). Trim yield: each virtual part's
untrimmed VREF is offset by a normal draw with the error budget's sigma (the RSS of its
mismatch terms), and the part is trimmed by the production procedure on the model at 27 °C and
3.3 V for a package shift of −8, 0 or +7 mV: OFFSET takes the shift, and TRIM trims the die to
1.200 V less it. The draw moves VREF alone, not the trim step, and the model is linear in the
code, so a part lands within half a step unless its code would leave 0 to 63. The die's yield
therefore tests the trim range alone, not a step error, a reading error or a non-linear ladder.
Packaging then adds the shift and its random part, 4 or 8 mV at 3σ ("Voltage Shift in
Plastic-Packaged Bandgap References", section III.C), drawn once a part; the packaged columns
give the share within ±1.0 mV of 1.200 V, which the package's random part, not the trim, sets. Noise: the model's output noise integrated from 0.1 to 10 Hz at mid-code; the
plot bench noise_spectrum integrates the transistors' ``.noise`` over the same band, and its
figures are in the design notes.

.. generated records: written by scripts/datasheet.py; do not edit

Model records from the model cards of build/datasheet/runs (spec/model/CORNER), mismatch sigma 5.930 mV from build/budget/budget.csv, 10000 parts a case, seed 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Package shift
     - OFFSET
     - Parts
     - Die within ±1.0 mV
     - Codes used
     - At code 0 or 63
     - Worst die error
     - Packaged within ±1.0 mV, random 4 mV 3σ
     - Packaged within ±1.0 mV, random 8 mV 3σ
   * - tt
     - -8 mV
     - 15
     - 10000
     - 100.00 %
     - 18 to 47
     - 0
     - +0.778 mV
     - 52.7 %
     - 29.0 %
   * - tt
     - +0 mV
     - 8
     - 10000
     - 100.00 %
     - 17 to 47
     - 0
     - +0.773 mV
     - 52.6 %
     - 29.4 %
   * - tt
     - +7 mV
     - 1
     - 10000
     - 100.00 %
     - 17 to 47
     - 0
     - +0.769 mV
     - 52.8 %
     - 29.2 %
   * - slow
     - -8 mV
     - 15
     - 10000
     - 100.00 %
     - 13 to 43
     - 0
     - +0.778 mV
     - 51.9 %
     - 28.3 %
   * - slow
     - +0 mV
     - 8
     - 10000
     - 100.00 %
     - 13 to 43
     - 0
     - -0.773 mV
     - 52.8 %
     - 29.0 %
   * - slow
     - +7 mV
     - 1
     - 10000
     - 100.00 %
     - 12 to 43
     - 0
     - -0.769 mV
     - 52.7 %
     - 28.9 %
   * - fast
     - -8 mV
     - 15
     - 10000
     - 100.00 %
     - 20 to 48
     - 0
     - +0.778 mV
     - 53.3 %
     - 29.4 %
   * - fast
     - +0 mV
     - 8
     - 10000
     - 100.00 %
     - 19 to 48
     - 0
     - +0.773 mV
     - 52.7 %
     - 29.8 %
   * - fast
     - +7 mV
     - 1
     - 10000
     - 100.00 %
     - 19 to 48
     - 0
     - -0.769 mV
     - 52.7 %
     - 29.6 %

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise 0.1 to 10 Hz, rms
     - Peak to peak (6.6 σ)
   * - tt
     - 2.28 µV
     - 15.0 µV
   * - slow
     - 2.00 µV
     - 13.2 µV
   * - fast
     - 2.62 µV
     - 17.3 µV

.. end of generated records

Layout
------

Two leaves are drawn in Magic (``make layout``): vref_core (the npn13G2 array in common
centroid with its ring of dummies, the interdigitated R1 and R2a, and the rsil row of the
curvature correction beneath them) and vref_amp (the matched pairs of the error amplifier and
C_comp). vref_bias, vref_out, vref_startup, vref_trim, vref_trimdec, vref_offset and
vref_offsetdec are not drawn, so there is no layout of the whole macro yet and no outline or pin
placement to give. The size is the bounding box of the top cell in ``build/layout/LEAF.gds``,
and each leaf's own configuration judges its DRC with the kit's deck and its LVS:

.. generated layout: written by scripts/datasheet.py; do not edit

.. list-table::
   :header-rows: 1

   * - Leaf
     - Width (µm)
     - Height (µm)
     - Area (mm²)
     - DRC, kit deck
     - LVS
     - Run
   * - vref_core
     - 185.7
     - 176.7
     - 0.0328
     - no violation
     - 339 devices and 7 ports match
     - ``signoff run signoff/vref_core.toml``
   * - vref_amp
     - 553.4
     - 125.6
     - 0.0695
     - no violation
     - 22 devices and 7 ports match
     - ``signoff run signoff/vref_amp.toml``

.. end of generated layout

.. figure:: vref_core_layout.png

   vref_core as drawn (``layout/plot_layout.py`` on ``build/layout/vref_core.gds``).

.. figure:: vref_amp_layout.png

   vref_amp as drawn (``layout/plot_layout.py`` on ``build/layout/vref_amp.gds``).

Logic
-----

The macro has no synthesised logic. The trim decoder vref_trimdec is static sg13_hv CMOS on
AVDD, and the kit's standard cells are 1.2 V devices for which the macro has no supply, so there
is no OpenROAD flow and no timing view. TRIM[5:0] is static, and the decoder is simulated as
transistors in every bench.
