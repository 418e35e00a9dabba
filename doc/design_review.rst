Design review
=============

The plan was reviewed against the specification before any circuit was
designed, and reviewed again when the output stage and the zero-current
detector were built (R and Z rows), when the first whole-circuit netlist
ran (L rows), when the output stage was split by function (T rows), when
the split stage had landed (S rows), when the third round of the output
stage, the modes and the trim were planned (U rows), when that round had
landed (V rows), when the fourth round was planned (W rows), when the
output level was read over mismatch (X row) and when the datasheet was
read against the circuit (Y row). Each fault below was shown
with a concrete case. The last column names the bench and row of
``signoff/jeslar.toml`` that covers it; a row that is not met yet is
listed in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - fast_hot, 1.8 V, 3 mA band. With the pass gate X on the drain of a
       source follower from VOUT, X cannot rise above 1.1 V, the pass
       device keeps 1 to 2 mA and the lower trip is never reached.
     - The sense device MS returns its current to X through an NMOS and a
       PMOS mirror, so X is pulled up from VIN and reaches VIN - 0.35 V.
     - steady and regulation at fast_hot and 1.8 V; igamma at fast_hot
       (both trips required); idle at every corner.
   * - R2
     - high
     - Every corner at 0 and 15 mA. The output stage has its own loop
       (MS, X, MP, 100 pF) that the outer injection does not see.
     - The local loop is damped on its own. The loop bench injects at the
       outer loop, at X and at the gate of MN, and prints the smallest
       margin of the loops that are closed at that load.
     - loop (``phase_margin``, ``loop_sourcing``, ``loop_sinking``); step
       ringing above 30 MHz after each edge (``step_ringing``, pending).
   * - R3
     - high
     - tt and slow_cold, 0 to 15 mA in 100 ns. A small-signal estimate of
       the first dip used a g_m/I_D above the weak-inversion ceiling.
     - The step bench is the judge. X is pulled down by a capacitively
       coupled common-gate path and by a deficit path that acts when a
       dip cuts the sense current.
     - step (``undershoot``) at every corner.
   * - R4
     - high
     - tt and fast_hot, 15 to 0 mA in 100 ns. An idle MN must slew its
       gate before it conducts.
     - MN idles at a standing current set by a ratio and takes the sense
       current in excess of 1.1 times its rest value, with a current gain
       of 120.
     - step (``overshoot``, ``release_reverse_current``); loop at 14.5 mA
       sinking.
   * - R5
     - high
     - slow_cold, sf and fast_hot, 3 mA band, lower trip near 30 mV. The
       comparator pair leaves saturation near ground.
     - The pair's drains are folded into cascoded nodes near 0.35 V; the
       hysteresis keeps the lower trip 10 mV above ground at fast_hot with
       a 3 sigma offset. The idle current is subtracted on the replica's
       high side.
     - comparator with a 0 to 0.25 V triangle, 30 samples at every corner
       (``comparator_offset``); igamma in the 3 mA band.
   * - R6
     - medium
     - fast_hot, 3 mA band. A 0 to 4 mA triangle misses the upper trip of a
       compliant sample.
     - The igamma triangle runs to 6 mA and a missing trip fails the run.
     - igamma with 10 samples; ``test_measure.py`` cases with a missing
       trip.
   * - R7
     - medium
     - tt and slow_cold, 1 mA band. A model that takes only the
       comparator delay predicts 12 to 16 % too high a frequency.
     - The comparator bench measures each edge's delay at the operating
       slopes and the driver bench each edge's CMP to LX delay. The model
       widens the band by each edge's delay times the slope that follows
       it.
     - model bench in both bands at every corner (``model_fsw``), with the
       comparator's ramps at the model's own slopes; ``test_model.py``
       holds each delay to its slope in both orders.
   * - R8
     - high
     - tt, 0 to 15 mA. A fixed damping network at X cannot hold the X loop,
       whose stiffness follows g_m(MP) over twenty times.
     - A diode-connected 1/60 of MP loads X, and a copy of it returns its
       current through a sink with a 1.6 MHz filtered gate, 10 % wider so
       that X is still pulled down at full load. The triode switch of the
       damping branch is small (10 um), and the deficit path has a gain
       of 5, since at 15 mA it acted inside the X loop with a gain of 20.
     - loop at 0, 0.5, 2, 3.5 and 15 mA (``phase_margin``,
       ``loop_sourcing``).
   * - R9
     - high
     - tt at zero load. A fixed-bias output stage fast enough for the
       undershoot row idles near 1.2 mA.
     - The whole circuit idles at 528 uA at tt; the large steps go to the
       transient paths named under R3; the zero-current detector is
       biased only while MN of the buck is on.
     - idle (``quiescent``); step at every corner.
   * - R10
     - high
     - fast_hot, release from 15 mA. The path from VOUT through MS and the
       excess detector to MN is a loop of its own with a large
       transconductance.
     - The gate of MN is damped by 2 kohm into 10 pF.
     - loop with injection at the gate of MN at 1, 5 and 14.5 mA sinking
       (``loop_sinking``); step ringing above 30 MHz after each edge
       (``step_ringing``, pending).
   * - R11
     - high
     - Any corner, mismatch. A standing current made as the difference of
       two mirrored 300 uA currents swings by hundreds of uA.
     - A quarter-microampere ratio current from the bias line sets the
       standing current (times 120 in MN); the excess detector only adds
       to it.
     - igamma prints MN's standing current over its 10 samples at every
       corner (``mn_standing``).
   * - Z1
     - high
     - 1 mA band, load released from 15 mA to 0. A detector that trips
       10 mV late lets Mn draw 2.5 mA back from VOUT; the linear current
       reaches the upper trip and the buck never stops.
     - The detector's trip is skewed early by its own 3 sigma offset (the
       wider input device), so the body diode carries the remainder.
     - driver with 10 samples at every corner (``zcd_reverse_current``);
       step (``release_reverse_current``); idle enters zero load from
       15 mA in both ranges (``idle_after_release``).
   * - L1
     - high
     - slow_cold, 0 to 15 mA in 100 ns. VOUT falls 100 mV within 20 ns
       while X has moved under 0.3 V; the X loop crosses at 7.8 MHz at
       zero load and a damping capacitor joins X as it falls.
     - The output stage is split by function. A transient-enhancement path
       (a window detector on VOUT against VREF) drives an 800 um auxiliary
       source and a 400 um auxiliary sink of its own, and a common-gate
       slope path pulls the auxiliary source's gate with 20 pF from VOUT.
     - step at every corner (``undershoot``, pending); output bench, the
       stage alone (``aux_source_idle``, ``aux_sink_idle``); idle at tt
       (``quiescent``).
   * - L2
     - high
     - slow_cold, release from 15 mA. MN's gate climbs 0.3 V in 100 ns
       through its 2 kohm and 10 pF damping while VOUT peaks 104 mV high.
     - The auxiliary sink takes the release while MN's gate follows. MN's
       gate is still damped by 2 kohm into 10 pF; a regulated diode at
       the gate is not built.
     - step at every corner (``overshoot``, pending); loop at 1, 5 and
       14.5 mA sinking (``loop_sinking``, pending).
   * - L3
     - high
     - slow_cold, 15 mA of linear current. The X loop has 10 degrees and
       VOUT rings near 50 MHz through the whole edge; the step bench does
       not look for ringing.
     - X is loaded by 1/60 of MP, which holds 46 degrees or more at 15 mA.
       The step bench prints VOUT's peak-to-peak ringing above 30 MHz after
       each edge.
     - loop at 15 mA every corner (``phase_margin``); step
       (``step_ringing``, pending).
   * - L4
     - medium
     - every corner. The operating points of the loop, comparator and
       igamma benches converge only through ngspice's transient fallback.
     - Node sets in the comparator, igamma and output benches. The loop
       bench takes its node sets from ``benches/loop_nodesets.sp``, which
       ``make loop-nodesets`` (``tools/loop_nodesets.py``) writes from the
       bench's own operating points at the three corners and eight loads,
       and a 1e12 ohm shunt on every node lets Newton settle MN's gate,
       which hangs on 0.25 uA. The loop bench prints the bias current and
       the currents of MP, MS, MN and the auxiliary devices at its
       operating point.
     - comparator, igamma and loop logs carry no fallback note (24 loop
       runs of ``make loop-nodesets``, schematic).
   * - L5
     - medium
     - crossing corners. No configuration, command or record of the runs
       at the crossings exists.
     - ``crossings/jeslar_crossings.toml``, kept outside ``signoff/``, and
       ``make crossings``, which writes ``doc/crossings.rst`` with every
       figure, misses and failed runs included.
     - ``make crossings`` and its table.
   * - L6
     - medium
     - slow_cold, release to zero load. After the detector opens Mn, the
       inductor rings with LX near 9 MHz and VOUT carries about 20 mV of
       it for microseconds.
     - A PMOS switch and 3 kohm of rppd damp LX to VOUT while the
       zero-current latch holds both switches off; the driver enables it
       and the driver bench checks that it never overlaps a switch.
     - step (``release_ringing``, pending, where the figure is now MN's
       late sinking rather than the LX ring); driver
       (``damper_overlap``).
   * - T1
     - high
     - any corner, 0 to 15 mA in 100 ns. A path that fires on VOUT's slope
       stops once VOUT falls slowly while the load still rises.
     - The path is triggered by VOUT's level outside a window of about
       25 mV (18 mV at slow_cold) and stays on while VOUT is outside; the
       slope path only adds to the start.
     - step at every corner (``undershoot``, pending).
   * - T2
     - high
     - 2 and 15 mA. A path that couples VOUT onto X with a gain of 33
       reopens R8.
     - The path drives auxiliary devices of its own, and the auxiliary
       source has a 1:20 replica into the cascode of MP's replica. Each
       auxiliary gate takes a proportional term from VOUT besides the
       detector's integrating current.
     - loop at 0, 2 and 15 mA, every corner (``enhancement_margin``):
       each side's loop is read with the detector's reference moved by the
       window and the auxiliary gate held at dc where the device carries
       1 mA. The integrating gate alone left 11 to 22 degrees at zero load;
       a fast common-gate path onto the source's gate and 0.25 pF onto the
       sink's give 45.1 degrees or more.
   * - T3
     - high
     - release from 15 mA, and cycles whose inductor valley reaches zero.
       The LX ring could trip the path and start a spurious cycle.
     - LX is damped while both switches are off (L6).
     - steady at the band edge, where the latch sets every cycle
       (``band_edge_excursion`` rows at 3.6, 3.2 and 4.2 mA); step
       (``release_ringing``, pending).
   * - T4
     - medium
     - zero load. The 19 mS output-conductance condition forces the local
       crossover to 30 MHz or more.
     - The outer loop's damping is held at the small-signal stage's own K,
       and the step bench judges the stage and path together.
     - loop (outer margin) and step at every corner.
   * - T5
     - medium
     - 1 mA sinking. The 120:1 diode at MN's gate puts a pole of 7 to 9 MHz
       on MN's gate, and a follower would move MN's standing current.
     - Not built. MN's standing current is still set by a ratio current
       into its diode (R11). A follower inside the diode's loop would put
       the diode's drain above the node that feeds it at slow_cold, and
       the damping that holds 45 degrees (500 ohm and 20 pF) raised the
       release overshoot by 15 mV (design notes, sink loop margin).
     - loop at 1, 5 and 14.5 mA sinking (``loop_sinking``, pending);
       ``mn_standing`` over the igamma samples.
   * - S1
     - high
     - 0 to 15 mA in 100 ns, slow_cold. No device answers for 8 ns, VOUT
       bottoms 88 mV low at 16 ns and then rides the ramp about 63 mV low
       (K near 2.4e6 S/s).
     - A fast source of 160 um beside the auxiliary source, fired by a
       common-gate level detector on VOUT's filtered level through a
       class-AB drive, with its own 1:20 replica. The dip is 71.4 to
       76.3 mV; the answer stays near 10 ns, so the row is still missed.
     - output bench (``answer_rise_ns``, ``k_rise_ms_per_ns`` at every
       corner); step (``undershoot``, pending).
   * - S2
     - high
     - same step, after the edge. VOUT rises 51 mV above its settled value
       while the auxiliary sink fights MP, because stage 2 wound up during
       the dip; no row saw it.
     - Undershoot and overshoot are taken over the whole response to both
       edges, each edge's part printed, with short tests of the windows.
       Stage 2 is not yet kept from winding up (40.1 to 52.2 mV after the
       edge).
     - step (``undershoot``, ``overshoot``, both pending, over both edges);
       ``tests/test_measure.py`` excursion cases.
   * - S3
     - high
     - release from 15 mA, slow_cold. The sink side starts late (+76 mV),
       and when the inductor empties MN takes 20 ns to let go
       (release_ringing 72 mV).
     - Open. The sink side's attack is unchanged; the dip when the
       inductor empties is 38.7 to 46.4 mV with the fast source.
     - step (``overshoot``, ``release_ringing``, pending); output bench
       (``answer_fall_ns``, ``k_fall_ms_per_ns``); loop at 1, 5 and
       14.5 mA sinking (``loop_sinking``, pending).
   * - S4
     - high
     - start-up at zero load, slow_cold. VOUT overshoots to 1.25 V, the
       buck pumps the inductor into an unloaded output and VOUT dips to
       1.011 V when it empties.
     - Open; comes with the enable and start-up modes.
     - listed in ``signoff/pending`` (``enable_and_quiet_modes``).
   * - S5
     - medium
     - start-up figure. A bias that never starts gives 0 us and passes.
     - Open; comes with the enable and start-up modes.
     - listed in ``signoff/pending`` (``enable_and_quiet_modes``).
   * - U1
     - high
     - 0 to 15 mA in 100 ns. A trigger quiet in steady switching fires
       about 3 ns into a step, so the first answer can't come before
       about 5 ns.
     - The window is referred to VOUT's own filtered level, and the fast
       source's gate is charged by a class-AB drive. The detector still
       fires about 9 ns into the edge (design notes, output stage, third
       round).
     - output bench answer time and K at every corner; step
       (``undershoot``, pending).
   * - U2
     - high
     - zero load, tt. The regulated diode and the attack's drives would
       take the quiescent current over 800 uA.
     - The quiescent current is 786.7 uA at tt with the fast source; the
       regulated diode is not built. The idle current is printed at every
       corner.
     - idle (``quiescent`` at tt, ``idle_current`` at every corner).
   * - U3
     - high
     - EN rising with VIN and VREF present. A 1.1 V error step through an
       outer loop at a damping of 0.5 overshoots near 1.28 V.
     - Open; comes with the enable mode and its soft-start.
     - listed in ``signoff/pending`` (``enable_and_quiet_modes``).
   * - U4
     - high
     - trim, fast_hot, 3 mA band. A reference tap would move both trips
       against a fixed hysteresis, leaving the lower trip near ground.
     - Open; comes with the trim, which chooses a tap of R_m for the
       comparator's gate.
     - listed in ``signoff/pending`` (``trim``).
   * - U5
     - medium
     - CI time. A trim search of four runs a sample and code would add
       about 150 runs.
     - Open; comes with the trim, which computes each code from one run
       at 27 degrees C and checks it with one run at the corner.
     - listed in ``signoff/pending`` (``trim``); the README's bench
       table.
   * - V1
     - high
     - 0 to 15 mA in 100 ns, slow_cold. Nothing answers for 10 ns, while
       VOUT falls 57 mV; the fast source's trigger node idles at a few uA
       and must swing about 0.2 V before its drive acts.
     - The auxiliary source's gate gets a class-AB drive fed in current
       mode from VOUT through 5 pF, with no node to swing first. The
       answer stays near 10 ns, since the drive idles at 3 uA and grows
       e-fold per n vt of dip (design notes, output stage, fourth round).
     - output bench ``answer_rise`` at every corner (pending); step
       (``undershoot``, pending).
   * - V2
     - high
     - same step, 40 to 100 ns. The stage tracks the ramp at K of about
       2 mS/ns because X and AD are pulled down by class-A currents of a
       few tens of uA, against about 0.1 mA each for a 10 ns swing.
     - Class-AB drive on AD from a level held through the edge. K rises
       at slow_cold only; the path's own loop at zero load caps the
       drive's idle at 15 uA (design notes).
     - output bench ``k_rise`` and each gate's slew, drive and window at
       every corner (pending).
   * - V3
     - high
     - same step, 400 to 500 ns. Stage 2 winds up from 0.285 to 0.497 V
       and VOUT rises 41 to 52 mV after the step.
     - A clamp pulls v2 down once MS falls under 6 uA. v2's rise is
       printed; the rise after the step is set by the auxiliary source
       letting go while the buck has not yet taken the load. The sink
       side's hold-off after the source side has fired is not built yet
       (``sink_hold_after_source`` in ``signoff/pending``).
     - step ``v2_rise_mv``; ``rise_after_step`` at every corner
       (pending).
   * - V4
     - high
     - release from 15 mA, slow_cold. The sink side starts 16 to 20 ns
       late and MN still carries 0.46 mA when the inductor empties.
     - Open; comes with the sink side of the fourth round.
     - step (``overshoot``, ``release_ringing``, pending); output bench
       BD and ND figures.
   * - V5
     - high
     - start-up at zero load, slow_cold. VOUT settles from a 1.25 V peak
       4 to 5 us after the supplies start.
     - Open; comes with the soft-start and the buck hold-off of the
       modes.
     - listed in ``signoff/pending`` (``enable_and_quiet_modes``).
   * - V6
     - medium
     - igamma at slow_cold. 16 of 20 runs reached their operating point
       through the transient fallback because the node sets did not name
       the fast source's nodes.
     - Node sets written by ``make igamma-nodesets`` from the bench's own
       operating points. Three runs at slow_cold still fell back with the
       fourth round's draws, where the fast source's trigger rests at its
       threshold. With the present netlist's draws none of the 60 does.
     - igamma logs at every corner and sample, searched for the fallback
       after each run.
   * - V7
     - medium
     - idle at zero load. 787 uA at tt; the amplifier draws 432 uA and
       jeslar_boost 264 uA.
     - The window pair's sink branch on AD leaves, and its 20 uA pay for
       the new drive. Each block's idle is printed at every corner.
     - idle (``quiescent`` at tt); output bench ``amp_idle`` and
       ``boost_idle`` at every corner.
   * - W1
     - high
     - rising edge, 40 to 100 ns. A drive acting only beyond a window w
       tracks at w + r/K, 39 to 56 mV before ringing.
     - The new drive acts on the whole dip below VOUT's level held through
       1 us (200 kohm into 5 pF); the window pair now only feeds the clamp.
     - output bench AD window and drive at 100 ns; step.
   * - W2
     - high
     - path loop in conduction. K of 6 mS/ns needs a proportional
       conductance of 26 to 150 mS with 0.5 ns of drive latency.
     - The fast slope path stays as the proportional term; the drive's
       idle is held to 15 uA so the path keeps 45 degrees at zero load and
       slow_cold. The loop bench reads the drive at its idle, not above.
     - loop ``enhancement_margin`` at 0, 2 and 15 mA.
   * - W3
     - high
     - structure B. The 1:60 diode at X sources about 250 uA that a drive
       on X must overcome.
     - Not built; structure A was kept.
     - none.
   * - W4
     - medium
     - step, every corner. A fixed clamp on v2 can't serve both
       slow_cold (0.29 V) and fast_hot (0.48 V).
     - The clamp follows MS's current, not a voltage, so it acts at every
       corner once MS falls under 6 uA.
     - step ``v2_rise_mv``; ``rise_after_step`` (pending).
   * - W5
     - medium
     - idle at tt. MT's branch and the fast slope path are MS's bias and
       the path's damping, so neither is free.
     - Both stay; the window pair's 20 uA sink on AD pays for the drive
       (3 + 3 + 15 uA) and the clamp (1.2 uA).
     - idle ``quiescent`` at tt; output bench idle by block.
   * - X1
     - high
     - 15 mA under mismatch. Stage 1's 9/2 um mirror gave 3.9 mV offset
       sigma, and VOUT fell to 1.051 V at ss, 1.6 V, 85 °C.
     - Pair 80/2 um, mirror 36/8 um, Cc 3.6 pF, 1 pF across the upper leg.
     - level ``mismatch_vout_low``, ``mismatch_vout_high``, ``amp_offset``.
   * - Y1
     - medium
     - datasheet. Start-up overshoot, fast input steps and the overshoot
       figure's one release time went unsaid.
     - Operating conditions, Limitations, Load steps, the overshoot row and
       its pending reason say so.
     - none; documents only.
