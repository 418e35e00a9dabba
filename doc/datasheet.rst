JESLAR hybrid supply for IHP SG13G2
===================================

JESLAR holds a 1.1 V rail within 3 % from 0 to 15 mA of load, from a 1.6 to
1.8 V input, with 100 pF of on-chip cmim decoupling and no external
capacitor. It is meant to supply an on-chip MEMS filter. A linear
regulator and a synchronous buck drive the output in parallel. The linear
regulator sets the voltage and takes every fast load change. A hysteretic
comparator watches a 1:20 replica of the linear output current in the
1 kohm sense resistor R_m and switches the buck, so the linear regulator
carries only a band of current around I_gamma = 20·V_REF/(11·R_m) = 2 mA
and the inductor carries the rest. Every device is sg13_hv.

The RANGE pin selects the band: 3 mA (RANGE low, about 0.74 MHz at 15 mA)
or 1 mA (RANGE at VIN, about 2.2 MHz). A zero-current detector opens the
low-side switch when the inductor current reaches zero, and LX is damped
to VOUT while both switches are off.

Block diagram
-------------

::

    VREF ─► rnet ─ vrefa 0.4 V ─► amp: stage 1, stage 2 + Cc, output stage ─────► VOUT ─┬─ 100 pF cmim
    VOUT ─► rnet ─ vfb 0.4 V ───►  │                  │ replica 1:20                    │
            rnet ─ vrefc 0.1 V ─┐  │                  ▼                                 │
                                └──┼─────────► cmp_core ◄─ sense = R_m · I_linear / 20  │
             RANGE ────────────────┼─────────► (hysteresis)                             │
                                   │                ▼                                   │
                                   │            cmp_out ─ CMP ─► driver ─ GP, GN ─► power ─ LX ─► 130 uH ─┘
                                   │                              ▲ ZC                  │
    bias ─► amp, cmp, zcd, driver  │                             zcd ◄──────────────────┘

The output stage of the linear regulator is split by function. A
small-signal stage (pass device MP with its sense loop through the gate
node X, and the sink device MN) holds the loop margins. A
transient-enhancement path (``jeslar_boost``) drives an auxiliary source
and an auxiliary sink of its own once VOUT leaves a window of about 25 mV
around VREF; the auxiliary source has its own 1:20 replica into R_m. A
fast 160 um source with its own replica, fired through a class-AB drive by
a detector that follows VOUT's own recent level, carries the first
milliamperes of a load step. The auxiliary source's gate also has a
class-AB drive of its own, a PMOS whose gate follows VOUT through 5 pF and
is held at VOUT's level of the last microsecond, so its current grows
about e-fold for each 26 to 40 mV of dip and pulls the gate down five
times over. A clamp on stage 2's output keeps the sense device MS from
turning fully off while the path acts.

Ports
-----

The top subcircuit is ``jeslar VIN PVIN GND PGND VREF RANGE LX VOUT``.

======  =============  ========================================================
Port    Level          Function
======  =============  ========================================================
VIN     1.6 to 1.8 V   analog supply of every block but the power switches
PVIN    equal to VIN   source of the high-side switch, on its own pad
GND     0 V            analog ground
PGND    0 V            source of the low-side switch, on its own pad
VREF    1.1 V          reference input, loaded by about 10 uA
RANGE   0 or VIN       band select, 3 mA band (0) or 1 mA band (VIN)
LX      0 to PVIN      switch node, to the external inductor
VOUT    1.1 V          regulated output, also the inductor's far end
======  =============  ========================================================

Operating conditions
--------------------

=============================  ==============================================
Condition                      Value
=============================  ==============================================
input VIN, PVIN                1.6 to 1.8 V
temperature                    −40 to 85 °C
load                           0 to 15 mA, edges of 100 ns or slower
inductor                       130 uH, 13.6 ohm series (Q of 60 at 1 MHz)
output capacitance             100 pF cmim on chip, no external capacitor
reference VREF                 1.1 V through 50 ohm
=============================  ==============================================

The output window holds for a steady input. No bench steps the input,
and a step of the input from 1.6 to 1.8 V and back in 1 us at 15 mA takes
VOUT briefly outside 1.067 to 1.133 V.

Electrical characteristics
--------------------------

Each row is simulated by ``signoff run signoff/jeslar.toml`` at the three
corners of the specification: tt (1.7 V, 27 °C), slow_cold (ss, 1.6 V,
−40 °C, resistors, capacitors and HBTs wcs) and fast_hot (ff, 1.8 V,
85 °C, bcs). Each corner shows the worst value over the row's conditions
and mismatch samples. The source column gives the netlist: every block is
simulated from its schematic with estimated wire loads, and the comparator
core from its extracted layout wherever a bench holds it. A pending row is
not met and is listed with its best figure and reason in
``signoff/pending``; a stretch row gates nothing.

.. characteristics:begin

.. generated by tools/datasheet_tables.py from signoff run signoff/jeslar.toml, report written 2026-12-24 18:32 UTC; do not edit

.. list-table::
   :header-rows: 1

   * - Parameter
     - Row
     - Limit
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Status
     - Source
   * - lowest output over a 0 to 15 mA load ramp, at both ends of the input range
     - vout_low
     - min 1.067
     - V
     - 1.086
     - 1.086
     - 1.086
     - met
     - schematic, jeslar_cmp_core extracted
   * - highest output over a 0 to 15 mA load ramp, at both ends of the input range
     - vout_high
     - max 1.133
     - V
     - 1.109
     - 1.109
     - 1.109
     - met
     - schematic, jeslar_cmp_core extracted
   * - output dip below its settled value after a 0 to 15 mA load step with a 100 ns edge
     - undershoot
     - max 60
     - mV
     - 71.33
     - 68.78
     - 74.22
     - pending
     - schematic, jeslar_cmp_core extracted
   * - output rise above its settled value after a 15 to 0 mA load step with a 100 ns edge, read on a release 8 us after the step, see Load steps
     - overshoot
     - max 60
     - mV
     - 77.89
     - 78.5
     - 69.22
     - pending
     - schematic, jeslar_cmp_core extracted
   * - peak-to-peak output ripple at 15 mA in both ranges
     - ripple
     - max 30
     - mV
     - 21.03
     - 20.72
     - 22.39
     - met
     - schematic, jeslar_cmp_core extracted
   * - input offset sigma of the hysteretic comparator, untrimmed
     - comparator_offset
     - max 2 (sigma)
     - mV
     - 1.036
     - 1.006
     - 1.044
     - met
     - schematic, jeslar_cmp_core extracted
   * - centre of the linear-current band, 2 mA within 30 %, untrimmed, every mismatch sample, both ranges
     - igamma
     - 1.4 to 2.6
     - mA
     - 2.082
     - 1.809
     - 2.287
     - met
     - schematic, jeslar_cmp_core extracted
   * - linear-loop phase margin at 0 and 15 mA of linear output current
     - phase_margin
     - min 45
     - deg
     - 50.86
     - 54.06
     - 47.12
     - met
     - schematic
   * - input current at zero load with the buck idle, from a transient
     - quiescent
     - max 800
     - uA
     - 790.3
     - n/a
     - n/a
     - met
     - schematic, jeslar_cmp_core extracted
   * - efficiency at 15 mA and 1.8 V input
     - efficiency
     - min 70
     - %
     - 72.64
     - n/a
     - n/a
     - stretch met
     - schematic, jeslar_cmp_core extracted
   * - switching frequency at 15 mA in the low range, 3 mA band
     - fsw_low_range
     - 0.7 to 1.5
     - MHz
     - 0.7412
     - n/a
     - n/a
     - stretch met
     - schematic, jeslar_cmp_core extracted
   * - switching frequency at 15 mA in the high range, 1 mA band
     - fsw_high_range
     - 2 to 4.5
     - MHz
     - 2.224
     - n/a
     - n/a
     - stretch met
     - schematic, jeslar_cmp_core extracted
   * - share of a 15 mA load carried by the buck, whole circuit on transistors, typical corner
     - hybrid_typical
     - min 80
     - %
     - 86.13
     - n/a
     - n/a
     - met
     - schematic, jeslar_cmp_core extracted
   * - share of a 15 mA load carried by the buck, whole circuit on transistors, every corner
     - hybrid_corners
     - min 80
     - %
     - 86.13
     - 86.99
     - 85.05
     - met
     - schematic, jeslar_cmp_core extracted
   * - bias generator settled within 5 % of its final current after the input crosses 1.5 V, fast and slow input ramps
     - startup
     - max 10
     - us
     - 0.03029
     - 0.08759
     - -0
     - met
     - schematic, jeslar_cmp_core extracted
   * - switching frequency of the behavioural model against the transistors at 15 mA, parameters from block benches at the same corner
     - model_fsw
     - max 15
     - %
     - 1.39
     - 2.829
     - 0.7688
     - met
     - model against schematic, jeslar_cmp_core extracted
   * - shortest non-overlap between the power switches' gate drives, both edges
     - dead_time
     - min 1
     - ns
     - 3.291
     - 3.543
     - 3.08
     - met
     - schematic
   * - lowest output over 30 fixed-seed mismatch samples: each sample's regulated level at zero load
     - mismatch_vout_low
     - min 1.067
     - V
     - 1.081
     - 1.081
     - 1.079
     - met
     - schematic, jeslar_cmp_core extracted
   * - highest output over the same 30 samples, and the whole circuit at 15 mA on the sample whose level is highest
     - mismatch_vout_high
     - max 1.133
     - V
     - 1.113
     - 1.111
     - 1.113
     - met
     - schematic, jeslar_cmp_core extracted
   * - three sigma of the error amplifier's input offset over the 30 samples, referred to vout; the architecture's VOUT error budget gives it 8 mV
     - amp_offset
     - max 8
     - mV
     - 5.732
     - 5.544
     - 5.89
     - met
     - schematic, jeslar_cmp_core extracted
   * - three sigma of the output error that the reference and feedback strings' mismatch makes, over the 30 samples; the architecture's VOUT error budget gives the string ratio 2 mV
     - string_ratio
     - max 2
     - mV
     - 4.923
     - 4.923
     - 4.921
     - stretch miss
     - schematic, jeslar_cmp_core extracted
   * - smallest margin of the closed loops at 0.5, 2 and 3.5 mA sourcing, where g_m of the pass device sweeps twentyfold
     - loop_sourcing
     - min 45
     - deg
     - 42.83
     - 45.95
     - 41.03
     - pending
     - schematic
   * - smallest margin of the closed loops at 1, 5 and 14.5 mA sinking, with the sink path and its gate loop closed
     - loop_sinking
     - min 45
     - deg
     - 24.86
     - 25.73
     - 24.05
     - pending
     - schematic
   * - smallest margin of the transient-enhancement path's own loops, source and sink, each read with vout held at the window pair's edge and its auxiliary device held at 1 mA by a dc-only hold on its gate, the linear loops closed; the class-AB drive on the source's gate is read at its rest current, since its held level follows vout at dc
     - enhancement_margin
     - min 45
     - deg
     - 53.61
     - 46.33
     - 64.22
     - met
     - schematic
   * - standing current of the sink device at zero load, every mismatch sample of the igamma runs
     - mn_standing
     - 20 to 50
     - uA
     - 26.48
     - 20.71
     - 44.27
     - met
     - schematic, jeslar_cmp_core extracted
   * - largest inductor current 6 us after a release from 15 mA, so the buck has stopped switching, both ranges
     - idle_after_release
     - max 200
     - uA
     - 9.843e-05
     - 1.531e-06
     - 0.02218
     - met
     - schematic, jeslar_cmp_core extracted
   * - input current at zero load with the buck idle, from a transient, at every corner and in both ranges; the quiescent row binds it at tt only
     - idle_current
     - none
     - uA
     - 790.3
     - 562.2
     - 1088
     - stretch, measured
     - schematic, jeslar_cmp_core extracted
   * - most negative inductor current after a release from 15 mA; the zero-current detector must open the low-side switch before the inductor draws 1 mA back from the output
     - release_reverse_current
     - min -1
     - mA
     - -0.03657
     - -0.1322
     - 2.199e-05
     - met
     - schematic, jeslar_cmp_core extracted
   * - inductor current when the zero-current detector opens the low-side switch, every mismatch sample; negative is current drawn back from the output
     - zcd_reverse_current
     - min -0.5
     - mA
     - 0.3078
     - 0.1406
     - 0.4755
     - met
     - schematic
   * - time from the start of a 0 to 15 mA load edge of 100 ns until the output stage's added current reaches half the load's, linear regulator alone
     - answer_rise
     - max 5
     - ns
     - 10.3
     - 10.83
     - 9.547
     - pending
     - schematic
   * - rate at which the output stage's current tracks the rising load ramp per volt of output error, over the ramp's second half, linear regulator alone
     - k_rise
     - min 6
     - mS/ns
     - 2.401
     - 2.376
     - 2.418
     - pending
     - schematic
   * - supply current of jeslar_amp at zero load, linear regulator alone
     - amp_idle
     - none
     - uA
     - 441.9
     - 319.9
     - 600.7
     - stretch, measured
     - schematic
   * - supply current of jeslar_boost, the transient-enhancement path, at zero load, linear regulator alone
     - boost_idle
     - none
     - uA
     - 257.9
     - 174.8
     - 366.8
     - stretch, measured
     - schematic
   * - idle current of the auxiliary source of the transient-enhancement path at zero load; it must conduct at rest to start within a few ns, and stay under the pass device's own idle current of about 65 uA plus the standing loads it displaces
     - aux_source_idle
     - 5 to 150
     - uA
     - 21.61
     - 5.231
     - 44.67
     - met
     - schematic
   * - idle current of the auxiliary sink of the transient-enhancement path
     - aux_sink_idle
     - 3 to 80
     - uA
     - 23.23
     - 5.443
     - 40.33
     - met
     - schematic
   * - largest rise of the output above its settled level from the 0 to 15 mA edge until the release, as the enhancement path hands the load back to the pass device and the buck
     - rise_after_step
     - max 30
     - mV
     - 42.86
     - 49.78
     - 36.46
     - pending
     - schematic, jeslar_cmp_core extracted
   * - peak-to-peak output ringing above 30 MHz over each 100 ns load edge and the 500 ns after it, the larger of the two edges
     - step_ringing
     - max 10
     - mV
     - 41.71
     - 38.11
     - 43.48
     - pending
     - schematic, jeslar_cmp_core extracted
   * - peak-to-peak output excursion over the 2 us after the inductor has emptied following a release from 15 mA, with the zero-current latch holding both switches off
     - release_ringing
     - max 10
     - mV
     - 56.2
     - 65.32
     - 9.157
     - pending
     - schematic, jeslar_cmp_core extracted
   * - largest departure of the output from its own mean in steady switching at 3.6 mA in the low range, where the zero-current latch sets and the LX damper acts every cycle
     - band_edge_excursion
     - max 15
     - mV
     - 12.4
     - n/a
     - n/a
     - met
     - schematic, jeslar_cmp_core extracted
   * - as band_edge_excursion at 3.2 mA, since the upper trip is 2.9 mA at slow_cold and the valley at 3.6 mA stays above the detector's trip
     - band_edge_excursion_slow_cold
     - max 15
     - mV
     - n/a
     - 12.91
     - n/a
     - met
     - schematic, jeslar_cmp_core extracted
   * - as band_edge_excursion at 4.2 mA, since the upper trip is 4.0 mA at fast_hot and the buck stops at 3.6 mA
     - band_edge_excursion_fast_hot
     - max 15
     - mV
     - n/a
     - n/a
     - 13.38
     - met
     - schematic, jeslar_cmp_core extracted
   * - time in which the LX damper's gate and the gate of either power switch are both past half swing, over every edge of the driver bench
     - damper_overlap
     - max 0
     - ns
     - 0
     - 0
     - 0
     - met
     - schematic
   * - on resistance of the high-side switch Mp while it carries the driver bench's inductor current
     - switch_resistance_p
     - max 5
     - ohm
     - 3.565
     - 4.001
     - 3.18
     - met
     - schematic
   * - on resistance of the low-side switch Mn while it carries the driver bench's inductor current
     - switch_resistance_n
     - max 5
     - ohm
     - 3.054
     - 2.815
     - 3.2
     - met
     - schematic

.. characteristics:end

The comparator core is the one drawn block. Its own configuration,
``signoff/jeslar_cmp_core.toml``, requires zero DRC errors and an LVS
match and judges the offset on the extracted netlist with the bias,
resistor network and output stage as schematics around it:

.. core-characteristics:begin

.. generated by tools/datasheet_tables.py from signoff run signoff/jeslar_cmp_core.toml, report written 2026-12-24 18:34 UTC; do not edit

.. list-table::
   :header-rows: 1

   * - Parameter
     - Row
     - Limit
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Status
     - Source
   * - input offset sigma of the hysteretic comparator core, untrimmed, on its extracted layout
     - comparator_offset
     - max 2 (sigma)
     - mV
     - 1.036
     - 1.006
     - 1.044
     - met
     - layout

.. core-characteristics:end

Output level over mismatch
--------------------------

The rows mismatch_vout_low and mismatch_vout_high judge the output window
on 30 fixed-seed mismatch samples at each corner. The level bench reads
each sample's regulated level at zero load from the operating point of the
linear regulator with its idle power stage, and runs the whole circuit in
steady switching at 15 mA on the samples whose levels are lowest and
highest, in both ranges. In the run named above the level spreads by
2.76, 2.70 and 2.80 mV sigma at tt, slow_cold and fast_hot, from 1.0926 to
1.1042 V over the samples (schematic). The error amplifier's offset makes
5.5 to 5.9 mV of it at 3 sigma referred to VOUT, within the 8 mV that the
VOUT error budget gives it (amp_offset). The mismatch of the reference and
feedback strings adds 4.9 mV at 3 sigma, over the budget's 2 mV for the
string ratio (string_ratio, a stretch row). At 15 mA the lowest sample sits
8 to 14 mV under its level at zero load, most in the 3 mA band, where the
ripple is largest.

The nominal part sits lowest at 15 mA at ss, 1.6 V and 85 °C. There the
crossing configuration's level bench (``signoff sim
crossings/jeslar_crossings.toml level --corner slow_hot``, run of
2026-12-24 15:43 UTC, schematic with the extracted comparator core) gives
1.0751 V on the lowest sample and 1.1151 V on the highest, both in the
3 mA band.

Load steps
----------

The output bench drives the linear regulator alone (bias, divider,
amplifier, enhancement path and the idle power stage) with a 0 to 15 mA
step and its release, each with a 100 ns edge. The stage's current is the
load's plus the output capacitor's. The answer is the time from the edge's
start until the stage's added current reaches half the load's, and K is the
stage's current change over the ramp's second half divided by the integral
of the output's error over it. The whole-circuit step bench gives each
edge's part of the undershoot and overshoot rows, which are taken over the
whole response to both edges. Its release comes 8 us after the step, and
the rise on the release depends on where in the buck's switching cycle the
release falls, so a release at another point of the cycle can rise
further than the figures below. No bench sweeps the release time.

.. load-step:begin

.. generated by tools/datasheet_tables.py from signoff run signoff/jeslar.toml, report written 2026-12-24 18:32 UTC; do not edit

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - stage's answer to a 0 to 15 mA ramp, half the load's current
     - ns
     - 10.3
     - 10.83
     - 9.547
     - schematic
   * - K over the rising ramp's second half
     - mS/ns
     - 2.401
     - 2.376
     - 2.418
     - schematic
   * - stage's answer to a 15 to 0 mA ramp, half the load's current
     - ns
     - 5.463
     - 6.454
     - 4.578
     - schematic
   * - K over the falling ramp's second half
     - mS/ns
     - 3.322
     - 2.86
     - 4.706
     - schematic
   * - amplifier supply current at zero load
     - uA
     - 441.9
     - 319.9
     - 600.7
     - schematic
   * - enhancement path supply current at zero load
     - uA
     - 257.9
     - 174.8
     - 366.8
     - schematic
   * - whole circuit, dip on the rising edge
     - mV
     - 71.33
     - 68.78
     - 74.22
     - schematic, jeslar_cmp_core extracted
   * - whole circuit, rise after the rising edge
     - mV
     - 42.86
     - 49.78
     - 36.46
     - schematic, jeslar_cmp_core extracted
   * - whole circuit, rise on the release
     - mV
     - 77.89
     - 78.5
     - 69.22
     - schematic, jeslar_cmp_core extracted
   * - whole circuit, dip after the release
     - mV
     - 42.45
     - 45.43
     - 38.22
     - schematic, jeslar_cmp_core extracted

.. load-step:end

The output bench also reads each gate that a load edge attacks, on that
edge: its peak slew (averaged over 0.5 ns), the peak of the current that
drives it on, that current 100 ns after the edge's start, and the output's
departure from rest when the drive has risen by a tenth of its swing,
which is the trigger window as the waveform shows it. On the rising edge
these are the auxiliary source's gate AD with the class-AB drive xdo, the
fast source's gate fg with xdna and the pass gate X with its sink MT, and
on the release the auxiliary sink's gate BD with xpc and the sink device's
gate ND with mcg. The step bench gives the largest rise of stage 2's output
v2 above its rest between the step and the release.

.. load-step-gates:begin

.. generated by tools/datasheet_tables.py from signoff run signoff/jeslar.toml, report written 2026-12-24 18:32 UTC; do not edit

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - AD, auxiliary source gate, peak slew on the rising edge
     - mV/ns
     - 18.89
     - 20.13
     - 17.54
     - schematic
   * - AD, peak of the class-AB drive
     - uA
     - 36.56
     - 30.87
     - 44.25
     - schematic
   * - AD, drive 100 ns after the edge's start
     - uA
     - 30.66
     - 26.13
     - 37.12
     - schematic
   * - AD, output dip when the drive has risen a tenth of its swing
     - mV
     - 17.25
     - 17.45
     - 17.09
     - schematic
   * - fg, fast source gate, peak slew
     - mV/ns
     - 301.2
     - 389.6
     - 218.7
     - schematic
   * - fg, peak of its drive
     - uA
     - 114.5
     - 133.7
     - 97.43
     - schematic
   * - fg, drive 100 ns after the edge's start
     - uA
     - 10.36
     - 13.79
     - 6.72
     - schematic
   * - fg, output dip at its trigger
     - mV
     - 39.18
     - 40.58
     - 36.83
     - schematic
   * - X, pass gate, peak slew
     - mV/ns
     - 21.77
     - 19.9
     - 22.9
     - schematic
   * - X, peak of its sink (MT)
     - uA
     - 127.3
     - 100.4
     - 162
     - schematic
   * - X, sink 100 ns after the edge's start
     - uA
     - 93.05
     - 67.96
     - 127.6
     - schematic
   * - X, output dip at its trigger
     - mV
     - 5.133
     - 5.739
     - 4.517
     - schematic
   * - BD, auxiliary sink gate, peak slew on the release
     - mV/ns
     - 6.66
     - 10.99
     - 4.055
     - schematic
   * - BD, peak of its drive
     - uA
     - 29.74
     - 23.25
     - 35.92
     - schematic
   * - BD, drive 100 ns after the edge's start
     - uA
     - 25.43
     - 20.27
     - 31.7
     - schematic
   * - BD, output rise at its trigger
     - mV
     - 8.92
     - 9.648
     - 7.021
     - schematic
   * - ND, sink device gate, peak slew on the release
     - mV/ns
     - 6.698
     - 2.804
     - 6.906
     - schematic
   * - ND, peak of its drive
     - uA
     - 76.92
     - 48.89
     - 75.29
     - schematic
   * - ND, drive 100 ns after the edge's start
     - uA
     - 76.66
     - 25.64
     - 75.11
     - schematic
   * - ND, output rise at its trigger
     - mV
     - 48.69
     - 52.21
     - 30.05
     - schematic
   * - whole circuit, largest rise of stage 2's output on the rising edge
     - mV
     - 143.9
     - 169.8
     - 124
     - schematic, jeslar_cmp_core extracted

.. load-step-gates:end

Switching frequency and ripple
------------------------------

The buck switches at the rate set by the band as switched. Each edge of the
switching loop takes a delay (the comparator's and the driver's), during
which the inductor current keeps the slope it had, so the band widens by
each delay times the slope that follows its trip:

.. math::

   \Delta I = \frac{2 V_h}{R_m r} + t_{up} S_{off} + t_{down} S_{on}, \qquad
   S_{on} = \frac{V_{IN} - V_{OUT} - I_L (R_L + R_{on,p})}{L}, \qquad
   S_{off} = \frac{V_{OUT} + I_L (R_L + R_{on,n})}{L}

and :math:`f_{sw} = 1/(\Delta I/S_{on} + \Delta I/S_{off})`, where
:math:`V_h` is half the comparator's hysteresis, :math:`r` the replica
ratio and :math:`I_L` the load less the band's centre. The ripple is the
inductor's triangular ripple current, which the linear regulator takes,
through the regulator's output impedance :math:`Z(j\omega)`, summed over
the harmonics of :math:`f_{sw}`. Between 1 and 5 MHz the output
admittance is close to :math:`K/(j\omega) + j\omega C`, so each slope
change steps VOUT by about :math:`(S_{on} + S_{off})/K`, with the
overshoot of the loop.

The behavioural model in ``model/`` computes these figures from block
benches at the same corner (``python3 -m model.bench``, run by signoff as
the model bench): the driver bench gives each edge's delay from CMP to LX
and both R_on; the linear regulator alone at 2 mA gives R_m, the replica
ratio, the idle subtraction, :math:`Z(j\omega)` and its output noise; the
comparator bench, with its ramps at the slopes of the model's operating
point, gives the offset, the hysteresis and each edge's delay. The same
bench then simulates the whole circuit at 15 mA and compares.

.. model-figures:begin

.. generated by tools/datasheet_tables.py from signoff run signoff/jeslar.toml, report written 2026-12-24 18:32 UTC; do not edit

.. list-table::
   :header-rows: 1

   * - Parameter
     - Band
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - switching frequency at 15 mA, model
     - 3 mA
     - MHz
     - 0.7515
     - 0.7595
     - 0.6981
     - model
   * - switching frequency at 15 mA, model
     - 1 mA
     - MHz
     - 2.248
     - 2.14
     - 2.155
     - model
   * - switching frequency at 15 mA, transistors
     - 3 mA
     - MHz
     - 0.7412
     - 0.7386
     - 0.6928
     - schematic
   * - switching frequency at 15 mA, transistors
     - 1 mA
     - MHz
     - 2.224
     - 2.083
     - 2.147
     - schematic
   * - model against transistors (model_fsw)
     - 3 mA
     - %
     - 1.39
     - 2.829
     - 0.7688
     - model, schematic
   * - model against transistors (model_fsw)
     - 1 mA
     - %
     - 1.046
     - 2.701
     - 0.4031
     - model, schematic
   * - output ripple at 15 mA, model
     - 3 mA
     - mV
     - 21.18
     - 20.59
     - 20.88
     - model
   * - output ripple at 15 mA, model
     - 1 mA
     - mV
     - 15.95
     - 16.07
     - 16.55
     - model
   * - output ripple at 15 mA, transistors
     - 3 mA
     - mV
     - 21.03
     - 20.72
     - 22.39
     - schematic
   * - output ripple at 15 mA, transistors
     - 1 mA
     - mV
     - 13.37
     - 14.69
     - 13.61
     - schematic
   * - linear-current band as switched, model
     - 3 mA
     - mA
     - 2.989
     - 2.248
     - 3.894
     - model
   * - linear-current band as switched, model
     - 1 mA
     - mA
     - 0.999
     - 0.7977
     - 1.261
     - model
   * - linear-current band as switched, transistors
     - 3 mA
     - mA
     - 3.006
     - 2.276
     - 3.905
     - schematic
   * - linear-current band as switched, transistors
     - 1 mA
     - mA
     - 1.007
     - 0.8137
     - 1.265
     - schematic
   * - I_gamma, model
     - 3 mA
     - mA
     - 2.055
     - 1.893
     - 2.258
     - model
   * - I_gamma, model
     - 1 mA
     - mA
     - 2.054
     - 1.892
     - 2.256
     - model
   * - output noise 10 Hz to 10 MHz, estimate from .noise
     - 3 mA
     - uV rms
     - 177.8
     - 155.4
     - 198.8
     - schematic
   * - output noise 10 Hz to 10 MHz, estimate from .noise
     - 1 mA
     - uV rms
     - 177.8
     - 155.4
     - 198.8
     - schematic

.. model-figures:end

The parameters that the model took from the block benches:

.. model-parameters:begin

.. generated by tools/datasheet_tables.py from signoff run signoff/jeslar.toml, report written 2026-12-24 18:32 UTC; do not edit

.. list-table::
   :header-rows: 1

   * - Parameter
     - Band
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - comparator hysteresis, half width
     - 3 mA
     - mV
     - 67.22
     - 53.43
     - 81.47
     - block bench
   * - comparator hysteresis, half width
     - 1 mA
     - mV
     - 18.39
     - 14.77
     - 22.47
     - block bench
   * - comparator delay, rising edge
     - 3 mA
     - ns
     - 16.34
     - 15.75
     - 16.62
     - block bench
   * - comparator delay, rising edge
     - 1 mA
     - ns
     - 14.7
     - 14.61
     - 14.72
     - block bench
   * - comparator delay, falling edge
     - 3 mA
     - ns
     - 15.65
     - 13.57
     - 16.73
     - block bench
   * - comparator delay, falling edge
     - 1 mA
     - ns
     - 14.74
     - 12.79
     - 15.59
     - block bench
   * - CMP to LX delay, Mp on
     - 3 mA
     - ns
     - 5.838
     - 6.795
     - 5.245
     - block bench
   * - CMP to LX delay, Mp on
     - 1 mA
     - ns
     - 5.838
     - 6.795
     - 5.245
     - block bench
   * - CMP to LX delay, Mp off
     - 3 mA
     - ns
     - 2.378
     - 3.018
     - 2.101
     - block bench
   * - CMP to LX delay, Mp off
     - 1 mA
     - ns
     - 2.378
     - 3.018
     - 2.101
     - block bench
   * - R_on of Mp
     - 3 mA
     - ohm
     - 3.565
     - 4.001
     - 3.18
     - block bench
   * - R_on of Mp
     - 1 mA
     - ohm
     - 3.565
     - 4.001
     - 3.18
     - block bench
   * - R_on of Mn
     - 3 mA
     - ohm
     - 3.054
     - 2.815
     - 3.2
     - block bench
   * - R_on of Mn
     - 1 mA
     - ohm
     - 3.054
     - 2.815
     - 3.2
     - block bench
   * - R_m
     - 3 mA
     - ohm
     - 993.6
     - 1082
     - 904.5
     - block bench
   * - R_m
     - 1 mA
     - ohm
     - 993.6
     - 1082
     - 904.5
     - block bench
   * - replica ratio, times 1000
     - 3 mA
     - 
     - 49.88
     - 49.72
     - 49.99
     - block bench
   * - replica ratio, times 1000
     - 1 mA
     - 
     - 49.88
     - 49.72
     - 49.99
     - block bench
   * - outer loop K, 1 to 5 MHz
     - 3 mA
     - mS/us
     - 959.1
     - 809.9
     - 1107
     - block bench
   * - outer loop K, 1 to 5 MHz
     - 1 mA
     - mS/us
     - 959.1
     - 809.9
     - 1107
     - block bench
   * - output capacitance
     - 3 mA
     - pF
     - 101.8
     - 111.8
     - 91.77
     - block bench
   * - output capacitance
     - 1 mA
     - pF
     - 101.8
     - 111.8
     - 91.77
     - block bench

.. model-parameters:end

I_gamma and its spread
----------------------

The comparator trips at the centre of the band when
:math:`R_m (r I_{pass} - I_{sub}) = V_{refc} + V_{os}`, so the linear
output current at the centre is

.. math::

   I_\gamma = \frac{(V_{refc} + V_{os})/R_m + I_{sub}}{r} - I_{idle}

where :math:`I_{sub}` is the current subtracted from the replica's drain
and :math:`I_{idle}` what the pass devices carry beyond the load (MN's and
the auxiliary sink's standing currents and the feedback string). R_m
follows the resistor corner, so I_gamma moves from corner to corner as the
model's I_gamma row above shows. The mismatch spread comes from eight
fixed-seed samples of the comparator and the linear regulator at tt, each
with its own offset and sense path:

.. model-spread:begin

.. generated by tools/datasheet_tables.py from signoff run signoff/jeslar.toml, report written 2026-12-24 18:32 UTC; do not edit

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt, 3 mA band
   * - I_gamma sigma over 8 mismatch samples
     - uA
     - 30.02
   * - I_gamma 3 sigma over its mean
     - %
     - 4.402
   * - comparator offset sigma, same samples
     - mV
     - 0.8757
   * - replica ratio sigma
     - %
     - 1.28

.. model-spread:end

Output noise
------------

The output noise is an estimate from a .noise analysis of the linear
regulator alone at 2 mA, integrated from 10 Hz to 10 MHz. ngspice has no
periodic noise analysis and its devices are silent in transient, so the
switching of the buck is not in it. The rppd resistors contribute their
thermal noise in .noise (at tt, one 10 kohm unit of the upper feedback
string gives 13 nV/√Hz at VOUT and one of the lower string 23 nV/√Hz,
the 12.9 nV/√Hz of 10 kohm times 1 and 1.75, from the per-device densities
of one .noise run of the model's linear bench, schematic), and flicker
noise dominates below 10 kHz.

Typical performance curves
--------------------------

Every curve is simulated at tt from the schematic with the comparator core
extracted, unless its caption says otherwise, and is made by the make
target named under it. The curves were made on 2026-12-24 from the
circuits of the clean-clone run named above.

.. figure:: steady.png

   VOUT, linear current and inductor current at 15 mA, 1.7 V, 3 mA band
   (``make steady``, run of 2026-12-24 16:02 UTC).

.. figure:: regulation.png

   VOUT over a 0 to 15 mA load ramp at 1.6 and 1.8 V
   (``make plot-regulation``, run of 2026-12-24 15:41 UTC).

.. figure:: step.png

   Load step from 0 to 15 mA and release, 100 ns edges (``make plot-step``, run of 2026-12-24 15:43 UTC).

.. figure:: loop.png

   Gain and phase of the outer loop at 0 and 15 mA of linear current
   (``make plot-loop``, run of 2026-12-24 15:43 UTC).

.. figure:: efficiency.png

   Efficiency over load at 1.6 and 1.8 V, 3 mA band (``make plot-efficiency``, run of 2026-12-24 15:50 UTC).

.. figure:: fsw.png

   Switching frequency over load, transistors and model, in both bands
   (``make plot-fsw``, run of 2026-12-24 16:00 UTC).

.. figure:: comparator.png

   Comparator output against its differential input in both bands
   (``make plot-comparator``, run of 2026-12-24 15:43 UTC).

.. figure:: cmp_core_layout.png

   The drawn comparator core (``make layout-png``).

Limitations
-----------

The rows marked pending in the table above are not met. The step rows
(undershoot and overshoot, 60 mV) and the ringing rows of the enhancement
path are the largest misses; their best figures and the attempts made are
in ``doc/design_notes.rst``. The crossing corners outside the
specification's three (``doc/crossings.rst``) add a ripple miss at ss,
1.6 V and 85 °C (33.8 mV) and an auxiliary source idle of 4.6 uA against
5 uA at ss with bcs passives. The enable and quiet modes, the trim of
I_gamma and the drawn sense network are not built yet.

Until the soft-start is built, VOUT leaves its window at start-up. The
step bench ramps the supplies in 1 us at zero load, and in its run of
2026-12-24 18:32 UTC (schematic, comparator core extracted) VOUT peaks at
1.36 V at slow_cold, 1.23 V at tt and 1.17 V at fast_hot. At slow_cold it
follows the input to within 0.1 V near the ramp's end and stays inside
the window only from 3.3 us after the supplies start, against 1.5 and
1.7 us at tt and fast_hot. These figures were read from the bench's
waveform before the load comes on, and no row reads them. No bench ramps
the input faster; a faster ramp leaves the loop less time, so VOUT can
follow the input nearly to its level for a moment. Design review item S4
found the overshoot on an earlier netlist, with a 1.25 V peak.
