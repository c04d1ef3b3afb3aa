# Performance

All figures were taken on the development machine (8 hardware threads) with ngspice 45, except the CI figure, which was taken on the same machine under `taskset -c 0,1`. Each names the committed command that made it.

## One table point

Each deck loads the models and the kit's netlist once and then runs its points in an `alterparam` loop. `tests/cases/deck_cost/run` renders the 49-point deck of the dfrtp_1 clear arc at tt on the kit's own grid (side state CLK=1 D=1) and runs it alone, once as written and once with its control block cut to the first point and a 10 ps transient with no measures.

| Run | Wall time |
|---|---|
| models, netlist and one 10 ps transient | 10.5 and 8.9 s |
| the whole deck, 49 points | 19.4, 21.3 and 21.5 s |

The transients of the 49 points therefore take about 11 s, 0.23 s a point, and the model loading adds about 0.2 s a point. A point costs about 0.42 s of one core.

The whole build agrees. `make library JOBS=8` at commit c9fea7b, from an empty cache, reported 89 decks, 3987 points and 2032.6 s in ngspice for dfrtp_1 at tt, which is 0.51 s a point with the loading of decks that are not full.

Each ngspice runs one thread. In the same study, eight copies of the deck at once took 18.9 to 23.3 s each with `set num_threads=1` in the `.spiceinit` and `OMP_NUM_THREADS=1`, and 309 to 314 s each without either (the run that wrote `tests/cases/deck_cost/figures.txt`). The second figure varies from run to run: two earlier runs of the same step gave 115 to 122 s and 201 to 205 s.

## Transient settings

The transients use `.option trtol=1 reltol=1e-5` with a largest step of 100 ps. `tests/cases/step_settings/run` compares these settings with a reference at a 0.1 ps largest step (trtol=1, reltol=1e-5), on CLK→Q of dfrtp_1 at tt with a CLK slew of 0.0531329 ns, at five loads of the kit's axis from 0.5 to 175 fF. Every delay and slew stays within 1.564 ps of the reference (the 698.8 ps rising slew at 65.9 fF, 0.22 % of it), and within 0.186 ps below 10 fF. With ngspice's default trtol and a 20 ps largest step, the light-load slews of about 19 ps move by up to 0.95 ps.

## make library

| Run | Corner | Points | ngspice time | Wall time |
|---|---|---|---|---|
| `make library JOBS=8`, empty cache, commit c9fea7b, dfrtp_1 only | tt_025C_1v80 | 3987 | 2032.6 s | 4 min 57 s |
| `gipicap characterise` of the six cells with `-j 6`, empty cache, the code of commit 5c54441 | tt_025C_1v80 | 8339 | 2876.4 s | 8 min 24 s |
| the same at ss | ss_100C_1v60 | 13533 | 4798.2 s | 13 min 53 s |

The second and third rows are the first builds of the six cells, whose cache `make library` and `make left-out` then read. In the ss run 279 points of the dfrtp_1 clear arc failed, because a second run used the same run folders; they were run again by `make left-out JOBS=8` (723 points, 282.4 s in ngspice, with the refinement that followed), and the pool now refuses a second run in one folder. The clock gate's deck changed after these runs, and `make library` and `make left-out` then ran its 92 tt and 975 ss points afresh. The ss tables cost more than the tt ones because the ss slews reach 5 ns, and the dfrtp_1 clear arc refines to 24 × 22 points there against 16 × 15 at tt.

## CI

`.ci/run` ran on a clean clone, under `taskset -c 0,1` with an empty HOME. At commits 730ea31 and 5338413 `make verify-report JOBS=6` ran on the other six cores of the machine at the same time; at commit 79bde22 nothing else ran.

| Commit | CI sample | `make verify` | Total |
|---|---|---|---|
| 79bde22 | dfrtp_1 at tt, dlclkp_4 at ss | five cells, CLK->Q only, some 12 min | 31 min 21 s |
| 730ea31 | dfrtp_1 at tt (784.2 s wall), dlclkp_4 at ss (200.9 s) | six cells on every written arc and side state, 2104.0 s wall | 62 min 33 s |
| 5338413 | dlclkp_4 at tt (139.5 s wall), dlclkp_4 at ss (209.4 s) | the same, 2114.3 s wall | 51 min 59.7 s |

Each figure in the table is the log's own (`ngspice:` lines of `gipicap characterise` and `gipicap verify`, and the shell's time for the total). The unit tests took 277.5 s of ctest at commit 730ea31 and 308.7 s at commit 5338413 (369 tests, among them one ngspice run of the latch's two arcs through the verify command). Both runs ended with `SIGNOFF OPEN` and exit status 0.

When verify came to run every written arc in every side state, with the clock gate on the acceptance trees and the short net, CI passed its 60 minutes. The rebuilt sample shrank, as the budget rule says, and verify did not: dfrtp_1 at tt left the sample and the clock gate at tt took its place. At commit 730ea31 `make verify` ran 40 decks of 242 tree copies (1004.9 s of ngspice) and 134 decks of 763 equal-delay copies (2119.2 s). Every deck loads the whole tt model section, some 10 s (the deck cost study above), so model loading took some 1740 s of those 3124 s.

## Verify

`make verify-report JOBS=6` on six cores of a clean clone, while CI used the other two, runs the six cells on their 60 acceptance trees on every written arc and side state, the short net on its receivers' own transistors and the six stress trees, with OpenSTA's delay calculation on each arc. At commit 5338413, which wrote the verify report, it took 40 min 52 s (build included), with 54 decks of 266 tree copies (1263.9 s of ngspice) and 189 decks of 859 equal-delay copies (3043.3 s). At commit b33e1b3, when verify ran one arc a cell in one side state, the same target took 17 min 7 s. Each tree is run for each output edge of each arc in every side state, and each equal-delay search step runs the open copies of one arc and side state in decks of at most eight copies. The verify decks take steps of at most 10 ps. The stress trees cost the most per tree, because their slow far sinks lengthen the stimulus window.

## Netlists on the kit grid

`make kit-reference` characterises the six cells on the kit's 7 × 7 grid at both corners with three netlists. Its costs per point are in the kit reference report.
