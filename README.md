# Gipicap

Gipicap characterises sky130_fd_sc_hd sequential cells with ngspice and writes the standard timing views. Every number in a written table comes from the project's own ngspice runs of the kit's transistor netlists, with the kit's device models. The kit's Liberty files are read only for their header (units, thresholds, voltage, temperature), for each cell's index grid, and by `signoff` as the reference that our tables are compared with.

Gipicap is one C++17 program with subcommands. `gipicap characterise` renders SPICE decks from the templates in `decks/`, runs them through a job pool with a cache, refines each table's grid until linear interpolation holds, and writes one Liberty library per cell and corner under `liberty/CORNER/CELL.lib`, with the output's threshold crossings for the Ceff stage beside it in `liberty/CORNER/CELL.crossings`. While it runs, it prints one line on standard error for each deck that ngspice finishes, with the count within the current round, the deck's cell, arc, corner, side state and point block, and the wall time since the start. `gipicap compare` tells whether two such files agree byte for byte below their first comment.

## Set-up

On a fresh machine these two commands do all the set-up. Both install the Debian packages they use.

```
make library    # builds gipicap and characterises the written library into liberty/
make check      # unit tests, the rebuilt CI sample, OpenSTA on the nets, verify, signoff run, and the pending list
```

`.ci/run` calls `make check`. `JOBS=N` sets the number of ngspice runs at once (default: every hardware thread). The committed Liberty, crossings and device files were built at eight. `make check` rebuilds its fixed sample, the enable flop edfxtp_1 at tt_025C_1v80, at two workers, refits the output devices of dfrtp_1 at tt_025C_1v80, grows the nets afresh, and fails unless the sample's Liberty and crossings files and the device file equal the committed ones byte for byte below their first comment and every committed SPEF and netlist of the nets equals its regrown copy. It then runs `make verify`, which takes every cell of every written corner through `gipicap verify` on the ten acceptance trees of each cell and its long runs, one in met1 and one in met2 on each output, on the routed net of `tests/cases/spef/routed.spef`, and on the short net, where the clock gate drives eight dfrtp_1 clock pins that ngspice runs as their own transistors. Each tree is run for every arc of the cell's tables to its driving pin, on each output edge of the arc, in every side state of the arc, and judged in the state whose delay the table keeps. Every driver-pin and sink delay and slew and every Ceff of a written cell gates, and a miss fails CI. A cell left out of the written library is run and reported in the same way and gates nothing, but its row on `signoff/pending` must give the figures that the run measures, and the run fails when such a cell passes every figure, because it must then return to the library. The stress set is not run in CI. Two runs never share a build folder, because the job pool locks its run folders.

The project needs these tools on the machine, where `make` does not install them:

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| `signoff` | the project's sign-off: `signoff run signoff/gipicap.toml` judges the written library against fresh ngspice runs and the kit's tables |
| `$PDK_ROOT` with sky130A | device models (`libs.tech/combined/sky130.lib.spice`), cell netlists, Liberty headers and LEF |
| OpenSTA (`sta`) | reads every SPEF of the nets; its `report_dcalc` is compared with our pi models, and its `dmp_ceff_elmore` delays and slews with ngspice in verify |
| `$FLOW_HOME` with the sky130hd platform | the per-micron wire RC and via resistances of the nets (`platforms/sky130hd/setRC.tcl`) |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, the one list of unmet figures and unbuilt parts, which CI prints at the end. No release is cut while that list holds a row.

## Cells and corners

| Cell | Kind | Arcs | Side states simulated |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | flop, active-low asynchronous clear | CLK→Q rising_edge, RESET_B→Q clear | clear: the four levels of CLK and D |
| sky130_fd_sc_hd__sdfxtp_4 | scan flop | CLK→Q rising_edge | SCE at each level, with the unselected data pin at each level |
| sky130_fd_sc_hd__edfxtp_1 | enable flop | CLK→Q rising_edge | DE=1 |
| sky130_fd_sc_hd__dlxtn_2 | latch, active-low gate | GATE_N→Q falling_edge, D→Q combinational | D→Q with GATE_N=0 |
| sky130_fd_sc_hd__dlclkp_4 | integrated clock gate, latch_posedge | CLK→GCLK combinational, positive_unate | GATE high; GATE low while CLK is high stands on the pending list |
| sky130_fd_sc_hd__dfxbp_2 | flop, two outputs | CLK→Q and CLK→Q_N rising_edge | none |

The clock gate has no timing path from GATE to GCLK. Its latch holds GATE while CLK is high, and GCLK is low while CLK is low, so the GCLK edge that a user means by "gate to gated clock" is the one that follows CLK once GATE has been captured. It is written as the CLK→GCLK arc, and GATE is constrained against the rising edge of CLK (the constraints are not built yet). Where a cell allows several side states, every state is simulated and each table keeps the slowest, except the clock gate's GATE low while CLK is high, whose fall tables do not refine within the count and which stands on the pending list. The four-finger output stages of sdfxtp_4 and dlclkp_4 are simulated as drawn, since the decks include the kit's netlist unchanged.

| Corner | Model section | VDD | Temperature | Kit Liberty |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C | sky130_fd_sc_hd__tt_025C_1v80.lib |
| ss_100C_1v60 | ss | 1.60 V | 100 C | sky130_fd_sc_hd__ss_100C_1v60.lib |

A corner whose median error against the kit misses the specification's bound is left out of the written library and stands on the pending list as `gipicap:liberty:CORNER/present` with its measured median. A cell that misses signoff's arcs check at a corner, or a figure of verify on a set that gates, stands there as `gipicap:liberty:CELL/CORNER/present`, with the worst figure of each set that it misses. `make library` reads those rows and writes only the rest. `make left-out` characterises what is left out into `left-out/CORNER/`, which is committed so that its errors can be measured again. signoff reads only the written library. `gipicap nets`, `scripts/sta-nets` and `gipicap verify` also read a left-out cell's files at a written corner, because the cell still drives and receives nets of the committed sets.

## Results

`make kit-reference` runs signoff's reference and arcs checks on the written library and on every other set of tables below, and writes the medians, the arcs verdicts, each cell's median and the histograms per arc class to `reports/kit-reference.md`. At tt_025C_1v80 dfrtp_1 and edfxtp_1 are written. Their 26 arc, slew and capacitance items, at grid points and between them, pass in fresh ngspice runs, and the median error against the kit's tables is 22.2 % (bound 25 %; 21.7 % and 23.2 % for the two cells). The four cells left out of that corner by verify (below) have a median of 19.4 %, and their 58 items pass as well. The ss_100C_1v60 corner is left out, because its plain median is 32.0 %, although its own 84 items pass. The left-out files are characterised by `make left-out` and committed under `left-out/`, so that the figures can be made again.

The same run measures the six cells on the kit's own 7 × 7 grid with three netlists.

| Netlist | tt median | ss median | Bound |
|---|---|---|---|
| plain kit SPICE | 20.3 % | 32.3 % | 25 % |
| Magic extraction, capacitance only | 4.8 % | 14.9 % | 10 % |
| Magic extraction, resistance and capacitance | 13.5 % | 8.7 % | 10 % |

At tt_025C_1v80 only dfrtp_1 and edfxtp_1 are written. On the ten acceptance trees of each, their long runs and the routed net in OpenROAD's form, `make verify-report` puts every figure of the Ceff stage within its bound against direct ngspice runs of their transistors on the whole trees with each receiver as a capacitor of its written pin capacitance, on every written arc (the dfrtp_1 clear arc among them) and in the side state that each table keeps: the worst driver-pin or sink delay is 0.74 % off, the worst slew 1.49 % and the worst Ceff 0.89 %. OpenSTA's `dmp_ceff_elmore` on the same SPEF and Liberty is within 0.52 % on delay, 4.80 % on slew and 0.32 % on Ceff. With the receivers' own transistors at the sinks the load of equal delay is lower, because a pin takes part of its charge after its 50 % crossing, so these Ceff figures do not hold on such nets (the short net below).

The four other cells are left out of the written library at tt_025C_1v80, because each misses on a set that gates. Their tables stand in `left-out/tt_025C_1v80/`, and each one's row on the pending list gives its worst figure on each set that it misses, as `make verify` measures it. All four pass every bound on the acceptance trees (worst delay 1.81 %, slew 2.42 % and Ceff 1.73 %). The long runs test the method where the wire is strong beside the driver. On dfrtp_1, edfxtp_1, dlxtn_2 and dfxbp_2 the runs reach at least 90 % of the shielding factor that a met2 run at `max_capacitance` gives (0.15 falling on dfrtp_1, `make nets` in `reports/nets.md`), so real routing cannot shield those cells further and the set is a heavy-load test for them. The slew limit stops every one of the 14 runs before `max_capacitance`, as the nets report says run by run. dfrtp_1 and edfxtp_1 pass every bound there, while dlxtn_2 and dfxbp_2 miss on the falling driver-pin slew, by 5.46 % and 5.86 % (dfxbp_2's on its Q run l_dfxbp_2_3). On sdfxtp_4 and dlclkp_4 the runs stop at 2.5 to 3.1 mm, with factors up to 1.50 and 1.53 falling, and there the falling edge misses: the driver-pin slew by 34.00 % and 35.98 % (OpenSTA's worst slew there, at a far sink, by 25.38 % and 25.29 %), the far sinks' delay by 7.53 % and 13.09 %, and Ceff by 5.81 % and 6.84 %, while the driver-pin delay stays within 2.2 %. On the short net, where the clock gate drives eight dfrtp_1 clock pins and ngspice runs the receivers' own transistors, the clock gate's delays and slews stay within 1.89 %, but its Ceff is 18.07 % above the lumped load of equal delay (OpenSTA's 17.47 %), because the pins take part of their charge after their 50 % crossing (`tests/cases/receiver_charge/run`). The clock gate's row gives both its misses. On six long runs, seven arcs had a figure within 0.5 % of its bound on some edge, and those were judged again on runs of their own trees, as the report lists. On the stress set, which gates nothing, 16 of the 60 trees are within every bound, and each cell's misses stand on the pending list in one row, `spec:verify:CELL/stress`, that names the trees and the worst figure. The report is `reports/verify.md`.

All three netlists lean fast against the kit at ss. With the combined models, the plain inv_1 and buf_2 run 11.0 and 13.6 points further fast from tt_025C_1v80 to ss_100C_1v60, while the temperature alone (tt_100C_1v80) moves them 1.0 and 2.1 points, and with the discrete models of `libs.tech/ngspice` they move 1.4 and 1.7 points the other way (`tests/cases/ss_cause/run`, which `make kit-reference` runs). The extracted variant is not built yet, so no extracted corner is written. The costs are in `reports/performance.md`.

## Method

Each arc is simulated in decks of up to 48 points. A deck loads the models once and then, in a `.control` loop, sets each point with `alterparam`, runs one transient and prints one `gipicap point=N name=value` line for each measure. The input edge is a straight ramp whose 0 to 100 % time is the table slew divided by the span of the slew thresholds, which are read from the kit header of the corner. Delays are taken between the 50 % crossings and slews between the 20 % and 80 % crossings.

A clock-to-output deck first holds the clear, releases it and captures a high and then a low D, so that both output edges are real transitions with settled data. The clear deck captures a high D and then drops RESET_B with CLK and D at each of their four levels, and the table keeps the slowest.

The flops without a clear use one deck (`flop_capture`). CLK first captures a low data pin, so that the flop starts from a known state, and then captures a high and a low one. The data pin of a side state is the one that the function selects (D, or SCD on the scan flop with SCE=1), and the other inputs hold their levels. An inverted output such as Q_N is timed on the other capture. The latch deck (`latch_open_low`) closes the gate, moves D and opens the gate again for each output edge. The latch's D→Q arc and the clock gate's CLK→GCLK arc use one combinational deck, in which the related pin rises and falls while the side pins hold their levels. Every measure is taken after the start of its own stimulus window, so an earlier edge of the same output is never counted.

Input pin capacitance is measured in ngspice as charge over swing, in one deck per cell and corner. Each input in turn rises and falls twice with the fastest slew of the cell's grid while the other inputs hold one of their level combinations, and the charge that its source delivers over the second rise and the second fall, each with the ramp and the cell's base window of settling, is divided by VDD. Each of `rise_capacitance` and `fall_capacitance` keeps its largest value over the combinations, and `capacitance` is their mean. Because the charge is taken until the internal nodes have settled, the rise and fall figures of one combination come out nearly equal. The charge is integrated inside the transient by a behavioural source into 1 F.

`max_capacitance` of each output is the smallest load at which any row of any of its written transition tables reaches the library's `default_max_transition`, found by linear interpolation along the load axis, as the table is looked up. When no row reaches it, the largest load of the table is written, because the table says nothing beyond it.

Each point is judged on its own. A point with a missing, garbled or non-finite measure or an `Error` line of its own is run once more alone, with every stimulus window doubled. A point that fails again leaves its arc out of the written library, listed by cell, arc, corner, slew and load. `gipicap characterise --pending signoff/pending` stops with an error when a left-out arc has no row on the pending list, under the key `arc:CELL/CORNER/RELATED_PIN/PIN/TIMING_TYPE`, or when a listed arc passes.

The grid of each arc starts as the kit's own delay axes. The middle of every interval and the centre of every grid square are simulated, and a geometric middle is added wherever linear interpolation misses the simulated value by more than a quarter of the arc bound (1.25 % or 0.5 ps, whichever is larger). This repeats on the new intervals. The count is four splits of the grid, and the cap is 25 points on either axis. The middles of the grid after the last split are simulated and judged like the others, and an arc that still misses, or whose next split would pass the cap, is left out of the written library and listed under its arc key with its worst miss. The refined grid is written to the Liberty file.

Beside each delay, the decks measure the output's crossings of the two slew thresholds, timed like the delay from the related pin's input threshold. They are written on the same grid as crossing tables (`rise_slew_lower`, `rise_output` and `rise_slew_upper` for a rising output, `fall_slew_upper`, `fall_output` and `fall_slew_lower` for a falling one), in Liberty syntax and in the library's time unit. Where several side states are simulated, each Liberty table keeps its largest value, and the crossings of an edge come from the state whose delay of that edge is kept. Each crossings file, like each device file below, names the corner it was made at with its voltage and temperature, and the Ceff stage refuses a file of another corner, because sky130's tt and ss headers share every unit and threshold and so cannot tell the two apart.

The device fit seeds the driver of the Ceff stage. `gipicap devices` finds the transistors whose drain or source is an output net, groups them by model, W and L, and simulates each group alone as one finger at its drawn size with `m` equal to its finger count, because the sky130 models are binned by width. Lambda comes from two drain voltages (0.75 VDD and VDD) at a gate voltage of 0.6 VDD, and k and Vt from a least-squares line through sqrt(i/(1 + λv)) of the diode-mode sweep in 10 mV steps, over a window from 0.2 V above the first-pass intercept (a fit of the points above VDD/2) to VDD. The triode resistance r_DS = 1/(k (VDD − Vt)) of the pull-up groups in parallel seeds the rising driver and that of the pull-down groups the falling one. A level-1 `.model` card with the fitted k, Vt and λ is played back in ngspice at V_GS = V_DS = VDD and must give the square-law current within 1 %. The fit follows "Lab 5: MOSFET Characteristics and Applications", Part II, steps MC1, MC2, M3, C4, M5, C6 and S9. `make library` writes the result beside each Liberty file as `liberty/CORNER/CELL.devices`, and `make device-report` lists every group in `reports/device-fit.md`, with the RMS error of the square law over the window, which is reported and not gated. `gipicap common-source` biases the fitted pull-down of dfrtp_1 Q at tt as the common-source stage of steps C7 and C10, with the gate and the drain at VDD/2, and sets its predicted operating point and gain against ngspice's `.op` and `.ac` on the kit device. The fit predicts a gain of −4.02 where ngspice gives −4.94, because the fit's g_m at that bias, 124.17 µS, is 29.0 % below the kit device's own 174.84 µS (`make device-report`, which writes the figures beside the fit and gates nothing).

The nets that the Ceff stage and its proof run on are grown by `gipicap nets` (`make nets`) from the seeds in `tests/cases/nets/seeds.toml`. Each written corner has four sets:

| Set | Trees | Shape | In CI |
|---|---|---|---|
| acceptance | ten a cell | routed in li1 and met1 to met4, one to six sinks, loads spread from just above the pins to the driver's `max_capacitance` | verify, gating |
| long | one met1 and one met2 run on each output, 14 in all | one straight run at minimum width in met1 or met2, with li1 stubs to the pins, as long as `max_capacitance` and `default_max_transition` allow | verify, gating |
| short | one | the clock gate driving eight dfrtp_1 clock pins over 4 fF of wire | verify on the receivers' transistors, gating |
| stress | ten a cell | long li1 runs and far loads behind several kOhm, beyond real routing | not run; `make verify-report` scores it |

The seeds file gives each part of a set its seed and a draw version. Under draw 1 a tree's load, sink count and receivers follow from its cell and number, so a new seed moves only its geometry. The committed acceptance and short sets and the first stress tree of each cell keep draw 1, so that they stay byte for byte as committed. Under draw 2 the seed draws every free choice of a tree within its cell's range (the driving output, one to six sinks, the receivers, the load on a log scale between its bounds, and the geometry), so a new seed gives a new set. Draw 3 serves the long set only and takes no count of trees: it gives each output that the set's earlier parts left without a met1 or a met2 run one run in met1 and one in met2, numbered after the cell's earlier runs, and draws the sinks, receivers, taps and stubs from its seed as draw 2 does. The long set's draw-2 part gives each cell one met1 and one met2 run, each on a drawn output, and on dfxbp_2 it drew Q_N for both (l_dfxbp_2_0 and l_dfxbp_2_1), so its draw-3 part adds l_dfxbp_2_2 in met1 and l_dfxbp_2_3 in met2 on Q and nothing on the other five cells. Every layer's resistance and capacitance per micron and every via's resistance come from `$FLOW_HOME/platforms/sky130hd/setRC.tcl`; routed trees use sections of at most 10 µm and long runs sections of at most 50 µm, which move the pi model by under 0.06 % and the sinks' crossings by under 0.01 % on a 3.1 mm met2 run ("generate: a long run's pi model and sink delays hardly move from 10 um sections to 50 um", `unit/test_generate.cpp`). A long run's length is the longest whole number of microns at which the wire and the larger of the rising and falling pins stay within the driver's `max_capacitance`, and the slew at the driving pin and at every sink stays within the library's `default_max_transition` as the Ceff stage times it at the input slew of verify (0.1 ns) over every written arc to the pin and both edges, because no repaired route leaves a slower net. The sets are written as SPEF, which holds wire capacitance only, with a Verilog netlist each, under `tests/cases/nets/CORNER/`; `make rebuilt` grows them afresh and compares every committed file byte for byte, and `scripts/sta-nets` has OpenSTA read every one with the written library. Each net is reduced per edge to a pi model from the first three moments of its driving-point admittance, with each receiver's measured `rise_capacitance` or `fall_capacitance` added at its sink (O'Brien and Savarino, "Modeling the driving-point characteristic of resistive interconnect for accurate delay estimation"). C1 sits at the driver, so OpenSTA's near capacitor, which it calls C2, is our C1. `make nets` also drives each tree and its pi model in ngspice from the driving cell's r_DS seed behind a 100 ps ramp, and writes to `reports/nets.md` the difference of the driving-point delays and the shielding factor R_pi·C2/(R_d·C_total) of every tree of every set, with R_d the r_DS seed of the edge.

The SPEF reader takes the files a router writes: the header with its units, `*NAME_MAP`, `*PORTS`, and `*D_NET` sections whose `*CONN` lists cell pins (`*I`) and ports (`*P`) with the attributes `*C`, `*L`, `*S` and `*D`. A coupling capacitor is grounded at its full value at the node of the net it is listed under, as OpenSTA does by default. A net driven by a port is read and left out of verify, and a port sink carries no pin load, as in OpenSTA without `set_load`. A node without capacitance, often the driver pin of a routed net, stays in the tree; the sink response removes it by Kron reduction of the conductance matrix before the eigen-decomposition, so that it follows its neighbours and the source ramp without lag, because a small stand-in capacitance would spread the rates past what double precision holds. `tests/cases/spef/routed.spef` is a net of dfrtp_1 in OpenROAD's form, with a name map, ports, coupling capacitors and no capacitor at the driver pin, and `make verify` runs it beside the acceptance set. The reader's tests also read the SPEF that OpenROAD writes for the flow's own routed gcd design (`tests/fixtures/openroad/gcd_sky130hd.spef`, made by `tests/fixtures/openroad/make-gcd-spef`): its 504 nets, 36 of them driven by ports, with 7544 coupling capacitors, pass the tree checks, and the sink response solves every net that a cell drives.

The Ceff stage drives each net through its pi model. The driver is a ramp behind the r_DS seed of the switching side, fitted so that into the lumped Ceff it crosses the table's 20 % and 50 % points (read from the crossing tables at the input slew and Ceff), and Ceff starts at C1 + C2 and moves, damped by half, to the charge that the pi model's driving point has taken at its 50 % crossing, until it moves by less than 0.1 % (at most 30 steps). The driver-pin delay is that 50 % crossing, and the Ceff reported is the load at which the table gives the same delay. The driver-pin slew is read from the crossing tables one part of the edge at a time: the time from the 20 % to the 50 % crossing at the load that takes the same charge over that part of the edge in the pi model under the fitted ramp, and the time from 50 % to 80 % likewise, since the far capacitor catches up after the 50 % crossing (a load past the grid's last one is read along its end interval). Each sink's waveform comes from the whole tree's state equations, behind R_d and the fitted ramp, by symmetric eigen-decomposition; its delay is its 50 % crossing, and its slew the driver-pin slew scaled by the sink's slew over the driving point's in that response. `gipicap verify` (`make verify`) runs each written cell's transistor netlist on every acceptance tree of its corner in ngspice, with the receivers' pin capacitance of the edge at the sinks, at an input slew of 0.1 ns, for every written arc to the tree's driving pin and each output edge of that arc. An arc with several side states (the scan flop's four, the clear's four levels of CLK and D) is run in each of them, and each tree and edge is judged in the state whose driver-pin delay is largest, because the tables keep the slowest state. The lumped load of equal driver-pin delay is found in that state by a bracketed secant search. The short net runs the same way with the receivers' own transistor netlists at its sinks, their other inputs held at the levels of `tests/cases/verify/receivers.toml`. Verify fails unless every driver-pin and sink delay and slew of a written cell is within 5 % or 2 ps of ngspice's, and every Ceff within 5 % or 0.5 fF of the load of equal delay, on every tree of the acceptance, long, routed and short sets; no row of the pending list excuses such a figure, and a `spec:verify:` row that names one of those sets is an error. A verify deck runs two trees or loads in one transient, to keep two workers busy, and copies that share a transient share its time steps: going from eight copies a deck to two moved a delay by up to 0.09 ps and an equal-delay load by up to 0.30 % (`reports/performance.md`). So a figure on those sets whose error lies within 0.5 % of ngspice's value from its bound (4.5 % to 5.5 % where the 5 % applies) is run again on its tree alone, in every side state of the arc and edge, and judged on that run; the report lists every tree so judged. A cell left out of the written library at the corner (its files in `left-out/CORNER/` and its row `gipicap:liberty:CELL/CORNER/present` on the pending list) is run on the same sets and reported beside the written ones, and gates nothing. Its row names, for each set that gates and that the cell misses, the worst figure in the form `misses SET: FIGURE at TREE ARC EDGE POINT, ours X ps, ngspice Y ps (+Z %)` (Ceff in fF), and verify prints the row it measured. With `--check-listed`, which `make verify` and `make verify-report` pass because they run the committed sets, the run fails when a left-out cell has no row, when its row's figures differ from what the run measures to the digits the row prints, when the row names a set on which the cell passes or leaves out one on which it misses, and when a left-out cell passes every figure, so that it returns to the library. A set that gates but drives no tree of a cell run fails, and so does a run in which no cell is written. The stress set is a score: a miss there stands in one row a cell, `spec:verify:CELL/stress`, which must still miss. OpenSTA's own `dmp_ceff_elmore` figures on the same SPEF and Liberty (read by `sta/dcalc.tcl`, one arc at a time with the instance's other arcs to the pin disabled and OpenSTA's clear and preset arcs enabled) are set against the same ngspice runs as a comparison; OpenSTA's delay graph leaves out the latch's D→Q arc, which it times only behind a clocked arrival, so that arc has no OpenSTA figures. `make verify-report` writes the worst figures per cell, ours and OpenSTA's, the left-out cells with the figures their rows must give, the side states kept on each arc, the trees judged on runs of their own, the stress set's score, and every tree, arc and edge with the delay and slew of each sink to `reports/verify.md`.

The first comment of each written file names the command, the worker count, the git commit (with a note when the tree had uncommitted changes outside the output folders) and a SHA-256 over every input of the run: the cell and corner descriptions, the deck templates and `.spiceinit`, the limits, the kit's Liberty and LEF, and the digests of the netlist and of the model files that the cell's devices need.

The deck templates load the models with the kit's `.lib` line, and every deck runs with that line replaced by an include that holds only what the deck's devices need. The include is built at run time from the corner's section of `sky130.lib.spice`. It keeps, in the kit's order, the section's own statements and those of each file the section follows, every file that defines no device (the parameter files and `models_global.spice`), and every model file that defines a device the deck instantiates or a device that such a subcircuit uses. The devices are found by following the deck's instances through the netlists it includes, so the cell's FETs, the receivers' FETs in verify and the device under test in the device decks are all found. Every one of the six cells uses `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8_hvt` and `sky130_fd_pr__special_nfet_01v8`, so their decks keep `models_fet.spice` and the special nFET's `.pm3.spice` file of the corner, and leave out the BJT, diode, resistor, capacitor, RF and legacy model files. A device that no file of the section defines stops the run with its name. The include is written into the run folder's `models/` (for example `build/runs/models/tt-DIGEST.spice`, named by the SHA-256 of its text), and ngspice finds it through `$GIPICAP_MODELS`. The models of a deck now load in about 0.5 s instead of 8 to 10 s (`tests/cases/deck_cost/run`, in `reports/performance.md`). A test runs one point of every deck kind with the whole section and with the trimmed include and requires every printed measure to be the same, and `make library` and `make left-out` rebuilt every committed Liberty, crossings and device file from an empty cache with the trimmed include, equal to the former files below the first comment.

Results are cached in `build/cache/`, one entry per passed point, keyed by the SHA-256 of the full deck text as it runs. Each deck begins with comments that name the ngspice version and the SHA-256 of the `.spiceinit` and of every netlist file it includes, and where its models are loaded it names the SHA-256 of the section's file and of every file that the include reads, so the key changes when one of those files changes and not when a file the deck does not read changes. Decks name files through `$PDK_ROOT`, `$GIPICAP_ROOT` and `$GIPICAP_MODELS` only, so a copy of the project finds its cache.

## Layout

| Folder | Holds |
|---|---|
| `src/` | C++17 sources: `cell`, `device`, `liberty`, `net`, `spice`, `timing`, `util`, `verify`, `views` |
| `decks/` | SPICE deck templates (`NAME.sp` with its point block `NAME.point`) and the `.spiceinit` |
| `cells/`, `corners/` | one TOML description per cell and per corner |
| `liberty/` | the written library with its crossing tables and device fits, generated by `make library` and committed |
| `left-out/` | the tables of corners and cells left out of the written library, generated by `make left-out` and committed |
| `signoff/` | `gipicap.toml`, the locked limits files and `pending` |
| `reports/` | short reports, each naming the run that made it |
| `sta/` | Tcl for OpenSTA |
| `doc/` | the review table, the design notes and the cases of the second review |
| `tests/unit/` | Catch2 tests, run by ctest |
| `tests/cases/` | inputs the project writes for its tests, and one folder per study with its `run` command and printed figures |
| `scripts/` | package install, the kit reference measurement, the device fit report, the OpenSTA read of the nets and the timing of CI by its steps |

Runs, caches and bulk results stay under `build/`, which is not committed.
