# JESLAR

JESLAR is a linear-assisted hybrid supply for IHP SG13G2. It holds 1.1 V
within 3 % from 0 to 15 mA for an on-chip MEMS filter, from a 1.6 to 1.8 V
input, with 100 pF of cmim on chip and no external capacitor. A linear
regulator sets the voltage and answers every fast load change. A
synchronous buck, switched by a hysteretic comparator that watches a 1:20
replica of the linear output current in the 1 kohm sense resistor R_m,
carries the load above I_gamma = 20·V_ref/R_m = 2 mA, so the linear
regulator only carries a band of current around I_gamma. The RANGE pin sets
that band to 3 mA (0) or 1 mA (VIN). Every device is sg13_hv.

The linear regulator's output stage is split by function. A small-signal
stage in `jeslar_amp` (pass device MP with its sense loop through X, and
the sink device MN) holds the loop margins. The transient-enhancement path
is a cell of its own, `jeslar_boost`. It compares VOUT with VREF and, once
VOUT leaves a window of about 25 mV, drives an auxiliary source and an
auxiliary sink; the auxiliary source has its own 1:20 replica into R_m, so
the comparator sees the whole linear current. Each auxiliary gate also
follows VOUT directly (a fast common-gate path onto the source's gate,
0.25 pF onto the sink's), which damps the path's own loops. Beside the
auxiliary source a fast 160 um source, with its own replica, carries the
first milliamperes of a load step: a common-gate detector whose source
follows VOUT through 10 pF fires it through a class-AB drive once VOUT
falls past a window below its own recent level. The auxiliary source's
gate has a class-AB drive as well: a PMOS whose gate follows VOUT through
5 pF and is held at VOUT's level of the last microsecond, so its current
grows about e-fold for each n·V_T of dip, mirrored five times onto the
gate. A clamp on stage 2's output keeps the sense device MS from turning
fully off while the path acts.
While the zero-current latch holds both power switches off, LX is damped to
VOUT through a PMOS switch and 3 kohm.

```
 VREF ─► rnet ─ vrefa 0.4 V ─► amp: stage 1, stage 2 + Cc, output stage ─────────► VOUT ─┬─ 100 pF cmim
 VOUT ─► rnet ─ vfb 0.4 V ───►  │                   │ replica 1:20                       │
         rnet ─ vrefc 0.1 V ─┐  │                   ▼                                    │
                             └──┼──────────► cmp_core ◄─ sense = R_m · I_linear / 20     │
          RANGE ────────────────┼──────────► (hysteresis)                                │
                                │                 ▼                                      │
                                │             cmp_out ─ CMP ─► driver ─ GP, GN ─► power ─ LX ─► 130 uH (off chip) ─┘
                                │                               ▲ ZC                     │
 bias ─► amp, cmp, zcd, driver  │                              zcd ◄─────────────────────┘
```

## Results

`make readme` writes the tables below from the last run of each
configuration in `signoff/`. `signoff/jeslar.toml` judges the whole
circuit with every analog block on transistors: the comparator core is
simulated from its extracted layout and every other block from its
schematic with estimated wire loads, as the source column says for each
row. `signoff/jeslar_cmp_core.toml` judges the drawn core alone (DRC, LVS
and its extracted offset). The model bench compares the behavioural model
with the transistors (model_fsw), and the datasheet, `doc/datasheet.rst`,
gives every figure with its source. A row
that is not met is listed with its reason and best figure in
`signoff/pending`.

<!-- results:begin -->
| Row | Limit | Unit | tt | slow_cold | fast_hot | Status | Source |
|---|---|---|---|---|---|---|---|
| vout_low | min 1.067 | V | 1.086 | 1.086 | 1.086 | met | schematic, jeslar_cmp_core extracted |
| vout_high | max 1.133 | V | 1.109 | 1.109 | 1.109 | met | schematic, jeslar_cmp_core extracted |
| undershoot | max 60 | mV | 71.33 | 68.78 | 74.22 | pending | schematic, jeslar_cmp_core extracted |
| overshoot | max 60 | mV | 77.89 | 78.5 | 69.22 | pending | schematic, jeslar_cmp_core extracted |
| ripple | max 30 | mV | 21.03 | 20.72 | 22.39 | met | schematic, jeslar_cmp_core extracted |
| comparator_offset | max 2 (sigma) | mV | 1.036 | 1.006 | 1.044 | met | schematic, jeslar_cmp_core extracted |
| igamma | 1.4 to 2.6 | mA | 2.082 | 1.809 | 2.287 | met | schematic, jeslar_cmp_core extracted |
| phase_margin | min 45 | deg | 50.86 | 54.06 | 47.12 | met | schematic |
| quiescent | max 800 | uA | 790.3 | n/a | n/a | met | schematic, jeslar_cmp_core extracted |
| efficiency | min 70 | % | 72.64 | n/a | n/a | stretch met | schematic, jeslar_cmp_core extracted |
| fsw_low_range | 0.7 to 1.5 | MHz | 0.7412 | n/a | n/a | stretch met | schematic, jeslar_cmp_core extracted |
| fsw_high_range | 2 to 4.5 | MHz | 2.224 | n/a | n/a | stretch met | schematic, jeslar_cmp_core extracted |
| hybrid_typical | min 80 | % | 86.13 | n/a | n/a | met | schematic, jeslar_cmp_core extracted |
| hybrid_corners | min 80 | % | 86.13 | 86.99 | 85.05 | met | schematic, jeslar_cmp_core extracted |
| startup | max 10 | us | 0.03029 | 0.08759 | -0 | met | schematic, jeslar_cmp_core extracted |
| model_fsw | max 15 | % | 1.39 | 2.829 | 0.7688 | met | model against schematic, jeslar_cmp_core extracted |
| dead_time | min 1 | ns | 3.291 | 3.543 | 3.08 | met | schematic |
| mismatch_vout_low | min 1.067 | V | 1.081 | 1.081 | 1.079 | met | schematic, jeslar_cmp_core extracted |
| mismatch_vout_high | max 1.133 | V | 1.113 | 1.111 | 1.113 | met | schematic, jeslar_cmp_core extracted |
| amp_offset | max 8 | mV | 5.732 | 5.544 | 5.89 | met | schematic, jeslar_cmp_core extracted |
| string_ratio | max 2 | mV | 4.923 | 4.923 | 4.921 | stretch miss | schematic, jeslar_cmp_core extracted |
| loop_sourcing | min 45 | deg | 42.83 | 45.95 | 41.03 | pending | schematic |
| loop_sinking | min 45 | deg | 24.86 | 25.73 | 24.05 | pending | schematic |
| enhancement_margin | min 45 | deg | 53.61 | 46.33 | 64.22 | met | schematic |
| mn_standing | 20 to 50 | uA | 26.48 | 20.71 | 44.27 | met | schematic, jeslar_cmp_core extracted |
| idle_after_release | max 200 | uA | 9.843e-05 | 1.531e-06 | 0.02218 | met | schematic, jeslar_cmp_core extracted |
| idle_current | none | uA | 790.3 | 562.2 | 1088 | stretch, measured | schematic, jeslar_cmp_core extracted |
| release_reverse_current | min -1 | mA | -0.03657 | -0.1322 | 2.199e-05 | met | schematic, jeslar_cmp_core extracted |
| zcd_reverse_current | min -0.5 | mA | 0.3078 | 0.1406 | 0.4755 | met | schematic |
| answer_rise | max 5 | ns | 10.3 | 10.83 | 9.547 | pending | schematic |
| k_rise | min 6 | mS/ns | 2.401 | 2.376 | 2.418 | pending | schematic |
| amp_idle | none | uA | 441.9 | 319.9 | 600.7 | stretch, measured | schematic |
| boost_idle | none | uA | 257.9 | 174.8 | 366.8 | stretch, measured | schematic |
| aux_source_idle | 5 to 150 | uA | 21.61 | 5.231 | 44.67 | met | schematic |
| aux_sink_idle | 3 to 80 | uA | 23.23 | 5.443 | 40.33 | met | schematic |
| rise_after_step | max 30 | mV | 42.86 | 49.78 | 36.46 | pending | schematic, jeslar_cmp_core extracted |
| step_ringing | max 10 | mV | 41.71 | 38.11 | 43.48 | pending | schematic, jeslar_cmp_core extracted |
| release_ringing | max 10 | mV | 56.2 | 65.32 | 9.157 | pending | schematic, jeslar_cmp_core extracted |
| band_edge_excursion | max 15 | mV | 12.4 | n/a | n/a | met | schematic, jeslar_cmp_core extracted |
| band_edge_excursion_slow_cold | max 15 | mV | n/a | 12.91 | n/a | met | schematic, jeslar_cmp_core extracted |
| band_edge_excursion_fast_hot | max 15 | mV | n/a | n/a | 13.38 | met | schematic, jeslar_cmp_core extracted |
| damper_overlap | max 0 | ns | 0 | 0 | 0 | met | schematic |
| switch_resistance_p | max 5 | ohm | 3.565 | 4.001 | 3.18 | met | schematic |
| switch_resistance_n | max 5 | ohm | 3.054 | 2.815 | 3.2 | met | schematic |

Made by `signoff run signoff/jeslar.toml` (configuration jeslar, verdict OPEN), whose report was written 2026-12-24 18:32 UTC. Source: schematic, with jeslar_cmp_core from its extracted layout wherever a bench holds it. Each corner shows the worst value over the row's conditions and samples, n/a marks a corner at which the row does not run, and the source column gives the netlist that signoff simulated for the row.
<!-- results:end -->

The drawn comparator core, alone:

<!-- core-results:begin -->
| Row | Limit | Unit | tt | slow_cold | fast_hot | Status | Source |
|---|---|---|---|---|---|---|---|
| comparator_offset | max 2 (sigma) | mV | 1.036 | 1.006 | 1.044 | met | layout |

Made by `signoff run signoff/jeslar_cmp_core.toml` (configuration jeslar_cmp_core, verdict PASS), whose report was written 2026-12-24 18:34 UTC. Source: layout. Each corner shows the worst value over the row's conditions and samples, n/a marks a corner at which the row does not run, and the source column gives the netlist that signoff simulated for the row.
<!-- core-results:end -->

## Running it

The main job simulates the whole circuit at 15 mA at the typical corner
and plots VOUT, the linear current (from the replica) and the inductor
current into `doc/steady.png`:

    make steady

The tests run the measurement code's unit tests and then `signoff run` on
each configuration in `signoff/`:

    make test signoff

`.ci/run` installs what these need and runs `make gmid layout test signoff`;
the signoff target builds the core's GDS first.

The loop bench starts its operating point from node sets that
`make loop-nodesets` writes into `benches/loop_nodesets.sp` from the
bench's own runs at tt, slow_cold and fast_hot; run it again after a change
to the bias, the divider, the amplifier or the power stage. The igamma
bench does the same with `make igamma-nodesets` (`benches/igamma_nodesets.sp`,
from its nominal runs in both ranges with the extracted core); run it again
after a change to any block of that bench or to the core's layout.

The level bench is a command bench. In each corner and range it reads the
regulated level of 30 fixed-seed mismatch samples (seeds 1 to 30 of the
kit's mismatch sections) from the operating point of the linear regulator
at zero load (`benches/level.sp`), then runs the whole circuit
(`benches/steady.sp`) at 15 mA on the lowest and the highest of them. The
linear regulator's blocks come first in the top level, so a seed draws the
same mismatch for them in both decks, and the bench fails a steady run
whose reference tap and amplifier offset differ from the operating point's.

![VOUT, linear current and inductor current at 15 mA, tt, 3 mA band](doc/steady.png)

The plot is from the schematic with the comparator core extracted, at tt and 1.7 V, 15 mA load, 3 mA band, made by `make steady` (run of 2026-12-24 16:02 UTC). The linear current is the replica current in R_m times 20.

## Sign-off

`signoff` is a tool the project needs; it is installed on the machine and
is not part of this repository. It runs every bench at the corners of the
locked limits file `signoff/jeslar.limits.toml`, with fixed-seed mismatch
where a row asks for it, and judges each figure. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Comparator core layout

jeslar_cmp_core is the one drawn block. `tools/layout_cmp_core.py` places
the kit's PCells (pmosHV, nmosHV, rppd), each made by its own KLayout run,
and wires them with gdstk at explicit coordinates:

| part | drawn as |
|---|---|
| input pair xm1, xm2 | one row of 2-finger units, ABBA ABBA, a dummy at each end |
| fold sinks xs1, xs2 | four rows of two 2-finger units, interdigitated as a 4 x 2 common centroid, with end dummies |
| latch pair xx1, xx2 | single fingers ABBA about the centre line, cascodes xmc1 and xmc2 mirrored beside them |
| loads xr1, xr2 | two rppd stripes each, ABBA about the same centre line between two shorted dummies, next to the latch pair |
| xrc | eight rppd stripes in series |
| latch tail, bias mirrors | rows of their own, xxt as two 4-finger halves |
| guard rings | substrate ties around and between the NMOS rows, n-well ties around and between the PMOS rows |

Every port (VIN GND INP INN RANGE IB OUTP OUTN) is labelled on metal in
the top cell. The LVS match merges the parallel units into the
schematic's devices and drops the shorted dummies.

    make layout        # build/layout/jeslar_cmp_core.gds
    make layout-png    # doc/cmp_core_layout.png

![Comparator core layout, PMOS region at the top, resistors at the bottom](doc/cmp_core_layout.png)

`signoff run signoff/jeslar_cmp_core.toml` (verdict PASS) judges the
core alone, with the bias, resistor network and output stage as
schematics around it. The figures below are from the extracted layout,
in the clean-clone run whose report was written 2026-12-24 18:34 UTC:

| check | result |
|---|---|
| DRC (kit's KLayout deck) | no violation |
| LVS | 18 devices and 8 ports match |
| extracted wiring | 614.6 fF |
| area | 14443 um2 |
| offset sigma, 30 samples, tt / slow_cold / fast_hot | 1.036 / 1.006 / 1.044 mV (limit 2) |
| planted fault latch_gate_on_own_drain | caught by LVS |

A sigma from 30 samples is known to about 13 %. The fixed seeds give the
core's devices other draws whenever a device is added or renumbered ahead
of them: the extraction numbers the devices anew with each layout, and the
comparator bench instantiates the resistor network before the core, so the
capacitor that jeslar_rnet gained across its feedback string moved the
figure from 1.250, 1.191 and 1.281 mV to the values above. Without
mismatch at tt (`signoff sim signoff/jeslar_cmp_core.toml comparator
--corner tt --samples 0`) the extracted core gives 16.11 ns rising and
15.99 ns falling delay, where the schematic gives 15.69 and 15.86 ns on
the same bench; over the 90 samples of the run above the delays span
14.9 to 16.9 ns.
`signoff/jeslar.toml` names the core's layout, so every whole-circuit
bench simulates the extracted core.

## Behavioural model

`model/` predicts the switching frequency, the ripple, I_gamma with its
mismatch spread and the output noise from block parameters, with the
equations of the architecture: the band as switched (hysteresis plus each
edge's delay times the slope that follows it), on and off times from the
inductor's slopes with R_L and each switch's R_on, the ripple as the
inductor's ripple current through the linear regulator's output impedance,
and I_gamma from R_m, the replica ratio, the comparator's offset and the
idle subtraction. `python3 -m model.bench` is the model bench, a command
bench that signoff runs at each corner in both bands. It simulates, through
signoff's header and netlist, the driver bench, the linear regulator alone
at 2 mA (`benches/model/linear.sp`: operating point, Z(jw) and .noise), the
comparator bench with its ramps at the model's own slopes, eight mismatch
samples for the spread at tt, and the whole circuit at 15 mA for the
transistors' frequency. It prints `fsw_error_pct`, the predicted figures
and the parameters, and exits non-zero when a simulation fails. The output
noise is an estimate from .noise, since ngspice has no periodic noise
analysis and its devices are silent in transient.

## Datasheet

`doc/datasheet.rst` is the reference manual. Its tables are written by
`make datasheet` (`tools/datasheet_tables.py`) from the last run of
`signoff/jeslar.toml`, and its curves are PNGs that `make datasheet-plots`
makes from runs at tt under `build/plots` (one `plot-*` target a figure,
at most three cores, about 30 minutes in all).

## Crossing corners

`make crossings` runs `signoff run crossings/jeslar_crossings.toml` and
writes its figures into `doc/crossings.rst`. The configuration holds the
cells and benches of `signoff/jeslar.toml` with corners of its own:
transistors crossed against passives, supply and temperature (slow_hot,
fast_hot_low, slow_bcs, fast_wcs), and sf and fs at both temperature ends
for the comparator and the driver bench. Each block's shortest bench runs
once at each corner without mismatch, the step and steady benches run at
slow_hot and fast_hot_low, and the level bench with its mismatch samples at
slow_hot, where the nominal part sits lowest at 15 mA. CI runs only the
configurations in `signoff/`, so it does not run these corners. The table is written whatever
the verdict, misses and failed runs included, and the target fails only
when the run could not start or its report can't be read.

## Layout of the project

| path | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (the enhancement path in `jeslar_boost.sp`), and the top `jeslar` |
| `benches/` | the ngspice decks that signoff runs, and `board.sp` with the pads, bond wires and inductor |
| `jeslar_measure/` | waveform measurements the decks' post scripts call, and the level bench (`python3 -m jeslar_measure.level`) |
| `model/` | the behavioural model and its bench (`python3 -m model.bench`); its block decks are in `benches/model/` |
| `tools/gmid.py` | gm/ID, I_D/W, gm/gds and f_T tables from sg13_hv sweeps (`make gmid`, into `build/gmid`) |
| `tools/plot_steady.py`, `tools/readme_results.py` | the steady plot and the README tables |
| `tools/datasheet_tables.py`, `tools/plot_datasheet.py` | the datasheet's tables (`make datasheet`) and curves (`make datasheet-plots`) |
| `tools/crossings_table.py` | the crossing-corner table, `doc/crossings.rst` |
| `tools/loop_nodesets.py` | the loop bench's node sets, `benches/loop_nodesets.sp` (`make loop-nodesets`) |
| `tools/igamma_nodesets.py` | the igamma bench's node sets, `benches/igamma_nodesets.sp` (`make igamma-nodesets`) |
| `tools/nodesets.py` | what both node-set scripts share: reading an operating point, refusing a transient fallback, writing the quadratics |
| `tools/gate_charge.py` | the gate-charge budget of the load step from the kit's devices, `doc/gate_charge.rst` (`make gate-charge`) |
| `tools/layout_cmp_core.py`, `tools/pcell.py`, `tools/plot_layout.py` | the comparator core's layout, its PCells and its picture |
| `tests/faults/` | patches that plant deliberate faults for signoff's fault check |
| `doc/` | datasheet, design review, design notes, crossing corners, plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `crossings/` | the crossing-corner configuration, which CI does not run |

## Ports

| port | level | function |
|---|---|---|
| VIN | 1.6 to 1.8 V | supply of every block but the power switches |
| PVIN | equal to VIN | source of the high-side switch, on its own pad |
| GND | 0 V | analog ground |
| PGND | 0 V | source of the low-side switch, on its own pad |
| VREF | 1.1 V | reference, loaded by about 10 uA |
| RANGE | 0 or VIN | 3 mA band (0) or 1 mA band (VIN) |
| LX | 0 to PVIN | switch node, to the external 130 uH inductor |
| VOUT | 1.1 V | regulated output |

## Bench CPU time

Summed over every run of the last `signoff run` of each configuration,
from ngspice's own analysis time. Planted faults rerun their rows in copies
of the project and are not in these sums.

<!-- benches:begin -->
| Bench | Runs | Runs timed | CPU time (s) |
|---|---|---|---|
| level | 6 | 6 | 1423.94 |
| regulation | 6 | 6 | 956.60 |
| step | 3 | 3 | 272.66 |
| steady | 10 | 10 | 1166.82 |
| igamma | 60 | 60 | 1532.42 |
| comparator | 90 | 90 | 628.02 |
| loop | 24 | 24 | 54.99 |
| output | 3 | 3 | 33.52 |
| idle | 7 | 7 | 571.31 |
| startup | 6 | 6 | 1094.36 |
| driver | 33 | 33 | 261.05 |
| model | 6 | 6 | 889.59 |
| total | | | 8885.28 |

CPU time is the analysis time that ngspice prints, summed over every run of a bench. A run that stopped before printing it is left out of the sum.
<!-- benches:end -->

The comparator core's configuration, with its 30 mismatch samples at each
corner:

<!-- core-benches:begin -->
| Bench | Runs | Runs timed | CPU time (s) |
|---|---|---|---|
| comparator | 90 | 90 | 601.09 |
| total | | | 601.09 |

CPU time is the analysis time that ngspice prints, summed over every run of a bench. A run that stopped before printing it is left out of the sum.
<!-- core-benches:end -->

Together the two configurations took 9486 s (158 CPU-minutes) of ngspice
analysis time, and the whole `.ci/run` took 22 min 38 s of wall time on 8
cores in a clean clone (reports written 2026-12-24 18:32 and 18:34 UTC).
The level bench's 30 operating points in each run take seconds; its time
is that of the two whole-circuit runs at 15 mA.
The analysis time that ngspice prints grows when eight runs share the
machine, so the same benches can sum to 10 or 20 % more in another run.
