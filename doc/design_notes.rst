Design notes
============

Each entry records a failure met while designing, its cause and its fix.
Figures are from the schematic at tt unless a corner is named.

Amplifier bias line left open
-----------------------------

The first amplifier netlist drew nothing from the bias block: the PMOS
diode was on an internal net, not on the IB port, so every stage sat
unbiased and VOUT stayed at 0 V. The diode now sits on IB.

Operating point of the start-up circuit
---------------------------------------

``.op`` on the bias generator found the state with no current, and the
operating point of the whole switching circuit did not converge at all
(transient operating point failed, timestep too small). Every bench
that needs the bias running starts from a transient (the supplies ramp in
1 us from zero, with ``uic``), and the idle current is taken from a
transient.

Local loop ringing at zero load
-------------------------------

With only the MS mirror driving X, the output stage rang at 2.5 MHz with
20 mV peak to peak at zero load, and the loop bench gave 0 degrees at X.
X and VOUT were two integrators. A damping branch (4 kohm into 5 pF to VIN)
and the capacitively coupled common-gate path from VOUT into X add the
zero; the X loop now has 53 degrees at zero load.

A large damping capacitor stalls X
----------------------------------

20 pF of damping at X gave 62 degrees at zero load, but on a 0 to 15 mA step
X could not fall in time and VOUT dropped to -0.77 V. The damping capacitor
is 5 pF, and the step is carried by the common-gate path (10 pF from VOUT)
and the deficit path.

Sink path could not sink 14.5 mA
--------------------------------

At 14.5 mA sinking VOUT rose to 1.38 V: the stage 2 output reached ground
before MS carried enough current, and the common-gate device into the MN
mirror left MPE in triode. MS is 80 um wide, the common-gate device 60 um,
and MN is 120 times its diode.

Sink loop margin
----------------

With MN at 120 times its diode the sink loop had -5 degrees at 1 mA
sinking. 2 kohm into 10 pF on the gate of MN brings it to 35 degrees at
1 mA and 25 to 27 degrees at 5 mA over the three corners; this is still
under 45 degrees and listed as pending.

X loop at high load
-------------------

At 15 mA the output impedance peaked at 60 MHz (the X loop had under
10 degrees), because the loop gain through X grows with g_m of MP. Loading
X with a diode-connected 1/80 of MP whose current is returned through a
filtered sink raised it to 31 degrees at tt (10 degrees at slow_cold with
the 1.6 MHz filter described below). Smaller ratios (1/40, 1/20)
kept more margin but stalled X on a fast load step, since the diode's
current must be met by the pull-down before the filtered sink follows.
This is still under 45 degrees and listed as pending.

Whole-circuit transients stopped with timestep too small
--------------------------------------------------------

The whole-circuit benches stopped with "timestep too small" a few
microseconds into switching, always while the comparator latch
regenerated; ngspice named the supply node next to the PVIN source, which
carries no fast signal. A 5 ns step limit, the default sparse solver and
10 fF on the latch outputs together failed in about half the runs. The
benches limit the step to 1 ns and use KLU, and the latch outputs carry
their estimated 30 fF of wire to the second pair; no run has stopped since.
The igamma bench, with no power stage but a 20 ns step limit, stopped the
same way in one of 60 runs; it now uses KLU and a 2 ns limit. The undamped
1 nH bond wires resonating with 1 pF pads also stalled the
timestep; each pad reaches the substrate through 10 ohm and each bond wire
has 10 ohm across it.

Bias current kicked by switched lines
-------------------------------------

The start-up bench found the bias current dipping 8 % at every switching
cycle, so it never settled within 5 %. The zero-current detector's bias
line is switched with the low-side gate, and the overlap capacitance of
its output device kicked the shared gate line. 2 pF on the gate line holds
it.

Slow start of the sink path
---------------------------

After a release from 15 mA, VOUT rises 70 mV within 30 ns on the linear
regulator alone, before the gate of MN moves. At rest the excess detector's
node e1 sits at ground, because its sink is larger than MPE, and it must
charge to the threshold of the common-gate PMOS before MN receives any
current. A capacitively coupled current into e1 (1 and 2 pF) and a
common-gate pull-up of X from VOUT (5 and 10 pF) each moved the peak by
under 3 mV. Holding e1 just under the threshold at rest is the next step;
the overshoot row stays pending until then.

Slow filtered sink at slow_cold
-------------------------------

With the sink that returns mpf's current filtered at 0.3 MHz, a 0 to 15 mA
step at slow_cold left mpf holding X up for 0.5 us, and VOUT fell to 0.30 V
(803 mV undershoot). The filter corner is now 1.6 MHz and the deficit path
has a gain of 20; the undershoot is 94 to 102 mV at the three corners. The
faster filter raised the overshoot at tt from 78 to 101 mV, because the
sink keeps pulling X down for about 100 ns after a release.

Standing current of MN at the corner ends
-----------------------------------------

Over the 60 igamma runs (10 samples, both ranges, three corners) MN's
standing current spanned 19.6 to 47.3 uA, one sample under the 20 uA of
the own row at slow_cold, since it follows the bias current (7.3 to
13.4 uA). The ratio device is 3 % shorter; the same runs now give 20.4 to
48.9 uA.

Comparator recovery after a trip
--------------------------------

The first comparator core loaded its folded pair with diodes and a
cross-coupled pair of a switched size ratio. The off side's fold node fell
near 0 V and had to recharge 0.5 V before the latch acted, which gave 25 to
50 ns of delay at 0.15 mV/ns and kicked 14 mV back into the reference. The
fold nodes are now held by NMOS cascodes near 0.35 V, the load is 30 kohm
of rppd with a cross-coupled NMOS pair, and the range pin switches the
latch tail current. The delay is 12.6 to 15.0 ns at the three corners, over
the 12 ns aimed at in the loop-delay budget.

Zero-current detector late at fast_hot
--------------------------------------

The first detector, with 20 uA in each input device, tripped 0.9 to 1.4 mA
late and missed the 1 mA window at fast_hot, because its first stage was
too slow. The pair now runs at 48 uA each with a second stage an eighth of
its size, its bias is kicked up at turn-on, and the first stage's output is
held through about 20 ns of blanking, which also stopped a false trip at
fast_hot. The trip is skewed early by the wider input device.

Inductor ringing after the zero-current trip
--------------------------------------------

Once the zero-current detector opened Mn after a release from 15 mA, the
inductor rang with the capacitance of LX near 9 MHz, and VOUT carried 18 mV
peak to peak of it from 15.5 to 17 us (step bench, slow_cold, schematic; 19
mV at fast_hot). LX is now tied to VOUT through a PMOS switch and 3 kohm of
rppd while the zero-current latch holds both switches off, about half the
ring's characteristic impedance of 7.4 kohm. Over the same window VOUT now
moves 0.04 mV at slow_cold and 0.0 mV at fast_hot, and the inductor current
settles within about 100 ns. An NMOS switch with its gate at VIN was not
used, because LX sits near 1.1 V and leaves it under threshold at
slow_cold.

The idle bench's inductor current 6 us after the release fell from 6.9 uA
to 0.1 nA at tt. The bench lists il_late_ua in as_printed, since a value
that small otherwise reads as a missing unit prefix.

Damper switched off late
------------------------

The first damper gate was nand(q, sense_n), so its turn-off followed the
latch output q, which a single 1 um device pulls down. Its gate crossed
half swing only 0.27 ns before the gate of Mp at tt (driver bench,
schematic). The gate now also takes drive_p, which falls one stage after
CMP, through an 8 um PMOS. The damper's gate leads Mp's by 0.55 ns at tt,
0.61 ns at slow_cold and 0.55 ns at fast_hot, and the damper and either
switch are never on together.

Sink device holds on as the inductor empties
--------------------------------------------

After a release from 15 mA, VOUT dips about 80 mV as the inductor current
falls from 0.8 mA to zero, just before the zero-current trip, and then
recovers to 22 mV above 1.1 V. MN of the output stage still sinks 0.46 mA
when the inductor current reaches zero, because its gate moves only 20 mV
in that time through its 2 kohm and 10 pF damping, and MP sources up to 1.3
mA against it (step bench, tt, schematic). The step bench's
release_ringing_mv, taken over the 2 us after the inductor has emptied,
reads 67.7 mV at tt, 93.3 mV at slow_cold and 11.2 mV at fast_hot against
the 10 mV row, and the row is pending. The fix belongs to the output stage,
whose sink gate is to be driven from a low-impedance node.

Operating point of the igamma bench
-----------------------------------

The igamma bench's operating point converged only through ngspice's
transient fallback at tt and slow_cold. Node sets at the tt solution failed
at slow_cold. Node sets at the slow_cold solution on the ports, the bias,
the comparator and the output of stage 2 avoided the fallback but still
needed gmin or source stepping at fast_hot and in some mismatch samples,
over 30 cases (three corners, both ranges, the nominal models and four
mismatch samples). Node sets that run with vdd from the slow_cold solution
at 1.6 V to the fast_hot one at 1.8 V, with the two amplifier nodes that
sit between a capacitor and a resistor added (the Miller zero and the X
damping branch), converge directly in all 30. They start the comparator
low. The fallback's state differed little: MN's standing current at tt
moved from 31.40 to 31.30 uA (igamma bench, schematic).

Band edge moves with I_gamma
----------------------------

At 3.6 mA the zero-current latch sets every cycle only at tt. At slow_cold
the upper trip is 2.86 mA (igamma bench, schematic), and the inductor's
valley at 3.6 mA is 0.50 mA, above the detector's trip of 0.26 to 0.32 mA
(driver bench), so the buck runs continuous. At fast_hot the upper trip is
4.04 mA, and the buck stops after one cycle at 3.6 mA. The band-edge rows
therefore run at 3.6 mA at tt, 3.2 mA at slow_cold and 4.2 mA at fast_hot,
where the valley is 0.14, 0.09 and 0.28 mA and the latch sets every cycle
(steady bench, schematic).
