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
transient-enhancement path drives an auxiliary source and an auxiliary
sink of its own once VOUT leaves a window of about 25 mV around VREF; the
auxiliary source has its own 1:20 replica into R_m.

Ports
-----

The top subcircuit is ``jeslar VIN PVIN GND PGND VREF RANGE LX VOUT``.

======  ===========  ==========================================================
Port    Level        Function
======  ===========  ==========================================================
VIN     1.6 to 1.8 V analog supply of every block but the power switches
PVIN    equal to VIN source of the high-side switch, on its own pad
GND     0 V          analog ground
PGND    0 V          source of the low-side switch, on its own pad
VREF    1.1 V        reference input, loaded by about 10 uA
RANGE   0 or VIN     band select, 3 mA band (0) or 1 mA band (VIN)
LX      0 to PVIN    switch node, to the external inductor
VOUT    1.1 V        regulated output, also the inductor's far end
======  ===========  ==========================================================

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

.. characteristics:end

The comparator core is the one drawn block. Its own configuration,
``signoff/jeslar_cmp_core.toml``, requires zero DRC errors and an LVS
match and judges the offset on the extracted netlist with the bias,
resistor network and output stage as schematics around it:

.. core-characteristics:begin

.. core-characteristics:end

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

.. model-figures:end

The parameters that the model took from the block benches:

.. model-parameters:begin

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

.. model-spread:end

Output noise
------------

The output noise is an estimate from a .noise analysis of the linear
regulator alone at 2 mA, integrated from 10 Hz to 10 MHz. ngspice has no
periodic noise analysis and its devices are silent in transient, so the
switching of the buck is not in it. The rppd resistors contribute their
thermal noise in .noise (at tt, one 10 kohm unit of the upper feedback
string gives 13 nV/√Hz at VOUT and one of the lower string 23 nV/√Hz,
the 12.9 nV/√Hz of 10 kohm times 1 and 1.75), and flicker noise of the
amplifier's input devices dominates below 10 kHz.

Typical performance curves
--------------------------

Every curve is simulated at tt from the schematic with the comparator core
extracted, unless its caption says otherwise, and is made by the make
target named under it.

.. figure:: steady.png

   VOUT, linear current and inductor current at 15 mA, 1.7 V, 3 mA band
   (``make steady``).

.. figure:: regulation.png

   VOUT over a 0 to 15 mA load ramp at 1.6 and 1.8 V
   (``make plot-regulation``).

.. figure:: step.png

   Load step from 0 to 15 mA and release, 100 ns edges (``make plot-step``).

.. figure:: loop.png

   Gain and phase of the outer loop at 0 and 15 mA of linear current
   (``make plot-loop``).

.. figure:: efficiency.png

   Efficiency over load at 1.6 and 1.8 V, 3 mA band (``make plot-efficiency``).

.. figure:: fsw.png

   Switching frequency over load, transistors and model, in both bands
   (``make plot-fsw``).

.. figure:: comparator.png

   Comparator output against its differential input in both bands
   (``make plot-comparator``).

.. figure:: cmp_core_layout.png

   The drawn comparator core (``make layout-png``).

Limitations
-----------

The rows marked pending in the table above are not met. The step rows
(undershoot and overshoot, 60 mV) and the ringing rows of the enhancement
path are the largest misses; their best figures and the attempts made are
in ``doc/design_notes.rst``. The crossing corners outside the
specification's three (``doc/crossings.rst``) add a ripple miss at ss,
1.6 V and 85 °C.
