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

Output stage split by function
------------------------------

The step rows and the margins of the X loop were still missed with the
first transistor netlist (undershoot 94 to 102 mV, overshoot 89 to 104 mV,
10 degrees at 15 mA and slow_cold). The candidates below were compared on
the output bench (linear regulator alone, 0 to 15 mA and back in 100 ns,
then a hand-over from 2 mA sourcing to 13 mA sinking) at slow_cold and tt,
and on the loop bench. Figures are from the schematic. The whole-circuit
step is the judge.

Attempt 1, window integrator on auxiliary devices. A detector pair
compares VOUT with VREF at 20 uA a side. Its mirrors are skewed 2:1, so the
gate of an 800 um auxiliary source is pulled down only once VOUT is about
25 mV low (18 mV at slow_cold, where nVt is smaller), and the gate of a
400 um auxiliary sink is pushed up once VOUT is as far high. Each gate
integrates the difference current and is held at rest by a clamp that sets
an idle current of 9 to 51 uA. The source has a 1:20 replica into the
cascode of the pass device's replica. The first clamp stacked two PMOS
diodes with their wells on VIN, and at slow_cold the stack did not fit
under 1.6 V, so the auxiliary source idled at 0.2 uA and its gate had to
fall 0.3 V before it conducted. With the wells tied to the sources the
clamp holds. The output bench gave an undershoot of 94.9 and 86.0 mV and a
release overshoot of 56.9 and 59.4 mV at slow_cold and tt; the whole-circuit
step gave 88.2, 85.7 and 81.7 mV of undershoot and 85.5, 77.9 and 72.7 mV
of overshoot at slow_cold, tt and fast_hot. Steady switching at tt was
unchanged (ripple 19.0 mV, efficiency 74.4 %). The undershoot stays high
because the VOUT minimum comes 15 to 20 ns into the edge: the load has
drawn 17 pC by then, and a gate of about 4 pF driven by the detector's
40 uA cannot move the 0.3 V that the auxiliary source needs within that
time. A doubled detector tail changed the undershoot by under 1 mV.
This is the version kept.

Attempt 2, exponential drive. The detector's difference current was turned
into a voltage across 20 kohm referred to a replica gate voltage, which
drove NMOS devices that sank current from the auxiliary gates, so the drive
grew exponentially once VOUT left the window. The gain from VOUT to the
drive was about one e-fold every 4 mV, the path acted as a relay, and both
auxiliary devices turned on together in a limit cycle of about 120 mV peak
to peak at slow_cold. A proportional path of the gain that the step needs
(0.4 S) would cross over near 600 MHz on 100 pF, far above the poles of
the auxiliary mirrors, so the path must integrate and take its damping from
the small-signal stage.

Attempt 3, slope path and X loop load. With attempt 1 in place, the
capacitor that couples VOUT into the common-gate pull-down of X was raised
from 10 to 30 and 60 pF. The output bench undershoot fell to 79.8 and
76.8 mV at slow_cold, and the whole-circuit step with 60 pF gave 80.0 and
69.5 mV at slow_cold and tt, with 75 to 76 mV of overshoot, but the X loop
fell to 22.7 degrees at 3.5 mA and 9.0 degrees at 15 mA, slow_cold. Loading
X with 1/40 of MP instead of 1/80 and removing the triode switch of the
damping branch gave 70, 44.9 and 44.9 degrees at 0, 3.5 and 15 mA at
slow_cold, but 18.8 degrees at 15 mA at tt, where the sense device carries
18 uA rather than 5 uA and the pass device's g_m is higher, and the
undershoot rose to 97 mV. A 1/20 load gave 36.4 degrees at 15 mA at tt and
would return 750 uA through the filtered sink at full load, which costs
about 1.3 mW at 15 mA. A 2 kohm and 10 pF damping branch reached 50 degrees
at 15 mA and slow_cold but 23.8 degrees at tt, and raised the undershoot to
113 mV. None of these holds 45 degrees at every corner with the step rows
improved, so they were not kept.

Analysis. The undershoot row needs the output current to follow a
0.15 mA/ns ramp within about 9 ns of its start on 100 pF, and a level
window of 25 mV is crossed about 6 ns into the edge. An integrating path
with K of 5e6 S/s reaches that only once its devices are in strong
inversion, where the gate capacitance of a 15 mA device is 3 to 5 pF, so
the path needs a few hundred microamperes of drive at its first
nanoseconds while idling within about 100 uA. A class-AB driver for the
auxiliary gates (a drive that grows with the error without a relay's
gain), or a pre-charged gate held near its threshold, is the next step.
The X loop needs a load at X that tracks g_m of the pass device without
returning its current through the supply, which a 1/N diode does not give
below N of about 20. The rows undershoot, overshoot, phase_margin,
loop_sourcing and loop_sinking remain pending with these figures.

Output stage at the crossing corners
------------------------------------

The first crossing run (``make crossings``, schematic, before the output
stage was split) missed the rows of the output stage that were pending at
the sign-off corners, four of them by more than at any sign-off corner:
17.7 degrees at 15 mA (slow_bcs), 36.7 degrees at 3.5 mA (slow_bcs),
22.5 degrees at 5 mA sinking (fast_wcs), 117.8 mV of undershoot and
166.1 mV of overshoot (slow_hot). Every other row held at every crossing.

The run on the split output stage (``make crossings``, report written
2026-12-23 01:15 UTC, schematic with the extracted core) holds
``phase_margin`` at every crossing and misses ``loop_sourcing`` (41.0
degrees at 2 mA, fast_wcs), ``loop_sinking`` (22.4 degrees at 5 mA
sinking, fast_wcs), ``undershoot`` (101.6 mV, slow_hot), ``overshoot``
(81.0 mV, slow_hot), ``step_ringing`` and ``release_ringing``, which are
pending at the sign-off corners too, and ``ripple`` at slow_hot in the
3 mA band (34.7 mV against 30 mV). The ripple rose from 29.2 mV with
X loaded by 1/80 of MP. At 1/80 the ripple at slow_hot is 28.7 mV but the
X loop keeps only 43.2 degrees at 15 mA and fast_hot, under the
phase_margin row; at 1/70 the two are 31.5 mV and 45.3 degrees. A
20 pF or 5 pF slope capacitor gives the same ripple (35.1 mV), so the slope
path is not its cause. The 1/60 load is kept, since phase_margin is judged
at the sign-off corners in CI, and the ripple at slow_hot is listed as a
crossing miss in ``signoff/pending``.

The run after the enhancement path's loops were damped (``make
crossings``, report written 2026-12-23 04:59 UTC, schematic with the
extracted core) holds ``phase_margin`` and ``enhancement_margin`` (46.5
degrees or more) at every crossing, and every loop run reaches its
operating point directly. Its first run had two loop runs at slow_hot and
1 and 5 mA sinking that did not converge at all, because of the bench's
gain-100 servos on the copies of the auxiliary devices; with a gain of 10
about 0.8 V they converge. It misses ``loop_sourcing`` (41.1 degrees at
2 mA, fast_wcs), ``loop_sinking`` (21.7 degrees at 5 mA sinking,
fast_wcs), ``undershoot`` (101.9 mV, slow_hot), ``overshoot`` (85.9 mV,
slow_hot), ``step_ringing`` (33.3 mV) and ``release_ringing`` (71.5 mV),
pending at the sign-off corners too; ``ripple`` at slow_hot in the 3 mA
band (34.8 mV), as before; and ``aux_source_idle`` at slow_bcs, 4.6 uA
against 5 uA. The last comes from the fast slope path's 80 uA pair, whose
net current into the auxiliary gate sets the idle: the sink 2.6 % wider
(78 um) gives 6.4 uA at slow_bcs but 94 uA at fast_hot, and 80 um gives
129 uA there (output bench), near the pass device's own idle, where MP
was seen to cut off and MN to sink the difference. The 76 um sink is kept
and the miss is listed in ``signoff/pending``; the igamma runs (10 samples,
both ranges, three corners) keep MN's standing current at 20.3 to
48.9 uA with it.

Implant gaps between PMOS PCells
--------------------------------

The first drawn core had 12 pSD.b errors (pSD space 0.31 um). Each pmosHV
PCell carries its own pSD, 0.18 um beyond its diffusion, and the PCells
of a row stand 0.6 um apart, which leaves 0.24 um between implants. The
layout script now draws one pSD rectangle over each PMOS row. Source:
DRC of the drawn core, ``signoff run signoff/jeslar_cmp_core.toml --only
drc,lvs``.

Contacts at the tap ring corners
--------------------------------

The same run found 32 CntB.a, 16 CntB.a1, 72 CntB.b2, 16 CntB.h1, 24 Cnt.b
and 16 M1.c1 errors, all where a horizontal tap strip crosses a ring
column. Both drew their own contacts there, and the overlapping squares
read as contact bars. The columns now leave out contacts within 0.6 um of
a crossing strip.

Small metal2 pad under the supply trunk
---------------------------------------

The via stack that joins the n-well ring to the VIN trunk in metal3 had a
0.29 um square of metal2 (0.084 um2), under the 0.144 um2 of M2.d. The pad
is now 0.29 by 0.6 um. After these three fixes the core has no DRC error
and matched its schematic in LVS at the first attempt.

Extracted comparator slower than its schematic
----------------------------------------------

The first floorplan placed the NMOS rows 89 um wide and ran every trunk
at the ring sides, so OUTP and OUTN each crossed the whole NMOS region
in metal3, OUTP beside the vcas trunk. The extraction gave 9.3 fF from
OUTP to vcas, 14 fF from OUTN to ground and 6.6 fF between the outputs,
and the comparator bench (``signoff sim signoff/jeslar_cmp_core.toml
comparator --corner tt --samples 0``, extracted) gave 18.95 ns rising and
19.28 ns falling delay, against 15.69 and 15.86 ns from the schematic on
the same bench with 30 fF of wire on each output. The latch pair now sits
next to its rppd loads with short trunks inside the ring, and the sinks
and the latch tail are split into rows of half the width, which gave
16.84 and 16.71 ns at tt.

The next extraction showed 23 fF between fold1 and fold2, whose metal2
buses ran side by side across every sink row, the input pair and the
cascodes, so each fold node carried 66 fF against the 15 fF estimated
for the schematic. Each bus now spans only its own connections, the tail
bus runs between the two fold buses over the input pair, an empty track
separates them over the sinks, and the latch and vcas buses separate
OUTP from OUTN. The coupling fell to 1.5 fF between the fold nodes and
3.4 fF between the outputs, and the extracted delays became 16.06 ns
rising and 15.81 ns falling at tt (15.83 and 15.83 ns at slow_cold),
within 0.4 ns of the schematic. Both are still over the 12 ns of the
loop-delay budget, as the schematic was.

Operating point of the comparator bench
---------------------------------------

The comparator bench reached its operating point only after gmin and
source stepping (tt, extracted core: dynamic and true gmin stepping
failed, source stepping completed), and through the transient fallback
on the schematic in the run named by review item L4, which leaves the latch
in an undefined state. The bench now sets nodes for the state that its
input implies at the start: sense under vrefc, so outn high and outp
near 0.85 V, with the fold, tail, bias and second-pair nodes near their
tt values and the nodes near VIN written against ``vdd``. The operating
point now converges without stepping at tt, slow_cold and fast_hot on
the extracted core.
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

X loop load and the deficit path
--------------------------------

With the transient-enhancement path in place, the X loop at 15 mA was
traced on the loop bench's operating-point currents. At slow_cold the
sense device carried 5 to 13 uA at full load, under the 20 uA at which the
deficit path acts, so the deficit path's gain of 20 was inside the X loop
and left it 10 degrees. With a gain of 5, X loaded by 1/60 of MP instead of
1/80, the return sink 10 % wider than its diode (mr2 sits at a lower
source-drain voltage than mpf, so an equal copy returned too little and X
could not fall to 0.25 V at slow_cold) and a 10 um triode switch in the
damping branch instead of 40 um, the loop bench gives 62.6, 70.5 and
59.8 degrees at zero load and 50.9, 54.8 and 46.4 degrees at 15 mA at tt,
slow_cold and fast_hot (schematic, ``signoff sim signoff/jeslar.toml loop``
at each corner). At 2 and 3.5 mA fast_hot keeps only 39.9 and 40.3 degrees.
A 1/40 load gave 48.6 degrees at 15 mA and fast_hot but raised the ripple
at tt from 19 to 31 mV, over the 30 mV row, because the local loop is
softer against the inductor's slope changes; 1/60 gives 23.0 mV at tt and
25.2 mV at slow_cold. Removing the triode switch altogether left 41.9
degrees at 3.5 mA and fast_hot.

A second slope path, from VOUT through a common-gate PMOS into the gate of
the auxiliary sink, cut the output bench's release overshoot to 45 mV but
set off a 60 MHz oscillation during the hand-over at slow_cold (97 to
114 mV), with either coupling capacitor from 2 to 20 pF and with 2 kohm in
series. It was removed.

Sink loop gain
--------------

The sink loop keeps 24 to 37 degrees at 1 and 5 mA sinking, because the
current gain from the sense device to MN (2 in the excess detector, 120 in
MN's mirror) puts its crossover near 60 MHz, above the pole of MN's gate.
MN at 60 times its diode, with the standing current kept by a doubled ratio
current, gave 45.2 to 54.3 degrees at 1 and 5 mA at the three corners, but
at 14.5 mA the sense device ran out of current near 150 to 200 uA, MN
reached only 9.6 to 12.3 mA and VOUT rose to 1.14 to 1.16 V. A sense device
twice as wide did not raise that limit and took 15 degrees from the
sourcing margins. The maximum sink current is set by the loop gain times
the sense device's range above its rest current, so a stable sink loop
needs a wider range in the sense current (a lower rest current with a
larger mirror to X) or a regulated diode at MN's gate that allows a lower
mirror ratio. The 120:1 mirror is kept and loop_sinking stays pending.

Slower start and bench stalls with the new output stage
-------------------------------------------------------

The first whole-circuit run with the transient-enhancement path (clean
clone, ``.ci/run``) failed three rows that had been met. At slow_cold and
1.6 V the output had not settled 2.5 us after the supplies, so the
regulation bench's window, which opened at 3.5 us, caught VOUT at
1.046 V before the load ramp began; the start-up bench shows VOUT within
33 mV only 4.1 us after the input crosses 1.5 V at slow_cold. The ramp now
starts after 8 us at zero load and the window opens at 7.5 us (1.086 V
at slow_cold and 1.6 V). One igamma sample stalled with timestep too small
at a comparator edge, as a run had done before at a 20 ns limit, so the
limit is 1 ns. One driver sample failed its operating point after the
damper's gate logic was added; node sets on the latch and gate nodes
start it where the first on time has them.

Auxiliary source idle against the pass device's idle
----------------------------------------------------

The same clean-clone run gave MN standing currents of 120 to 129 uA in
three fast_hot samples of the igamma bench (57 and 62 uA in two tt
samples), against the 20 to 50 uA row. The common-gate slope device drew
its standing 5 uA from the auxiliary source's gate, so the clamp there
carried less than its reference and the auxiliary source idled near
100 uA at fast_hot, more than the 65 uA that MP idles at. In those samples
MP was cut off and MN sank the difference. A 5 uA source from the bias
line now returns that current to the gate; the auxiliary source idles at
8.4, 28.4 and 51.1 uA at slow_cold, tt and fast_hot, and ten samples at
each of tt and fast_hot give at most 48.9 uA in MN (igamma, schematic).
The output bench's undershoot rose by 3 to 4 mV.

Net name shared inside the amplifier
------------------------------------

The first netlist of the enhancement path named its detector's nodes e1
and e2, and e1 was already the excess detector's node in the sink path.
The two circuits were joined there, the sink path's mirror drew the
detector's current, and the output bench settled at VOUT = 0.32 V with
both auxiliary devices on. The detector's nodes are now w1, w2 and n2. An
instance named xmd clashed the same way with the sense diode and stopped
ngspice with 'device already exists'.

Iteration limits on the loop bench
----------------------------------

Raising ngspice's operating-point iteration limits (itl1 500, itl6 200) on
the loop bench, to avoid the transient fallback, made six of fifteen runs
fail outright at tt, slow_cold and fast_hot. The limits were left at their
defaults, and the bench uses node sets near each load's solution instead.

Operating point of the loop bench
---------------------------------

The loop bench's operating point came through ngspice's transient
fallback in 8 of its 24 runs (clean-clone run of the previous release).
At 15 mA and slow_cold that state had not settled: MN's gate sat at
0.17 V, where its only current, the 0.25 uA standing source, needs about
25 us to charge its 10 pF, so MN read 1.5 nA instead of 24.5 uA. Node sets
at that run's exact solution still fell back. With ``option rshunt=1e12``
(1e12 ohm from every node to ground, at most 2 pA) Newton converged from
those node sets and moved MN's gate to 0.63 V. The bench now takes its node
sets from ``benches/loop_nodesets.sp``, which ``tools/loop_nodesets.py``
writes from the bench's own operating points at each of its eight loads as
a quadratic in vdd through the three corners, and refuses a run that fell
back. All 24 runs converge directly (``make loop-nodesets``, schematic),
and every phase margin of the linear loops is as in the earlier run to
0.1 degree, except the X loop at 15 mA and slow_cold, where the fallback
state had been wrong: 55.6 degrees against 55.2.

Enhancement path's own loop
---------------------------

Review item T2 asks for the path's loop with its detector held in
conduction. The loop bench breaks it at the gate of each auxiliary device,
moves the detector's reference by 25 mV so that VOUT sits at the window's
edge, and holds the gate at dc (1 GH to a voltage copied from a bench copy
of the device that carries 1 mA) while the linear loops stay closed. For
the source side the load grows by that 1 mA, as in a step that MP has not
yet followed; for the sink side MP still sources 1 mA more than the load,
as after a release. A sink-side reading in which the load fell by 1 mA
instead did not converge at zero load and slow_cold, nor did either side
with 2 mA at zero load at tt and slow_cold; at fast_hot 2 mA gave 9.3
degrees against 21.6 with 1 mA.

At 2 and 15 mA the path keeps 58 to 104 degrees. At zero load it keeps
11.0, 15.9 and 21.6 degrees on the source side at slow_cold, tt and
fast_hot, and 27.5 to 32.1 degrees on the sink side (loop bench,
schematic, ``make loop-nodesets``). At tt and zero load the source loop
peaks at 22 dB near 3 MHz and crosses at 32 MHz with -160 degrees. MP
idles at 0.1 mA there, so the output's own conductance, g_m of MP times
the X loop's gain, is about 10 mS up to 10 MHz and falls above it; the
path's integrating gate and the 100 pF then act as a double integrator.
With K at the 5e6 S/s that review item T1 asks for, such a loop crosses
near (K/C)^0.5/(2 pi) = 36 MHz, so T1's K and 45 degrees at zero load need
an output conductance near 25 mS at 36 MHz, or a proportional term in
the path itself.

The candidates below were read on the loop bench (``signoff sim
signoff/jeslar.toml loop`` at 0, 2 and 15 mA), the output bench and the
step bench with the step after start-up (next entry), schematic.

Attempt 1, the slope path as a proportional term. The common-gate device
of the slope path carried 5 uA, so its input pole on 20 pF sat near
0.8 MHz and it gave a flat 0.1 mS into the auxiliary gate, no lead. With
5 pF and 40 uA (the return source raised to match) the source side at
zero load and slow_cold rose from 11.0 to 15.5 degrees, and the X loop
fell from 48.3 to 45.6 degrees at 2 mA and slow_cold. Not kept.

Attempt 2, capacitors from VOUT straight onto the auxiliary gates (4 pF
onto the source's, 2 pF onto the sink's). Both loops kept 80 to 154
degrees everywhere, but the output bench's undershoot rose from 89.1 to
124.5 mV at slow_cold and its overshoot from 64.2 to 95.3 mV: the added
capacitance on the source's gate divides the charge that the slow slope
path pulls out of it, so the source turns on later. With 1 pF and 0.5 pF
the source side kept 43.7 to 48.1 degrees at zero load and the whole-
circuit undershoot at slow_cold still rose by 5 mV. Not kept for the source
side.

A fast PMOS common-gate path onto the sink's gate (2 pF, 80 uA), the
sink side's mirror of the kept source path below, raised the output bench's
overshoot at slow_cold from 63 to 94 mV. Not kept.

Kept: a second, fast common-gate path onto the source's gate (2 pF, 80 uA,
an input pole near 100 MHz), beside the slow one, which keeps its large
kick on a fast edge; and 0.25 pF from VOUT onto the sink's gate. The loops
keep 45.1 to 59.3 degrees at zero load (source side, slow_cold to fast_hot)
and 56.1 to 58.6 (sink side), and 91.7 degrees or more from 0.5 to 15 mA
(``make loop-nodesets``, schematic). On the step bench the undershoot is
88.1, 82.0 and 78.8 mV at slow_cold, tt and fast_hot (88.7, 83.6 and 80.1
before), the ringing above 30 MHz 29.8, 34.0 and 28.8 mV (47.1, 42.4 and
35.0), and the overshoot 79.3, 79.2 and 69.8 mV (75.6, 77.9 and 68.6),
since the sink's gate now carries 0.25 pF more. With 0.5 pF the sink side
kept 100 degrees but the overshoot at slow_cold was 83.1 mV. The release
ringing at slow_cold rose from 59.1 to 72.3 mV. The 80 uA raise the
quiescent current at tt from 695 to 774 uA, under the 800 uA row (idle
bench). The X loop at 2 mA keeps 42.5 to 45.7 degrees, from 41.7 to 48.3.

Step bench during start-up
--------------------------

The step bench stepped the load 5 us after the supplies. At slow_cold the
start-up was barely over then: the buck's last start-up pulse ended near
4.1 us and VOUT was within 0.3 mV of its final value from 4.5 us, yet the
undershoot read 118.1 mV at a step at 5 us against 88.7 mV at a step at
10 us (step bench, slow_cold, schematic, before the fast slope path), so
the output stage had not settled; which of its slow nodes carried the
difference was not traced. The step now comes at 10 us and the release at
18 us; the run is 6 us longer.

Operating points of the model's mismatch samples
------------------------------------------------

The model's linear bench reached its operating point at 2 mA by gmin and
source stepping at tt, slow_cold and fast_hot, but two of the eight
mismatch samples of the I_gamma spread (seeds 13 and 17 at tt) fell back to
ngspice's transient operating point, with or without node sets taken from
the nominal solution, and with more gmin and source steps. At zero load
every sample converged directly. The bench now reaches its load by a dc
sweep from zero in eight steps, each starting from the one before, and
reads the sense path's currents at the last step; all eight samples then
converge (0.6 to 0.8 s each). The ac and noise runs still take their own
operating point at 2 mA, which converges at the three corners.

Output admittance of the linear regulator
-----------------------------------------

The plan gives the outer loop as G_0 + K/s on the output capacitance. The
linear bench's Z(jw) at 2 mA (tt, schematic) does not have that form below
1 MHz: its phase runs from −105 degrees at 10 kHz through 180 degrees near
250 kHz to +130 degrees at 1 MHz, as from a second integrator in the
amplifier. Between 1 and 5 MHz, where the first harmonics of the switching
frequency lie, −Im(Y)·w is close to constant, so K = 0.81·10⁶ S/s with C
fixed at 101.5 pF from 300 MHz to 1 GHz; the fitted G_0 comes out at
−16 mS, and the fitted magnitude of Z differs from the bench's by up to 27 % in that
band. The plan's K of 3.5·10⁶ S/s is not reached at 2 mA. The first-order
ripple (S_on + S_off)/K is 16.0 mV against 23.6 mV on the transistors, so
the model takes its ripple from the bench's own Z(jw), interpolated at
each harmonic, which gives 23.7 mV (model bench, tt, 3 mA band). K and
G_0 stay in the model's printout as the loop's summary.

Resistor noise in .noise
------------------------

The rppd resistors are OSDI devices, so their noise in .noise was checked
once on the model's linear bench at tt with the default sparse solver,
from the per-device output densities at 1 to 10 kHz. One 10 kohm unit of
the upper feedback string gives 13.0 nV/sqrt(Hz) at VOUT and one of the
lower string 22.8 nV/sqrt(Hz), against 12.9 nV/sqrt(Hz) of 10 kohm at
27 degrees C times the gains of 1 and 1.75 from each unit to VOUT. The
resistors' thermal noise is therefore in the estimate.

CPU time of CI
--------------

The spread's eight mismatch samples first ran in every 3 mA band run of the
model bench. They cost about 70 s of analysis time each time, so they now
run at tt alone, since mismatch hardly moves with the corner and the other
corners give I_gamma's process spread. The model bench then took 1046 s
over its six runs (signoff sim, schematic), and its 1 mA band runs were
cut from 22 to 14 us of simulated time.

The clean-clone run of 07:14 UTC still summed to about 161 CPU-minutes
over both configurations, against the 160 allowed. The same runs cost 7 to
28 % more analysis time in that run than in the one of 05:35 UTC, because
the analysis time that ngspice prints grows when eight runs share the
machine (one igamma run took 46 s of analysis time in CI and 59 s when
run again while another CI run shared the machine), so the sum needs a
margin. Two benches were shortened without changing what
they measure:

* The igamma bench ramps its load at 1.2 mA/us instead of 0.6 mA/us, so
  its run is 13 us instead of 23 us and its analysis time falls by 44 %
  (33 against 59 s, two runs side by side). Over 12 runs (three corners,
  both bands, two samples) I_gamma moved by 0.35 uA at most and the
  standing current of MN, read before the ramp, not at all; the band
  widens by about 30 uA, since each trip's delay now meets twice the slope.
* The steady bench stops its 1 mA band runs at 14 us instead of 22 us: the
  last five cycles before 14 us gave the ripple, frequency, band and
  efficiency of those before 22 us to four digits at the three corners
  (clean-clone run of 07:14 UTC).

A comparator triangle that peaked at 0.2 V instead of 0.25 V was tried as
well and dropped: at fast_hot R_m is 904 ohm, so the triangle's current
gave only 0.182 V on the sense node, and the upper trip (up to 0.185 V over
the samples) came after the peak, on the falling side.

Loop bench away from its corners
--------------------------------

The loop bench's node sets are quadratics in vdd through the operating
points at slow_cold (1.6 V), tt (1.7 V) and fast_hot (1.8 V). Run at tt
with 1.8 V, off the three corners, both of its runs failed to reach an
operating point ("timestep too small" in the transient fallback) while the
datasheet's curves were made. CI runs it only at the three corners, where
every run converges directly; a run at another supply needs node sets of
its own from ``tools/loop_nodesets.py``.

Planted fault on the high-side switch
-------------------------------------

The first planted fault on Mp drew it 240 um wide instead of 2400 um. Its
on resistance rose to 31 and 33 ohm at tt and fast_hot, but at slow_cold
the driver bench's LX edges fell out of order and the run stopped, so the
switch_resistance_p row had no value there; signoff counts a row that
errors at one corner as not caught (clean-clone run of 07:14 UTC). The
fault now draws Mp with half its fingers, 6.5 to 8.0 ohm at the three
corners, which every run measures.

Step figures over both edges
----------------------------

The step bench took the undershoot over the rising edge and the overshoot
over the release only, so two excursions that a load sees were never
judged. A slow_cold run with the output stage's inner nodes saved
(``signoff sim signoff/jeslar.toml step --corner slow_cold``, schematic with
the extracted core, before the third round) shows them: VOUT dips 88.1 mV
on the rising edge, then rises 51.1 mV above its settled value about
500 ns later, rises 79.3 mV on the release, and dips 55.6 mV when the
zero-current detector opens Mn 1.3 us after it. At the +51 mV point
stage 2's output has wound up from 0.285 to 0.486 V during the dip, X sits
at 0.29 V, MP carries 14.7 mA while the inductor carries 1.9 mA, and the
auxiliary sink takes 1.5 mA against it. Both figures are now taken by the
bench's post over the whole response to both edges, from the output's mean
over the 200 ns before the rising edge, and each edge's part is printed
(``undershoot_rise_mv``, ``overshoot_rise_mv``, ``undershoot_fall_mv``,
``overshoot_fall_mv``). The synthetic step case of the tests had its
breakpoints out of time order, so its stray burst between the edges was
lost in the interpolation; the case is now sorted.

Output stage, third round
-------------------------

The output bench now prints, for each load edge, the time from the edge's
start until the stage's added current reaches half the load's
(``answer_rise_ns``, ``answer_fall_ns``) and K over the ramp's second half
(``k_rise_ms_per_ns``, ``k_fall_ms_per_ns``, in mS/ns, that is 1e6 S/s),
with the stage's current taken as the load's plus the output capacitor's,
and each block's supply current at rest. Before the third round the bench
gave at slow_cold, tt and fast_hot an answer of 11.5, 10.5 and 9.7 ns,
K of 2.32, 2.59 and 2.81 mS/ns on the rising edge, a release answer of
6.5, 5.5 and 4.6 ns, and an idle of 165, 251 and 374 uA in the enhancement
path, against 5 ns, 6 mS/ns and 130 uA. Three of the candidate mechanisms
were built on separate copies of the netlist and compared on the output
bench at slow_cold (schematic). The figures below are that bench's
undershoot and overshoot, which are not the step rows.

Attempt 1, slope path with a current gain. 0.5 pF from VOUT fed a
flipped-voltage-follower input idling at a few uA, whose current was
mirrored 1:1 against an offset sink and then about 30 times onto the
auxiliary source's gate; a 5 uA pair against VOUT filtered by 100 kohm and
10 pF held the path on outside the window. A first version with a PMOS
input diode at 0.5 uA gave the gate only 45 uA, because the input's time
constant on the coupling capacitor was about 25 ns (undershoot 313 to
662 mV with the sink side's current source wrong). With the threshold
before the gain, a filter resistor of 10 kohm or more left the operating
point to the transient fallback, whose filtered level started 30 to 70 mV
away from VOUT, so both auxiliary devices rested fully on and fought
(16.5 and 33.8 mA). A linear mirror can't give a trigger near 3 mV/ns, a
1 mA peak and a few uA of idle at once: an offset that forms the window
after the gain costs about 45 uA a side. Not kept.

Attempt 2, window detector with adaptive bias. An NMOS pair on each side
compared VOUT shifted by 8 mV with VOUT filtered through 250 kohm and 4 pF,
its tail eight times a diode fed with the rectified difference of the two
branches, so the tail stayed at 5 uA inside the window. Feedback of the
firing side alone latched at a loop gain above 2, and the bang-bang drive
that followed made a limit cycle with 17 mA bursts. The final version gave
87.6 mV and 68.6 mV, answers of 11.7 and 6.4 ns and K of 3.80 and
3.45 mS/ns, with the path idling at 48, 93 and 174 uA at the three
corners, but the whole-circuit step at slow_cold dipped 98.1 mV on the
edge and rose 103.6 mV on the release, and the ripple at 15 mA and tt rose
to 74.2 mV. The tail needs VOUT 40 to 80 mV low and 12 to 15 ns to grow
from a few uA, so the trigger, not the drive, limits it. Not kept.

Attempt 3, two-speed source. A 160 um PMOS with its own 8 um replica into
the replica's cascode stands beside the 800 um auxiliary source. A
common-gate NMOS at 2.8 uA, whose source is held at VOUT's level through
10 pF, pulls its load node down once VOUT falls; the node's load is twice
the detector's idle through 50 kohm to a diode, which sets a window of
about 0.1 V at that node. A class-AB chain (a PMOS whose sink idles at
2.5 uA, then an NMOS four times wider) pulls on a PMOS diode that the fast
source mirrors 25 times, so the source turns off with its drive. A
current-source pull-up on the fast gate in place of the diode left the
source on for 15 ns and the output rang; the common-gate bias line shared
with the amplifier sagged by 30 mV within 30 ns of an edge, so the detector
has its own. The bench gave 71.2 mV (88.6 before), but the answer stayed
at 10.8 ns and K at 2.25 mS/ns, since the detector's node at 2 to 10 uA
fires about 9 ns into the edge. With it the enhancement path's source
loop fell from 45.3 to 44.3 degrees at zero load and slow_cold, under its
row; 2.5 pF on the fast slope path gave 42.1 degrees, and 1.6 pF 45.0.
The slope path's capacitor was cut from 20 to 8.4 pF, which gives 45.2
degrees and 77.2 mV. This is the version kept.

The whole-circuit step with it (``signoff sim signoff/jeslar.toml step``,
schematic with the extracted core) dips 71.4, 76.3 and 70.6 mV at tt,
slow_cold and fast_hot, against 82.0, 88.1 and 78.8 mV before; the
overshoot stays at 79.1, 79.1 and 69.8 mV on the release, and the rise
after the rising edge is 40.1, 52.2 and 42.3 mV. The dip when the inductor
empties is 39.9, 46.4 and 38.7 mV. Ringing above 30 MHz after the edges rose
from 34.0, 29.8 and 28.8 to 41.5, 38.5 and 43.5 mV, since the fast source
fires as a burst, and release_ringing is 54.0, 69.3 and 9.2 mV. The
output bench gives 10.3 to 10.8 ns and 1.98 to 2.59 mS/ns over the three
corners, with the path idling at 174, 264 and 391 uA; the quiescent
current at tt is 786.7 uA, 12.5 uA more than before.

Analysis. The dip of a ramp r = 0.15 mA/ns on 100 pF is about
r·t_a²/(2C) + r/K. A step passes the slope of steady switching at the band
edge (2.4 mV/ns) about 3 ns into the edge, and the attacked gate needs
its first charge within about 1 ns of the trigger, so t_a can't be much
under 4 to 5 ns, which costs 12 to 19 mV. K of an integrating drive is
the drive's transconductance above the window times g_m/C_g of the device
it moves; for the 800 um source at a few mA g_m/C_g is near 6e9 1/s, so
K = 6 mS/ns asks for about 1 mS of drive, 25 uA for each 25 mV past the
window, which a class-AB drive gives within a few uA of idle. The budget
therefore allows about 19 + 25 = 44 mV before ringing and corner spread,
within the 800 uA row. None of the three attempts reached the trigger
time that this assumes. Each detector idles at 2 to 10 uA, and its
output node, of about 0.1 pF with the gate it drives, must swing about
0.3 V before the drive acts, which at 3 uA is an estimated 10 ns after
VOUT crosses the window; the measured answers stay at 10 to 11 ns. A
trigger at 3 ns
needs either a detector whose output node is low-impedance at rest (tens
of uA, which the idle budget only allows once the path's present 80 uA
fast slope path is replaced), or a slope term from the edge itself. The rows
stay unmet with the figures above; the next step is to fold the fast slope
path's current into the detector of attempt 3.

Sink loop margin, gate damping
------------------------------

The sink loop's margin is set by the pole of MN's gate, about 4.5 pF of
gate on the ratio device's 1/g_m in parallel with the 2 kohm and 10 pF
damping branch, against a crossover of 30 to 60 MHz. The damping branch was
varied on the loop bench at 1, 5 and 14.5 mA sinking (schematic, tt, the
worst of the other two corners where run): 2 kohm and 10 pF (today) 38.0,
25.5 and 50.4 degrees; 1 kohm and 20 pF 57.7, 41.6 and 60.1; 500 ohm and
20 pF 52.7, 52.0 and 66.3 (47.6 at 1 mA, slow_cold; 51.4 at 5 mA,
fast_hot); 500 ohm and 10 pF 35.4, 39.7 and 57.0; 500 ohm and 5 pF 20.0,
25.3 and 46.4; 300 ohm and 5 pF 15.1, 19.7 and 41.1; 4 kohm and 10 pF
21.1, 15.0 and 44.2. Only 500 ohm with 20 pF holds 45 degrees everywhere,
but the larger capacitance slows MN's turn-on after a release: the
whole-circuit step at slow_cold rose 94.6 mV on the release against 79.3 mV,
with 48.7 mV of ringing after the falling edge against 27.1 mV, and the dip
when the inductor empties moved only from 55.6 to 51.2 mV. The overshoot
row binds the specification and loop_sinking is the project's own, so the
2 kohm and 10 pF branch is kept and loop_sinking stays pending. The
regulated diode of the plan was not built: a source follower inside the
diode's loop puts the ratio device's drain a V_GS above MN's gate, about
1.45 V at slow_cold, above the excess detector's node that feeds it, and
by an estimate of its two poles the follower's pole on MN's gate needs
about 17 pF at the diode's drain to hold the diode's own loop at the
14.5 mA end, the capacitance that slowed MN above.

Loop node sets and the fast source
----------------------------------

With the fast source in place the loop bench's operating point at zero
load and slow_cold failed ("timestep too small" in the transient fallback),
while the other 23 runs converged from the old node sets. The script's
input was bootstrapped once with every node from the 0.5 mA run at
slow_cold in the zero-load block, and ``make loop-nodesets`` then wrote
the file from 24 runs that reached their operating points directly.

Model bench's operating point with the fast source
--------------------------------------------------

The clean-clone CI run after the enhancement path moved into jeslar_boost
failed twice on what the move left behind. First, the model bench's linear
deck still set node sets on the path's nodes under xamp and read the
auxiliary source, its replica and MB there, and the planted fault
clamp_well_on_vin still patched jeslar_amp.sp; the deck now names them
under xboost, and the patch targets jeslar_boost.sp, where it still makes
aux_source_idle miss at slow_cold (0.13 uA against 5 uA). Then the next
run failed on model_fsw at slow_cold (both ranges): the dc sweep to 2 mA
converged, but the ac and noise runs, which find their own operating point
at 2 mA from the node sets, fell back to ngspice's transient operating
point, which the model bench refuses. The node sets were those of zero
load, where x sits at 0.89 V; at 2 mA and slow_cold the sweep's last step
has x at 0.67 V, rd at 1.16 V (0.95 V at zero load) and the feedback node
dn2 at 0.92 V (0.70 V). The node sets of x, rd and dn2 now follow iload,
and those of the fast source's nodes are taken from the loop bench's zero-
load node sets; at slow_cold the ac and noise runs then converge directly.

Fast sink and a slope term on the fast source's detector
--------------------------------------------------------

Two further changes to the enhancement path were built on copies of the
netlist and run on the output bench (schematic) and the whole-circuit step
at slow_cold. Neither is in the netlist yet.

A fast sink, the complement of the fast source: a common-gate PMOS at
1 uA with its gate on ground and its source held at VOUT's level through
10 pF, a 100 kohm window load and 0.2 pF from VOUT onto its output as a slope term,
a class-AB drive (a PMOS held at the rail at rest by 2.5 uA, then eight
times its current into a diode) and an 80 um NMOS that mirrors the diode
33 times, with a bias line of its own filtered by 1 pF. The output bench's
overshoot fell from 68.1, 61.3 and 49.3 to 58.5, 55.0 and 44.5 mV at
slow_cold, tt and fast_hot, and the whole-circuit step at slow_cold rose
64.3 mV on the release against 79.1 mV, and 43.1 mV after the rising edge
against 52.2 mV, with the dip when the inductor empties unchanged
(46.3 mV). The enhancement path's source loop kept 45.27 degrees at zero
load and slow_cold, and the quiescent current at tt was 792.0 uA. A chain
gain of 50 made the fast sink's own loop cycle (117 mV at slow_cold), and
a 1.5 uA pull-up left the drive at the edge of conduction, so the loop
bench's operating point failed at 7 of 8 loads. The slope term first reached the
auxiliary source's loop through the shared bias gates (44.6 degrees),
which the sink's own bias line cured. The sink fires 10 to 15 ns into the
edge, so the release's answer (6.5 ns, set by the pass device) and K did
not move. It was not run through the step at tt and fast_hot or the
ripple at 15 mA before the closing run, so it waits for the next change
to the netlist.

A slope term on the fast source's detector: a second common-gate NMOS at 8 uA
whose source follows VOUT through 2 pF, with its rest current returned by
a replica. The output bench's answer fell from 10.8, 10.3 and 9.5 to 9.4,
8.9 and 8.1 ns, but the undershoot rose from 77.2, 73.2 and 71.7 to 78.6,
78.1 and 81.7 mV: the earlier fast source holds VOUT up, the auxiliary
source sees less error and ramps more slowly, and the fast source
saturates near 3.5 mA, so the dip moves to about 57 ns, where K decides
it. Higher drive gain made the fast source's own loop ring with a period
of about 8 ns and fire in steady switching at the band edge, and paying
for the slope term with 10 uA of the fast slope path cut the enhancement
margin to 42.7 degrees. Not kept. Both results point at K, not the
trigger, as what now sets the dip; K of 6 mS/ns needs the auxiliary
source's drive to grow with the error once the fast source has answered.

Gate charge of the load step
----------------------------

Each gate that must swing for a 0 to 15 mA step was read from ``.op`` and
``.dc`` runs of the kit's devices at their schematic sizes (``make
gate-charge``, which writes the full table at the three corners into
``doc/gate_charge.rst``), on the third round's netlist before this round
changed it. The swing runs from the gate's rest on the output bench to the voltage at which the group's main device alone carries the
step with its drain 60 mV off VOUT. C_gg is the sum over the group of the
PSP model's cgg and both overlaps. At slow_cold:

.. list-table::
   :header-rows: 1

   * - Gate
     - Devices
     - Swing (V)
     - C_gg at rest (pF)
     - C_gg at the end (pF)
     - Charge (pC)
     - Drive for 10 ns (uA)
   * - X
     - MP, its replica, mr2 and mpf
     - 0.891 to 0.295
     - 1.53
     - 2.29
     - 1.24
     - 124
   * - AD
     - auxiliary source and its replica
     - 0.961 to 0.151
     - 0.81
     - 1.53
     - 1.08
     - 108
   * - fg
     - fast source, its replica and diode
     - 1.466 to 0 (4.15 mA)
     - 0.17
     - 0.32
     - 0.35
     - 35
   * - ND
     - MN and its ratio diode
     - 0.632 to 0.962
     - 1.29
     - 2.39
     - 0.65
     - 65
   * - BD
     - auxiliary sink
     - 0.627 to 1.190
     - 0.36
     - 0.72
     - 0.34
     - 34

C_gg about doubles over each swing, so a capacitance taken at rest
underestimates the charge by a factor of 1.3 to 1.65. X and AD each need
about 0.1 mA for a 10 ns swing, three to four times what their class-A
drives of the third round give (the window pair's 20 uA net on AD, MT's
transient path on X). The charge through the gate-drain overlap as VOUT
moves 70 to 80 mV is left out (estimated at 1 % on X and 4 % on ND), and so
are the nodes' other loads (the damping networks, the slope paths' drains).

Output stage, fourth round, source side
---------------------------------------

The output bench now prints, for each gate that a load edge attacks, its
peak slew, the peak of its drive current, that current 100 ns after the
edge's start and the output's departure when the drive has risen by a tenth
of its swing (the window). Before this round it gave at slow_cold, tt and
fast_hot an undershoot of 77.2, 73.2 and 71.7 mV, an answer of 10.8, 10.3
and 9.5 ns and K of 1.98, 2.32 and 2.59 mS/ns (schematic, clean netlist of
the third round). Three drives for AD were built on separate copies of the
netlist, each run in its own folder on the output bench at slow_cold, then
at the three corners. Figures are the output bench's own, from the
schematic, unless the whole-circuit step is named.

Attempt 1, the fast source's chain scaled onto AD. An NMOS of 8 or 16 um on
the chain's node ua pulls AD down, so the drive idles at zero and swings
to hundreds of uA once the fast source's trigger fires. K rose to 15.4 and
45.6 mS/ns, but the dip was 86.4 and 77.4 mV: the chain fires fully on a
level trigger and has no proportional action of its own, so with 16 um
VOUT swung from 1.044 to 1.302 V within 6 ns and the path cycled with a
period of about 15 ns. Not kept.

Attempt 2, an armed linear drive. An 80 um NMOS pair compares VOUT with its
own level held through 100 kohm into 10 pF, its two branches mirrored 1:1
onto AD in place of the window pair's source branches, and its tail is a
2.5 uA standing current plus an NMOS on ua, which arms it while the fast
source fires. The dip was 101 to 139 mV with VOUT cycling between 1.01 and
1.15 V, since the arm follows the fast source's bursts. A class-A probe
beside it, the window pair with its tail and branches five times wider
(200 uA), gave K of 5.1 mS/ns and 57.1 mV, but drew 528 uA in the path and
rang. It shows that the drive's current, not its trigger, limits K once
the step is under way. Not kept.

Attempt 3, a class-AB drive held at VOUT's own level. The gate of a PMOS,
xdv, follows VOUT through 5 pF and is held at VOUT's level of the last
microsecond by 200 kohm to a diode carrying 3 uA, so xdv's current grows
e-fold for each n·V_T of dip below that level with no node to swing first.
An NMOS mirror puts k times that current onto AD, and a source from the
bias line returns the drive's rest current. The variants read as follows.

- Beside the third round's whole path, with k from 3 to 10, the dip at
  slow_cold fell from 77.8 to 56.6 mV. With k = 10 and 1 um mirrors it was
  60.2, 62.1 and 59.8 mV at slow_cold, tt and fast_hot (K 3.8 to 4.3), but
  the path drew 35 uA more, about 822 uA at tt for the whole circuit by
  that difference.
- With the fast source removed and k = 15 the dip was 50.7 mV, with VOUT
  ringing at a period of 12 to 15 ns; k of 20 and 30 gave 70.1 and
  107.4 mV as the ringing grew.
- With the window pair removed and a complementary NMOS drive on BD, the
  two drives fought after the release (the auxiliary sink at 25 mA against
  the auxiliary source at 7 mA).
- With 0.45 um mirrors the return fell short of the drive at fast_hot and
  the auxiliary source idled at 0.8 mA (28.9 mV, a figure of the idle and
  not of the drive). With 1 um mirrors and the idle back at 4.7, 28 and
  75 uA, the same drive without the slow slope path and the fast source
  gave 98.7, 80.0 and 66.7 mV, worse than the third round.
- The path's own loop at zero load bounds the drive, because the drive
  acts on AD as an integrator while the fast slope path's proportional
  term, about 0.57 of VOUT's change on AD times g_m of the auxiliary source
  (about 11 mS at 1 mA), stays as it was. On the loop bench, with the
  window pair's source side reduced to one branch, the margin at tt and
  fast_hot was 28.0 and 34.9 degrees with k = 10 (60 uA in the fast slope
  path), 32.3 and 40.1 with k = 10 (80 uA), 43.6 and 52.9 with k = 7,
  48.2 and 58.1 with k = 6 (41.5 at slow_cold), and 53.4 and 64.0 with
  k = 5 (46.1 at slow_cold). With the pair's full 2:1 source branches kept,
  k = 2 already left 38.1, 42.6 and 50.1 degrees at slow_cold, tt and
  fast_hot, although its dips were 66.9, 66.6 and 65.2 mV. A 96 um xdv,
  deeper in weak inversion, raised the drive's peak from 31 to 43 uA at
  slow_cold with k = 5 and gave 67.5, 70.2 and 72.7 mV, but 43.8 degrees at
  tt; with k = 4 it kept 43.1 degrees at slow_cold.

Kept: k = 5 (15 uA of rest current on AD) with 24 um devices, the window
pair's source branch reduced to i1, which feeds the clamp's 20 uA and
whose sink branch left the netlist. The path keeps 46.1 degrees at zero
load and slow_cold. On the output bench the dip is 69.7, 73.3 and 75.8 mV at
slow_cold, tt and fast_hot, with K of 2.37, 2.36 and 2.34 mS/ns: better
than the third round at slow_cold, worse at fast_hot, where the pair's
2:1 branches drove more than the new drive does. The whole-circuit step
figures are in the entry "Whole circuit with the fourth round's source
side" below.

Stage 2's wind-up. A clamp follows MS's current: a fifth of it, copied from
MS's diode, is compared with 1.2 uA, and thirty times the shortfall pulls
v2 down, so the clamp acts at every corner once MS falls under about 6 uA,
under the 10 uA that 15 mA of steady load leaves it at slow_cold. On the
whole-circuit step at slow_cold v2 then rose 172 mV against 212 mV without
it (review item V3), and the rise after the step moved from 52.3 to
50.0 mV at slow_cold but from 40.1 to 42.8 mV at tt (third round with the
clamp alone). A clamp at 2.4 uA left the rise at 49.9 mV. The rise is set
less by v2 than by the hand-back: read with the inner nodes at slow_cold
(kept drive with the clamp), the auxiliary source lets go from 3.2 to
0.3 mA between 300 and 400 ns after the edge's start, and 100 ns later the
pass device carries 13.8 mA while the load less the inductor's 1.9 mA
leaves it 13.1 mA, so VOUT climbs from 37 mV low to 49 mV high within
those 100 ns. A hold of 2 us on the drive's level (10 pF)
moved the dip to 72.9 mV and the rise to 50.9 mV. The rise stays pending.

Whole circuit with the fourth round's source side
-------------------------------------------------

Kept netlist with the clamp, ``signoff sim signoff/jeslar.toml step`` and
``output`` at slow_cold, tt and fast_hot (schematic with the extracted
comparator core; the clean-clone run of ``.ci/run`` whose report was
written 2026-12-24 00:18 UTC gave these figures):

- step: undershoot 68.9, 71.8 and 74.7 mV (76.3, 71.4 and 70.6 before this
  round), overshoot 78.7, 78.7 and 69.9 mV, the rise after the rising edge
  50.3, 46.9 and 43.6 mV, step_ringing 38.1, 41.7 and 43.5 mV and
  release_ringing 68.4, 57.7 and 10.2 mV, each at slow_cold, tt and
  fast_hot;
- output bench: answer 10.8, 10.3 and 9.55 ns, K 2.37, 2.36 and
  2.34 mS/ns, the drive on AD peaking at 30.9, 36.7 and 44.5 uA and the
  fast source's drive on fg at 134, 115 and 98 uA;
- idle: the amplifier 319.8, 441.8 and 600.4 uA and jeslar_boost 174.8,
  257.9 and 367 uA; the whole circuit 790.2 uA at tt (quiescent, met).

The lowest dip that these figures allow. The load grows at
r = 15 mA / 100 ns = 0.15 mA/ns into C = 100 pF. The answer time t_a is the
moment at which the stage's added current first reaches half the load's,
so until then the capacitor gives at least the integral of r·t/2, and the
dip at t_a is at least r·t_a²/(4C): 44.0, 39.8 and 34.2 mV at slow_cold,
tt and fast_hot from the answers above. Once the stage tracks the ramp,
with dI/dt = K·error as K is measured, the error settles at r/K: 63.4,
63.4 and 64.1 mV. The dips of 68.9 to 74.7 mV lie 5 to 11 mV above that
bound, the part that the change from no answer to tracking leaves. So K
sets the dip: 60 mV needs K of at least 2.5 mS/ns at every corner, and
the aim of 6 mS/ns would bound it at 25 mV, leaving the answer's bound as
the larger. K is held where it is by the path's own loop at zero load,
which the drive's rest current sets. The drive acts on AD as an integrator
of gain K_i, and the fast slope path's proportional term G_0 (about
0.57 of VOUT's change on AD times g_m of the auxiliary source, near
11 mS at 1 mA) is what keeps the phase. With T(s) = (G_0 + K_i/s)/(s·C)
the loop keeps 45 degrees, before the phase of the other poles, only
while ω_c·G_0 ≥ K_i at the crossover ω_c, which with |T| = 1 gives
K_i ≤ √2·G_0²/C, about 1.7 mS/ns for G_0 = 11 mS. The rest current of
15 uA on AD (k = 5) is where the loop bench reads 46.1 degrees at
slow_cold; k = 6 read 41.5 degrees. K of 6 mS/ns at 45 degrees needs
G_0 of at least √(K·C/√2), 21 mS, and the drive's other poles ask for
more, so the proportional term must about double before the drive can
grow, and it is paid in idle (the fast slope path's 80 uA carries it).
The undershoot stays pending after the three attempts above, at
68.9, 71.8 and 74.7 mV.

Node sets of the loop and igamma benches. The loop bench's operating
point at slow_cold and zero load converged only through the node sets of
its own solution; the reading of the source path that follows it, with
the auxiliary gate held 0.26 V lower and 1 mA more in the load, then
failed through every homotopy and the transient fallback, so that
phase_margin and enhancement_margin were not measured there. The node
sets held the auxiliary gates, their holds, sense and rd at the first
operating point's values, which the readings move. Without node sets on
those nodes both operating points converge at every load, some through
gmin stepping and none through the transient fallback
(``make loop-nodesets`` and ``signoff sim signoff/jeslar.toml loop`` at the
three corners); ``tools/loop_nodesets.py`` now leaves them out. The igamma
bench's node sets are written by ``tools/igamma_nodesets.py`` from its own
operating points in each range, as the loop bench's are: of its 20 runs at
slow_cold, 16 fell back before (review item V6) and three after:
mismatch samples 3 and 9 in the low range and sample 9 in the high range,
where the fast source's trigger rests at its threshold at zero load
(listed in ``signoff/pending``). Holding the trigger off by a
wider pull-down (3.6 um against 2.25 um) made every run converge directly,
but raised the undershoot at fast_hot to 78.3 mV and put
band_edge_excursion_fast_hot over its row at 15.06 mV, so it was not kept.

Rows that changed with this round. No device that a row of the project's
own judged left the netlist: the window pair's sink branch on AD and the
second source branch had no row of their own. The path's own loop at zero
load and slow_cold stays judged by enhancement_margin, and the idle by
aux_source_idle and aux_sink_idle at every corner. New rows of the
project's own: answer_rise and k_rise on the output bench, amp_idle and
boost_idle (each block's idle, printed at every corner) and
rise_after_step on the step bench.

Output level over mismatch
--------------------------

The output rows ran the regulation ramp with nominal devices only, so no
run read the output level of a part with mismatch, and the VOUT error
budget's 8 mV at 3 sigma for the amplifier's offset was never checked.
The level bench (``python3 -m jeslar_measure.level``) now reads the
regulated level of 30 fixed-seed mismatch samples from the operating point
of the linear regulator with its idle power stage at zero load, whose
blocks come in the top level's order, so that a seed draws for them what it
draws in the whole circuit. It then runs the whole circuit in steady
switching at 15 mA on the lowest and the highest sample, and refuses a run
whose reference tap and offset are not the operating point's.

Before the change, ``signoff sim signoff/jeslar.toml level`` at the three
corners and ``signoff sim crossings/jeslar_crossings.toml level`` at
slow_hot (ss, 1.6 V, 85 °C, wcs passives) gave, schematic with the
extracted comparator core:

- tt: the level's sigma 10.9 mV (1.0724 to 1.1153 V), the amplifier's
  offset 32.5 mV at 3 sigma referred to VOUT, and at 15 mA 1.0599 V
  (3 mA band) and 1.0623 V (1 mA band) on the lowest sample (seed 25),
  1.1263 V on the highest (seed 18);
- slow_cold 1.0605 V, fast_hot 1.0586 V and slow_hot 1.0514 V lowest, and
  1.1305 V highest at slow_hot.

mismatch_vout_low failed at every corner. The cause is stage 1's NMOS
mirror of 9/2 um. The pair sat in strong inversion at a gm/ID of 7 /V
(its comment said 19), so the mirror's threshold mismatch, 7 mV·um for
sg13_hv_nmos against 4.5 for sg13_hv_pmos, reached the input at
gm3/gm1 = 1.18, and the offset at the pins had a sigma of 3.9 mV.

Attempts, each on the same 30 seeds at tt (operating points only unless a
bench is named):

- The mirror at four times its area (18/4 um) brought the level's sigma to
  5.9 mV, not enough at slow_hot.
- A mirror of lower w/l (9/8 or 18/8 um) lowered gm3/gm1, but stage 2's
  input device is three bias units at 2 um, so v1 no longer matched the
  mirror's gate and the level moved by up to 2.3 mV at fast_hot with every
  sample.
- The pair at 80/2 um (gm/ID 12 /V) and the mirror at 36/8 um (the bias
  unit's w/l, 288 um² a side) gave 2.5 mV, but the outer loop's margin at
  zero load fell from 70.6, 73.8 and 66.9 degrees to 37.3, 40.5 and 31.3
  (loop bench, tt, slow_cold, fast_hot). gm1 rose 1.7 times, which moved
  the crossover from 1.9 to 3 MHz and cost 25 degrees; the mirror's pole
  cost 6 more.
- The pair at 40/4 um kept gm1 and gave 57.5 degrees at tt, but a level
  sigma of 3.2 mV and 8.7 mV at 3 sigma for the amplifier, over its budget.
- Miller capacitance scaled with gm1 (3.4 pF) restored the crossover
  (58.6 degrees at tt), but the step bench at tt gave a rise after the
  rising edge of 52.9 mV and a release ringing of 64.0 mV, against 46.9
  and 57.7 mV before.
- The pair's 0.5 pF of gate capacitance on vfb, behind the string's 25 kohm,
  was the rest of the lost margin. A capacitor across the upper leg cancels
  it and adds lead. With 0.4 pF the rise at tt was still 48.6 mV, and with
  0.8 pF the rise at slow_cold was 50.4 mV against 50.3.

Kept: pair 80/2 um, mirror 36/8 um, Miller capacitor 3.6 pF and 1 pF across
the feedback string's upper leg. The offset at the pins has a sigma of
0.7 mV. The clean-clone run of ``.ci/run`` whose report was written
2026-12-24 16:23 UTC gave, at tt, slow_cold and fast_hot (schematic with
the extracted comparator core):

- level bench: the level's sigma 2.76, 2.70 and 2.80 mV, the amplifier's
  offset 5.73, 5.54 and 5.89 mV at 3 sigma referred to VOUT, and at 15 mA
  1.0808, 1.0807 and 1.0787 V lowest and 1.1126, 1.1112 and 1.1128 V
  highest (mismatch_vout_low and mismatch_vout_high met);
- step: undershoot 71.3, 68.8 and 74.2 mV (71.8, 68.9 and 74.7 before),
  overshoot 77.9, 78.5 and 69.2 mV (78.7, 78.7 and 69.9), the rise after
  the rising edge 42.9, 49.8 and 36.5 mV (46.9, 50.3 and 43.6),
  step_ringing 41.71, 38.11 and 43.48 mV (41.74, 38.15 and 43.54) and
  release_ringing 56.2, 65.3 and 9.16 mV (57.7, 68.4 and 10.2), so that
  release_ringing is met at fast_hot;
- loop: phase_margin 50.9, 54.1 and 47.1 degrees (50.9, 54.1 and 47.3),
  the outer loop 78.3, 81.6 and 73.2 degrees at zero load, loop_sourcing
  42.8, 46.0 and 41.0 (42.9, 45.8 and 41.2), loop_sinking 24.9, 25.7 and
  24.1 (25.2, 26.1 and 24.4);
- ripple 21.0, 20.7 and 22.4 mV, quiescent 790.3 uA at tt, I_gamma 1.81
  to 2.29 mA over its samples, every row that was met before still met.

The phase margin row at fast_hot lost 0.16 degrees and the pending loop
rows 0.1 to 0.4 degrees. The capacitor that jeslar_rnet gained shifts the
mismatch draws of every device after it, so the comparator's offset sigma
moved from 1.28 to 1.04 mV at most on the same layout, and none of the
60 igamma runs now reaches its operating point through the transient
fallback, where three did with the earlier draws.

What is left of the level's spread is mostly the strings. The reference
tap vrefa spreads by 0.42 mV sigma, 1.17 mV at VOUT, and the feedback
ratio by 1.25 mV at VOUT, so the strings' share is 4.9 mV at 3 sigma
against the budget's 2 mV for the string ratio. Their unit is one rppd
stripe of 1 by 38.4 um. The stretch row string_ratio prints it, and
``signoff/pending`` lists it, since this change leaves the divider as it
was.

Level bench, reading its samples
--------------------------------

The regulated level was first read from a whole-circuit transient at zero
load, 30 of them a run. With a step limit of 5 ns it stalled on seed 1 at
2.5 us (timestep too small), when the buck fires once at start-up, and
with 1 ns it took about 20 s a sample. The whole circuit's ``.op`` found no
operating point, even through the transient fallback. The linear
regulator's own operating point, with its blocks first as in the top level,
gave the whole circuit's level to 0.1 uV on seeds 25 and 18 at tt, in
0.3 s, so the bench reads that.

The check that a whole-circuit run drew the same sample first compared
vout just before the load came on at 4 us. At slow_cold the buck that
fires at start-up was still holding vout 36 mV above its level there, and
the check refused a run whose draws were right. The check now compares
the reference tap and the amplifier's offset, averaged over the last
cycles at 15 mA, which the load moves by microvolts.

Start-up overshoot on the present netlist
-----------------------------------------

The step bench ramps the supplies in 1 us at zero load before its load
step, and its waveform from the clean-clone run of 2026-12-24 17:52 UTC
(schematic, comparator core extracted) peaks at 1.36 V at slow_cold,
above the 1.25 V of review item S4 on an earlier netlist. Near the
ramp's end VOUT is within 0.1 V of the input, so the regulator has not
taken hold by then. It then holds about 1.149 V while the buck pumps the
inductor to 4.1 mA into the unloaded output, falls to 1.003 V when the
inductor empties, and stays in its window only from 3.3 us. Which node
holds the loop off during the ramp was not traced. The fix is the
soft-start and the buck hold-off of the modes, which are not built
(``enable_and_quiet_modes`` in ``signoff/pending``).
