# Review table

Each finding of the design review of the first plan, and each repair that the first landing needed, is named here with the test or run that covers it, or with the row of `signoff/pending` that stands for it until its part is built. Tests are named by their Catch2 test case or Python test, with the file under `tests/` in parentheses. Studies are named by the command that runs them.

## Findings of the first review

| No. | Finding | Covered by | State |
|---|---|---|---|
| R1 | Slew axis from the driver waveform | "corner: dfrtp_1 delay axes at tt are its own delay tables" and "corner: dfrtp_1 delay axes at ss differ from tt" (`unit/test_corner.cpp`); `gipicap characterise` takes every arc's axes from the cell's own delay tables | built, tested |
| R2 | Parallel fingers summed into one device | `gipicap devices` simulates each output group as one finger at its drawn W and L with m equal to its finger count; "device: sdfxtp_4 Q is four pull-up and four pull-down fingers" and "device: dfxbp_2 Q and Q_N each have their own stage" (`unit/test_device_netlist.cpp`), "device fit: level-1 devices of known KP, VTO and LAMBDA come back through the decks" and the limits of the fit (`unit/test_device_fit.cpp`); the decks of the tables include the kit's netlist unchanged, so the four-finger stages of sdfxtp_4 and dlclkp_4 are characterised as drawn | built, tested |
| R3 | D2M sink delay behind a slow ramp | Each sink's waveform comes from the whole tree's state equations by symmetric eigen-decomposition, behind R_d and the fitted ramp: "response: …" (`unit/test_response.cpp`), among them the middle-sink tree against ngspice and a fast and a slow ramp on a branching tree; verify bounds every sink's delay and slew | built, tested |
| R4 | Cells mapped by abc on timed paths | `spec:design:paths` | pending |
| R5 | Worst-corner hold took the smallest value | `spec:view:datasheet` | pending |
| R6 | One failed point threw away its deck | "a point that fails once and passes alone at twice the stop time is kept", "a point that fails twice leaves its arc out and lists it by slew and load", "a failed point is never cached, while the good points of its deck are" (`unit/test_engine.cpp`), and the point rules of `unit/test_results.cpp` | built, tested |
| R7 | Lumped-load search could not converge on light trees | A bracketed, safeguarded secant search clamped at zero, at most 8 steps, to the larger of 0.1 % and 0.05 fF: "verify: the search …" cases (`unit/test_verify_direct.cpp`), with the count just past, both orders of a bracket and the clamp | built, tested |
| R8 | Planted faults could end in an error or fail on Ceff only | `spec:fault:swapped_pi`, `spec:fault:far_end_ceff`, `spec:fault:lambda_sign`, and `spec:review:fault_control` | pending |
| R9 | CI overran with one acceptance set per fault | "a copy of the project in another folder finds the cache" (`unit/test_engine.cpp`); decks name files through `$PDK_ROOT` and `$GIPICAP_ROOT` only; CI timed under `taskset -c 0,1` in the performance report. The per-fault verify net is part of `spec:fault:*` | built in part |
| R10 | A full library build took most of an issue | Table points run in decks of up to 48 with one model load each (performance report); the batched constraint searches stand with `spec:constraint:*` | built in part |
| R11 | Interpolation alone could use the whole bound | The refinement tests of `unit/test_refine.cpp` and "refinement at its count leaves a curved arc out with its worst miss" (`unit/test_engine.cpp`); the refined grids of `liberty/`, and signoff's between-point items in `signoff run signoff/gipicap.toml` | built, tested |
| R12 | The kit median missed and the plan had no next step | The kit reference report (`make kit-reference`): plain, C-only and RC medians of the six cells at both corners, each beside signoff's arcs verdict of the same run, with each cell's median and the histograms per arc class; the cause of the ss miss from `tests/cases/ss_cause/run`; the extracted variant stands as `spec:variant:extracted` | built in part |
| R13 | Later steps had nothing to read when a corner is left out | `make library` writes only the corners and cells that are not on the pending list as `gipicap:liberty:CORNER/present` or `gipicap:liberty:CELL/CORNER/present`, and `make left-out` writes the rest under `left-out/`; the later steps stand with their own rows | built in part |
| R14 | Thevenin driver fitted to 20/80 missed on resistive nets | The ramp is fitted at the table's 20 % and 50 % crossings and the delay read from the pi model's driving point: "ceff: …" (`unit/test_ceff.cpp`), with a second simulation of the fitted driver into the pi model; `make verify` on every written cell | built, tested |
| R15 | Trees from an arbitrary resistance range | `gipicap nets` routes each tree in li1 and met1 to met4 with the per-micron RC and via resistances of the flow's sky130hd platform, with loads from the pins to each driver's max_capacitance: "generate: …" (`unit/test_generate.cpp`) and "sets: ten trees a cell from the pins to max_capacitance, the short net and ten stress trees a cell" (`unit/test_sets.cpp`); `make verify` runs the acceptance, long, routed and short sets and `make verify-report` scores the stress set as well | built, tested |

## Repairs of the first review

| No. | Repair | Covered by | State |
|---|---|---|---|
| 1 | Every figure names a committed run | The studies `tests/cases/constraint_pushout/run`, `sink_two_pole/run`, `receiver_pins/run`, `driver_slew/run`, `step_settings/run`, `ss_cause/run` and `deck_cost/run`, each with its printed figures beside it, cited where the design notes, the second review's cases, the reports and the README use a figure. Figures that did not come out again are replaced by the study's own and say so | done |
| 2 | Provenance that tells runs apart | The first comment of every written Liberty and crossings file names the git commit (and uncommitted changes), the worker count and a SHA-256 over every input of the run; "git state: commit, uncommitted changes and excluded output folders", "git state: a folder outside git has no commit", "inputs digest: any changed input, name or order gives another digest" (`unit/test_provenance.cpp`) | built, tested |
| 3 | Reports run what they report | `scripts/kit-reference` runs `signoff run --only reference,arcs` on the written library, the left-out corner and each kit-grid netlist, and the report prints the arcs verdict beside each median; `test_arcs` (`scripts/test_kit_reference.py`) | built, tested |
| 4 | Refinement at its count | The middles of the grid after the last split are simulated and judged; an arc that still misses is left out and listed with its worst miss. "refinement at its count leaves a curved arc out with its worst miss" (`unit/test_engine.cpp`) covers one split, the cap of an axis and enough splits. The README gives the count (four splits) and the cap (25 points an axis) | built, tested |
| 5 | Engine tests as wide as their names | `make rebuilt` rebuilds the CI sample at two workers and `gipicap compare` compares it byte for byte below the first comment with the committed files built at eight, failing CI on any difference ("compare: …" in `unit/test_provenance.cpp`); "a changed included file or ngspice version gives another key and a cache miss" and "a failed point is never cached, while the good points of its deck are" (`unit/test_engine.cpp`), which run a stand-in simulator (`tests/cases/fake_ngspice/ngspice`) | built, tested |
| 6 | One folder of documents | Documents live in `doc/`; `__pycache__` is ignored | done |
| 7 | The ss row names its run | The reason of `gipicap:liberty:ss_100C_1v60/present` names `make kit-reference` with its commit and the study of the cause | done |
| 8 | Crossings for the Ceff stage | The decks print the output's crossings at the slew thresholds, and `make library` writes `liberty/CORNER/CELL.crossings` beside each Liberty file; the sample's crossings are compared like its Liberty. "crossings: …" (`unit/test_crossings.cpp`), with the committed dfrtp_1 table against a waveform simulated apart, and "slowest_state: the crossings of an edge come from the state of its largest delay" (`unit/test_refine.cpp`) | built, tested |
| 9 | The cause of the ss miss, measured | `tests/cases/ss_cause/run`: inv_1 and buf_2 on the kit grid at three corners with the combined models and at two with the discrete ones, each median from signoff; its table stands in the kit reference report | done |

## Findings of the review of the second turn's orders

| No. | Finding | Covered by | State |
|---|---|---|---|
| T1 | The Ceff stage's crossings and r_DS lived only in `build/` | Crossing tables and `.devices` files with each output's r_DS are written by `make library` (and `make left-out`) and committed beside each Liberty file; CI refits dfrtp_1 at tt and compares its `.devices` file byte for byte below the first comment (`make rebuilt`); "device_fit_report" (`scripts/test_device_fit_report.py`) | built, tested |
| T2 | The five-cell build would run before the deck change that adds crossings | The crossings were added to the decks, and refinement repaired at its count, before any other cell was characterised; every cell's crossing tables are written beside its Liberty file | done |
| T3 | The orders together brought CI near its budget | CI rebuilds one sample at two workers and compares it byte for byte with the committed files built at eight (repair 5); the CI time is in the performance report | built |
| T4 | A delay error grows several times as a Ceff error | The Ceff bound stays as specified, and the verify report names beside the worst Ceff error the table delay it amounts to; "bounds: Ceff just inside and just past 5 % and 0.5 fF" (`unit/test_bounds.cpp`) | built, tested |
| T5 | Step 2 of the Ceff iteration estimated the 20 % crossing from the slew | "ceff: the stored first crossing drives the fit, not a straight line from the slew" (`unit/test_ceff.cpp`), where a fit from the straight-line estimate misses the slew by more than 5 % | built, tested |

## Findings of the review of the nets order

| No. | Finding | Covered by | State |
|---|---|---|---|
| V1 | The long-net set could not shield the weak cells | `reports/nets.md` sets each cell's long runs beside a met2 run at its `max_capacitance`, and names the cells that routing cannot shield further | built |
| V2 | Strong cells on the longest runs leave the slew limit | Runs are sized to `default_max_transition` as well as `max_capacitance`. The second half of the fix, a miss keyed by cell, set and figure with the Liberty still written, is withdrawn by W1: a cell that misses on a set that gates leaves the written library | built, tested; fix changed by W1 |
| V3 | Regrowing the committed sets would drop failing cases | Draw versions in the seeds file; CI compares every committed SPEF and netlist | built, tested |
| V4 | A 0 F node cannot simply stand in the tree | Kron reduction before the eigen-decomposition (see the nets section) | built, tested |
| V5 | CI would run past 60 minutes | The stress set runs in `make verify-report` only; the CI steps are timed in the performance report | built |

## Cases of the second review

| No. | Case | Covered by | State |
|---|---|---|---|
| S1 | Constraint searches accepted the first sight of capture | `tests/cases/constraint_pushout/run`; the constraint rule of the design notes; `spec:review:constraint_pushout` | rule written, pending |
| S2 | The two-pole sink model is unstable on mid-line sinks | `tests/cases/sink_two_pole/run`; the sinks come from the eigen-decomposition of the whole tree: "response: the middle-sink tree …" (`unit/test_response.cpp`) crosses 50 % at 55.6 ps after a step, within 0.5 ps of ngspice | built, tested |
| S3 | No stage owned the receivers' pin capacitance | SPEF holds wire capacitance only, and the pi reduction adds each receiver's measured rise or fall capacitance at its sink, per edge: "pi: receiver pins of unequal capacitance land on their own sinks, in both sink orders" (`unit/test_pi.cpp`) and "pi: OpenSTA's report_dcalc drives the same pi model for each edge" (`unit/test_pi_opensta.cpp`); `tests/cases/receiver_pins/run`; `gipicap verify --transistor-nets` runs the short net of the clock gate driving eight dfrtp_1 clock pins with the receivers' own transistor netlists, "verify: transistor receivers replace the pin capacitors, their other inputs tied to the rails" (`unit/test_verify_direct.cpp`). There the Ceff misses by 18.1 %, because the pins take part of their charge after their 50 % crossing (`tests/cases/receiver_charge/run`), so the clock gate is left out of the written library at tt_025C_1v80 | built, tested; one cell left out |
| S4 | Driver-pin and sink slews were never bounded | `tests/cases/driver_slew/run`; verify bounds the driver-pin and every sink slew at 5 % or 2 ps on every acceptance tree, with the slew rule of the design notes; the driver-pin slew is read from the tables one part of the edge at a time, "ceff: each part of the edge is read from the tables at the load that takes its charge" (`unit/test_ceff.cpp`) | built, tested |
| S5 | A planted fault could count as caught where the correct program also misses | signoff's faults check runs each fault's command on a clean copy too; `spec:review:fault_control` | rule written, pending |

## The five other cells

| Part | Covered by | State |
|---|---|---|
| Scan, enable and two-output flops, the latch and the clock gate at both corners | `cells/*.toml` with the decks `flop_capture`, `latch_open_low` and `combinational`; "cell: …" (`unit/test_cell.cpp`) and "deck: …" (`unit/test_deck.cpp`), among them the inverted output timed on the other capture and each scan side state driving its own data pin; the written tt library and the left-out ss files, with signoff's arcs check of both in the kit reference report | built, tested |
| Liberty groups: `ff` with its next_state, `latch` with enable and data_in, the clock gate's `clock_gating_integrated_cell`, `statetable`, internal pin, `state_function` and pin roles | "liberty writer: …" (`unit/test_liberty_writer.cpp`); signoff's liberty and logic checks in `signoff run signoff/gipicap.toml` | built, tested |
| Every side state simulated and the slowest written | "slowest_state: each table keeps its largest value in either order" and "slowest_state: the crossings of an edge come from the state of its largest delay" (`unit/test_refine.cpp`); sdfxtp_4 runs four states (SCE at each level, the unselected data pin at each level) | built, tested |
| Input pin capacitance, charge over swing, rise and fall, every input of every cell | "pin capacitance: …" (`unit/test_pin_capacitance.cpp`), with a stand-in of known capacitors through the same deck and engine; "pin capacitance: the committed dfrtp_1 RESET_B figure agrees with a run apart" (`unit/test_pin_capacitance_simulated.cpp`); signoff's arcs check compares each figure within a factor of 1.35 | built, tested; one listed miss, `spec:pin:capacitance_history` |
| `max_capacitance` from our own transition tables at `default_max_transition` | "max_capacitance: …" (`unit/test_max_capacitance.cpp`), with loads just past and just inside the limit and the smallest over rows and tables in both orders; "max_capacitance: the committed dfrtp_1 figure gives the transition limit in a run apart" (`unit/test_max_capacitance_simulated.cpp`) | built, tested |
| Two runs sharing one run folder read each other's logs | Found while building this library: 279 ss points of the dfrtp_1 clear arc failed when a second run used the same `build/runs`, and no bad value was kept. The pool now holds a lock on its run folder, "pool: a second run in the same run folder stops before it starts" (`unit/test_pool.cpp`) | fixed, tested |
| The CI sample grows by a clock-gate arc at ss | `make rebuilt` rebuilds dlclkp_4 at tt_025C_1v80 and at ss_100C_1v60 and compares them with the committed files, and signoff's rebuilt check compares both Liberty files. dfrtp_1 at tt_025C_1v80 was in the sample until verify came to run every arc and side state; with it CI ran past its 60 minutes on two cores, so the sample shrank, as the budget rule says, and the CI times are in the performance report | built |
| Medians per corner and histograms per arc class over the whole library | `make kit-reference`, written to the kit reference report, with each cell's median worked out from signoff's CSV; `test_cell_medians_worked_out` (`scripts/test_kit_reference.py`) | built, tested |

## The device fit

| Part | Covered by | State |
|---|---|---|
| Output groups by model, W and L, one finger with m | "device: …" (`unit/test_device_netlist.cpp`), with every cell of the kit's netlist and made-up netlists with two widths, a source-side output and garbled lines | built, tested |
| Lambda from two drain points, k and Vt from the diode sweep, r_DS | "device fit: …" (`unit/test_device_fit.cpp`): an exact square law, a level-1 n- and p-channel device of known KP, VTO and LAMBDA through the decks within 1 %, swapped drain voltages refused, a window one point short and one just long enough, a dropped or garbled line with no r_DS | built, tested |
| Level-1 playback within 1 % | "device fit: playback within 1 % in both directions" and "device fit: sky130 output devices at tt play back within 1 %"; `gipicap devices` refuses a group whose card misses. The card is the fit's own law, so the playback proves the card and its units, not how well a square law fits the kit's device; the RMS error in the device fit report says that | built, tested |
| Every output group of the six cells at both corners | `make library`, `make left-out` and `make device-report`, which writes the device fit report | built |
| The common-source stage of one fitted nfet | `gipicap common-source` in `make device-report`, its figures in the device fit report: "common source: a level-1 card of known KP, VTO and LAMBDA matches the hand calculation" and the cases of `unit/test_common_source.cpp` for the bias, a gate at or below Vt, garbled ngspice output and a garbled `.devices` file; `CommonSourceTest` (`tests/scripts/test_device_fit_report.py`) | built, tested |

## Nets, SPEF and the pi model

| Part | Covered by | State |
|---|---|---|
| Acceptance, long, short and stress sets from committed seeds, as SPEF with their netlists | `make nets` writes `tests/cases/nets/CORNER/`; "sets: the seeds give byte-identical SPEF on two runs, equal to the committed files" (`unit/test_sets.cpp`) for the sets that need no timing; CI grows every set afresh and compares every committed SPEF and netlist byte for byte (`make rebuilt`) | built, tested |
| Draw versions of the seeds | "sets: under draw 1 a seed moves the geometry only, under draw 2 the whole tree", "sets: a long part under draw 3 reads with no trees", "sets: a draw other than 1, 2 or 3, or draw 3 outside the long set, does not grow" and "sets: garbled seeds fail", one case file each under `tests/cases/nets_seeds/` (`unit/test_sets.cpp`) | built, tested |
| Long runs in met1 and met2 | "generate: a run's wire and resistance to each pin, worked out in the test", "generate: a long run's pi model and sink delays hardly move from 10 um sections to 50 um" and "generate: a garbled run fails" (`unit/test_generate.cpp`); "sets: the longest run stops at one micron under each limit", "sets: long runs stop at the slew limit or at max_capacitance, whichever comes first" and "sets: the committed long set regrows byte for byte on the Ceff stage's slew limit" (`unit/test_sets.cpp`); the slew that sizes them, "slew limit: …" (`unit/test_slew_limit.cpp`), which verify sets against ngspice | built, tested |
| A met1 and a met2 run on every output | draw 3 of the long set: "sets: under draw 3 exactly the outputs without a met1 and a met2 run get one of each", "sets: a draw-3 part grows nothing for a cell whose outputs all have both runs" and "sets: draw 3 draws sinks, receivers, taps and stubs from its seed and sizes runs as draw 2" (`unit/test_sets.cpp`); dfxbp_2 Q gets l_dfxbp_2_2 and l_dfxbp_2_3 | built, tested |
| The bound of every long run in the nets report's prose | composed from each run's bound, as the table is: "nets command: the report names every long run by the bound that stops it" (`unit/test_nets_command.cpp`) | built, tested |
| Shielding factor of every tree | R_pi C2 / (R_d C_total) per edge in `reports/nets.md`: "pi: the shielding factor of one resistor into one capacitor is R over R_d" (`unit/test_pi.cpp`); the largest of a set, "nets command: the greatest figure of a set, in both orders, the first on a tie" (`unit/test_nets_command.cpp`) | built, tested |
| SPEF writer and reader, tree checks | "spef: …" and "tree: …" (`unit/test_spef.cpp`), with units, a name map and each garbled file and tree error | built, tested |
| SPEF as routers write it | OpenROAD's `*NAME_MAP`, `*PORTS`, `*CONN` with `*I`, `*P` and attributes, coupling capacitors grounded at their own net's node, and nodes without capacitance: "spef: …" (`unit/test_spef.cpp`) on the cases of `tests/cases/spef/` with a garbled file of each kind; ports in verify, "verify: …" (`unit/test_verify_direct.cpp`) and "verify command: …" (`unit/test_verify_command.cpp`); `tests/cases/spef/routed.spef` runs in `make verify`; OpenROAD's own SPEF of the flow's routed gcd reads whole, "spef: the flow's routed gcd, as OpenROAD writes it, reads whole and every cell's net solves" (`unit/test_spef.cpp`, fixture and its script under `tests/fixtures/openroad/`) | built, tested |
| Nodes without capacitance in the sink response | Kron reduction before the eigen-decomposition: "response: …" (`unit/test_response.cpp`), among them a 0 F driver pin against the series resistor worked out in the test, an interior node against one resistor of the sum, and a branching 0 F node against ngspice (`tests/cases/response/branch_zero_cap.sp`) | built, tested |
| Pi model per edge with the receivers' pins | "pi: …" (`unit/test_pi.cpp`): the 100-section line against C/6, 5C/6 and 12R/25, a two-branch tree worked out in the test, unequal receivers in both orders; OpenSTA's `report_dcalc` on the same SPEF | built, tested |
| Pi model against the whole tree in ngspice | `make nets` writes the nets report; "pi: …" ngspice tests on the ladder, where a swapped C1 and C2 moves the delay by 33 % | built, tested |
| OpenSTA reads every SPEF | `scripts/sta-nets`, run by `make check` | built |

## Effective capacitance and verify

| Part | Covered by | State |
|---|---|---|
| Thevenin driver at the table's 20 % and 50 % crossings, behind the r_DS seed | "ceff: the fit returns the ramp that made the crossings", with a step just too fast failing (`unit/test_ceff.cpp`) | built, tested |
| Ceff iteration, damped, 0.1 %, at most 30 steps; the reported Ceff by inverting the table | "ceff: a purely capacitive net gives its load and the table's delay", "ceff: an iteration that cannot settle in its count fails with its last two values", "ceff: a net beyond the table's loads fails by name", "ceff: load of equal delay inverts the table's own interpolation" | built, tested |
| Driver-pin delay by a second simulation | "ceff: the driver-pin delay against ngspice playing the fitted driver into the pi model" | built, tested |
| Direct runs of the cell on whole trees and the lumped load of equal delay | "verify: …" (`unit/test_verify_direct.cpp`), with a real dfrtp_1 run on two acceptance trees | built, tested |
| The bounds of the worst tree | "bounds: …" (`unit/test_bounds.cpp`) | built, tested |
| Every cell of every written corner, gating CI | `make verify` in `make check` runs every cell of the corner on the acceptance trees, the long runs and the routed net, and the clock gate on the short net, on every arc of its tables and every edge. Every figure of a written cell gates; a cell that misses on a set that gates is left out of the written library and stands on `signoff/pending` as `gipicap:liberty:CELL/CORNER/present` with the figures that the run must give again (W1 below). The verify report from `make verify-report` | built, tested; four cells left out at tt_025C_1v80 |
| Driver-pin slew one part of the edge at a time | The first-to-half and half-to-last parts are read from the crossing tables at the load that takes each part's charge in the pi model: "ceff: each part of the edge is read from the tables at the load that takes its charge" and "ceff: a part of the edge past the grid's last load is read along the end interval" (`unit/test_ceff.cpp`), worked out from the table values off the grid in both axes | built, tested |
| OpenSTA's own delay calculation beside ours | `sta/dcalc.tcl` reads `dmp_ceff_elmore`'s figures from the timing graph and `report_dcalc` on the same SPEF, netlist and Liberty, and the verify report sets them against the same ngspice runs: "opensta: …" (`unit/test_opensta.cpp`), among them dfrtp_1 on a fanout net against the cell_rise and cell_fall tables at OpenSTA's own Ceff, and every garbled or missing figure | built, tested |
| The short net with the receivers' own transistor netlists | `gipicap verify --transistor-nets`, with the held levels of `tests/cases/verify/receivers.toml`: "verify: transistor receivers replace the pin capacitors, their other inputs tied to the rails", "verify: receivers need their cell and exactly their other inputs held", "verify: held levels read from TOML, and a level other than 0 or 1 fails" (`unit/test_verify_direct.cpp`) and "verify command: transistor receivers without held levels fail before any run" (`unit/test_verify_command.cpp`); `make verify` and `make verify-report` run it; the clock gate's Ceff misses there, and the clock gate stands on the pending list as left out | built, tested; one cell left out |
| The stress set as a score | `gipicap verify --score-nets` in `make verify-report` on ten stress trees a cell: each cell's count of trees within every bound, each missing tree in the report, and one row a cell on `signoff/pending` as `spec:verify:CELL/stress`, gating nothing in CI; "claims: a score set fails nothing, and with the committed sets its misses must be listed" and "claims: a whole-set row must still miss somewhere, and only a score set takes one" and "claims: the worst figure is the one of largest share of its bound, in both orders" (`unit/test_verify_claims.cpp`) | built, tested |
| The long set in CI | `make verify` runs the long runs, one in met1 and one in met2 on each output of every cell, at the same bounds as the acceptance set; a written cell that misses there fails CI, and sdfxtp_4, dlxtn_2, dlclkp_4 and dfxbp_2, which miss, stand on `signoff/pending` as left out with their figures | built; four cells left out |

## Repairs of the third review

| No. | Repair | Covered by | State |
|---|---|---|---|
| 1 | One list of misses | `tests/cases/verify/left-out` is gone. Every verify miss stands on `signoff/pending` as `spec:verify:CELL/SET/FIGURE` with its measured error, and `gipicap verify --pending` leaves each listed figure out of what it claims for that cell and set; a gating set that runs no tree fails; with `--check-listed` (the committed sets) a listed figure that passes, a stress miss without its row and a row never judged fail: "claims: …" (`unit/test_verify_claims.cpp`), "verify command: a set that gates but runs no tree fails before any run" and "verify command: a garbled spec:verify row of the pending list fails before any run" (`unit/test_verify_command.cpp`); CI runs the clock gate on the acceptance trees and on the short net | built, tested; changed by W1, which takes every row of a set that gates off the list |
| 2 | Every arc and the kept side state | Verify runs every written arc to the driving pin (the dfrtp_1 clear arc, the latch's D→Q beside GATE_N→Q) on each of its output edges, every side state of the arc, and judges each tree and edge in the state of largest driver-pin delay: "verify run: an output with two written arcs gets both, each with its own edges", "verify run: an arc left out of the written library is not run, and a garbled pairing fails" (`unit/test_verify_run.cpp`), "verify: the slowest side state is the one of largest driver-pin delay, in either order", "verify: the clear deck times the falling output after RESET_B falls, in each side state", "verify: the latch's D->Q deck follows D with the gate held open" (`unit/test_verify_direct.cpp`) and "verify command: both written arcs of the latch's output run through verify on a tree" (`unit/test_verify_command.cpp`), which runs ngspice; the side states kept on each arc are in the verify report | built, tested |
| 3 | Crossings files checked | The reader takes the load unit and every threshold, and the Ceff stage fails on a file whose units or thresholds are not its corner's: "crossings: …" (`unit/test_crossings.cpp`), among them a file edited to `capacitive_load_unit (1, "ff")` and one edited to `slew_lower_threshold_pct_rise : 10` | built, tested |
| 4 | Ceff tests as wide as their names | "ceff: …" (`unit/test_ceff.cpp`): the charge-matched, early and late Ceff of a two-node line worked out in closed form in the test, a falling edge with 20/70 slew and 40 % output thresholds that expects its fractions, and the bounds just inside and just past with ours above and below ngspice (`unit/test_bounds.cpp`) | tested |
| 5 | The g_m figure of the README | The fit's g_m at the common-source bias, 124.17 µS, is 29.0 % below the device's 174.84 µS, from the device fit report that `make device-report` writes | done |
| 6 | Progress of a long run | `gipicap characterise` prints one line a finished deck to standard error, with the count of its batch, the cell, arc, corner and elapsed time: "progress: …" (`unit/test_engine.cpp`) | built, tested |
| 7 | Layout | `src/main.cpp` parses options and calls the stage of each command (`src/timing/characterise_command.cpp`, `src/device/devices_command.cpp`, `src/device/common_source_command.cpp`, `src/net/nets_command.cpp`, `src/verify/run.cpp`); the secant search stands in `src/verify/search.cpp`; one number formatter (`src/util/text.cpp`) and one `netlist_of` (`src/cell/cell.cpp`) | done |
| 8 | The third review's cases | U1 to U5 in the cases of the reviews (`doc/design_review.rst`), each with the test or run that will cover it and its pending row; none is built yet | written, pending |

## Findings of the fourth review

| No. | Finding | Covered by | State |
|---|---|---|---|
| W1 | Accuracy misses stood on the pending list while CI stayed green | Every figure of a written cell on the acceptance, long, routed and short sets gates, a `spec:verify:` row that names such a set is an error, and a left-out cell is run and reported and its row must give what the run measures: "claims: a figure of a written cell on a set that gates fails just past its bound", "claims: no row excuses a set that gates, and a spec:verify row naming one fails", "claims: left-out rows of a corner and the figures they name", "claims: the segment of each set a left-out cell misses takes its worst figure, in both orders" and "claims: a left-out cell gates nothing, and its row must give what the run measures" (`unit/test_verify_claims.cpp`); "verify command: a left-out row of a written cell fails before any run" and "verify command: a run of left-out cells alone fails before any run" (`unit/test_verify_command.cpp`); "cell files: a cell is found in the written or the left-out folder, never both or neither" (`unit/test_cell_files.cpp`); `make verify` with the rows of sdfxtp_4, dlxtn_2, dlclkp_4 and dfxbp_2 | built, tested; four cells left out |
| W2 | The corner check could not tell ss from tt | Each crossings and devices file names its corner, voltage and temperature: "crossings: a file without its corner, voltage or temperature fails at read", "crossings: a file of another corner name, voltage or temperature fails the check" and "crossings: the committed ss file of dfrtp_1 is refused at tt" (`unit/test_crossings.cpp`); "devices file: the committed ss file of dfrtp_1 is refused at tt", "devices file: a file without its corner, vdd or temperature is refused" and "devices file: a file of another vdd or temperature is refused, just past ten digits too" (`unit/test_seed_file.cpp`) | built, tested |
| W3 | dfxbp_2's Q had no long run | Draw 3 of the long set, in the rows on the nets above; `make rebuilt` compares every committed net file byte for byte | built, tested |
| W4 | Verdicts near a bound depended on which trees shared a deck | The verify decks' comments give the measured shift; a figure within 0.5 % of ngspice's value from its bound is judged on runs of its tree alone: "bounds: a figure within 0.5 % of ngspice's value from its bound is near it, on either side" (`unit/test_bounds.cpp`); the verify report lists the trees so judged | built, tested |
| W5 | The report's verdicts hid misses and sinks | The verdict is MISS wherever a figure misses, and the verify report's "Every tree" section gives each tree, arc and edge with each sink's delay and slew (`make verify-report`); the nets report's prose names every run by its bound, "nets command: the report names every long run by the bound that stops it" (`unit/test_nets_command.cpp`) | built, tested |
