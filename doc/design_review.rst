Design review
=============

The plan was reviewed against the specification before any circuit was
designed, and reviewed again when the output stage and the zero-current
detector were built. Each fault below was shown with a concrete case. The
last column names the bench and row of ``signoff/jeslar.toml`` that covers
it; a row that is not met yet is listed in ``signoff/pending`` with its
figure.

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
       half (delay times the slope that follows) comes with the model.
     - comparator and driver at every corner; the model is not built yet
       (``model_fsw`` is pending).
   * - R8
     - high
     - tt, 0 to 15 mA. A fixed damping network at X cannot hold the X loop,
       whose stiffness follows g_m(MP) over twenty times.
     - A diode-connected fraction of MP (1/80) loads X, and a copy of it
       returns its current through a sink with a 0.3 MHz filtered gate, so
       only its conductance stays at X. A triode NMOS in the damping
       branch turns on as X falls.
     - loop at 0, 0.5, 2, 3.5 and 15 mA (``loop_sourcing``,
       ``phase_margin``).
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
