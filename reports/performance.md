# Performance

All figures were taken on the development machine (8 hardware threads) with ngspice 45, except the CI figure, which was taken on the same machine under `taskset -c 0,1`. Each names the committed command that made it.

## One table point

Each deck loads the models and the kit's netlist once and then runs its points in an `alterparam` loop. `tests/cases/deck_cost/run` renders the 49-point deck of the dfrtp_1 clear arc at tt on the kit's own grid (side state CLK=1 D=1), keeps it with `--keep-decks`, and runs it alone with the trimmed model include and again with the whole tt section in its place, once as written and once with its control block cut to the first point and a 10 ps transient with no measures. At commit 1390e24 it gave these wall times (`tests/cases/deck_cost/figures.txt`).

| Run | Whole tt section | Trimmed include |
|---|---|---|
| models, netlist and one 10 ps transient | 8.7 and 8.1 s | 0.4 and 0.6 s |
| the whole deck, 49 points | 16.3, 17.3 and 15.0 s | 7.1, 12.3 and 9.2 s |

Both loadings printed the same 196 measures. The transients of the 49 points take some 8 to 9 s, about 0.17 s a point, on a machine whose run-to-run spread is as large as the table shows. With the whole section the model loading added about 0.17 s a point, so a point cost some 0.33 s of one core. With the trimmed include it adds about 0.01 s, and a point costs some 0.2 s. At commit a7c7d8e, before the include was trimmed, the same study gave 10.5 and 8.9 s for the loading and 19.4 to 21.5 s for the whole deck.

Each ngspice runs one thread. In the same study, eight copies of the trimmed deck at once took 10.1 to 12.1 s each with `set num_threads=1` in the `.spiceinit` and `OMP_NUM_THREADS=1`, and 202.7 to 206.2 s each without either. The second figure varies from run to run: earlier runs of the same step with the whole section gave 115 to 122 s, 201 to 205 s and 309 to 314 s.

## Transient settings

The transients use `.option trtol=1 reltol=1e-5` with a largest step of 100 ps. `tests/cases/step_settings/run` compares these settings with a reference at a 0.1 ps largest step (trtol=1, reltol=1e-5), on CLK→Q of dfrtp_1 at tt with a CLK slew of 0.0531329 ns, at five loads of the kit's axis from 0.5 to 175 fF. Every delay and slew stays within 1.564 ps of the reference (the 698.8 ps rising slew at 65.9 fF, 0.22 % of it), and within 0.186 ps below 10 fF. With ngspice's default trtol and a 20 ps largest step, the light-load slews of about 19 ps move by up to 0.95 ps.

## make library

| Run | Corner | Points | ngspice time | Wall time |
|---|---|---|---|---|
| `make library JOBS=8`, empty cache, commit c9fea7b, dfrtp_1 only | tt_025C_1v80 | 3987 | 2032.6 s | 4 min 57 s |
| `gipicap characterise` of the six cells with `-j 6`, empty cache, the code of commit 5c54441 | tt_025C_1v80 | 8339 | 2876.4 s | 8 min 24 s |
| the same at ss | ss_100C_1v60 | 13533 | 4798.2 s | 13 min 53 s |
| `make library JOBS=8` on a clean clone at commit db6ba52, empty cache, trimmed model include | tt_025C_1v80 | 8365 | 2859.5 s | 8 min 8 s |
| `make left-out JOBS=8`, the same clone and cache, of which ss_100C_1v60 | ss_100C_1v60 | 13977 | 4359.0 s | 12 min 21 s |

The second and third rows are the first builds of the six cells, whose cache `make library` and `make left-out` then read. In the ss run 279 points of the dfrtp_1 clear arc failed, because a second run used the same run folders; they were run again by `make left-out JOBS=8` (723 points, 282.4 s in ngspice, with the refinement that followed), and the pool now refuses a second run in one folder. The clock gate's deck changed after these runs, and `make library` and `make left-out` then ran its 92 tt and 975 ss points afresh. The last two rows rebuilt every committed Liberty, crossings and device file with the trimmed model include (`make library` and then `make left-out`, 22 min 32 s in all with the builds and device fits), and all 36 of them equal the former ones below the first comment (`gipicap compare` of each pair). That run shared the machine with compiles and with a test that runs whole-section decks two at a time, so its ngspice times per point are not comparable with the rows above it. The ss tables cost more than the tt ones because the ss slews reach 5 ns, and the dfrtp_1 clear arc refines to 24 × 22 points there against 16 × 15 at tt.

## CI

`.ci/run` ran on a clean clone, under `taskset -c 0,1` with an empty HOME. At commits 730ea31, 5338413, e7f26ab, 786744e and 026b3f1 `make verify-report JOBS=6` ran on the other six cores of the machine at the same time (under `taskset -c 2-7` at the last two); at commit 15de4fc `make verify-report JOBS=6` and `make kit-reference JOBS=5` ran there, at commit 91b9f9e the same two again, and at commit 8136b55 `make verify-report JOBS=6` alone; at commits 79bde22, 7e01835, 02c5075, 42cbb00, e4fe9f6 and 6bef3c4 nothing else ran. The runs from commit 42cbb00 on were made by `scripts/time_ci.py`, which clones HEAD, runs `.ci/run` in the same way and times each recipe line that make echoes.

| Commit | CI sample | `make verify` | Total |
|---|---|---|---|
| 79bde22 | dfrtp_1 at tt, dlclkp_4 at ss | five cells, CLK->Q only, some 12 min | 31 min 21 s |
| 730ea31 | dfrtp_1 at tt (784.2 s wall), dlclkp_4 at ss (200.9 s) | six cells on every written arc and side state, 2104.0 s wall | 62 min 33 s |
| 5338413 | dlclkp_4 at tt (139.5 s wall), dlclkp_4 at ss (209.4 s) | the same, 2114.3 s wall | 51 min 59.7 s |
| 7e01835, trimmed model include | dlclkp_4 at tt (72.1 s wall), dlclkp_4 at ss (126.4 s) | the same, 1279.0 s wall | 35 min 7.8 s |
| 02c5075 | dlclkp_4 at tt (79.6 s wall) | the same, 1357.7 s wall | 34 min 37.7 s |
| 42cbb00, `scripts/time_ci.py` | dlclkp_4 at tt (48.7 s wall) | the same, 1296.0 s wall | 32 min 19.4 s |
| e4fe9f6, `scripts/time_ci.py` | dlclkp_4 at tt (58.6 s wall) | the same, 1284.7 s wall | 32 min 19.6 s |
| e7f26ab, long runs and the routed net added, eight copies a deck | dlclkp_4 at tt (74.2 s wall) | the same with the two long runs of each cell and the routed net, 1963.9 s wall | 44 min 1.1 s |
| 786744e, two copies a deck | dlclkp_4 at tt (70.8 s wall) | the same, 1174.3 s wall | 32 min 47.1 s |
| 6bef3c4, reports and pending reasons only since 786744e | dlclkp_4 at tt (64.9 s wall) | the same, 1150.3 s wall | 29 min 27.1 s |
| 026b3f1, shared unit and list helpers, output unchanged | dlclkp_4 at tt (75.3 s wall) | the same, 1219.6 s wall | 33 min 20.6 s |
| 15de4fc, four cells left out at tt and run as such, l_dfxbp_2_2 and l_dfxbp_2_3 added, near-bound trees run alone | edfxtp_1 at tt (160.8 s wall) | six cells, 14 long runs, 1310.7 s wall | 35 min 12.7 s |
| 91b9f9e, `--whole-models` for the ss cause study, verify unchanged | edfxtp_1 at tt (167.6 s wall) | the same, 1237.7 s wall | 34 min 44.5 s |
| 8136b55, reports, README and pending reasons only since 91b9f9e | edfxtp_1 at tt (164.8 s wall) | the same, 1293.1 s wall | 34 min 39.9 s |

Each figure in the table is the log's own (`ngspice:` lines of `gipicap characterise` and `gipicap verify`, and the shell's time or the script's for the total). Every run ended with `SIGNOFF OPEN` and exit status 0. `scripts/time_ci.py` gave these steps at commit 91b9f9e, with `make verify-report` and `make kit-reference` on the other six cores; at commit 6bef3c4, on a quiet machine, the compile steps took 184.0 s and 171.4 s, ctest 158.0 s, the sample 64.9 s, `make verify` 1150.4 s (the long runs 238 s of it) and `signoff run` 31.7 s.

| Step | Time |
|---|---|
| `scripts/install-deps`, with every package installed | 0.2 s |
| configure | 1.3 s |
| build `gipicap` | 225.6 s |
| build `unit_tests` | 232.7 s |
| ctest, 447 tests | 201.6 s |
| rebuilt sample, edfxtp_1 at tt | 167.7 s |
| device refit of dfrtp_1 at tt | 2.1 s |
| comparison of the sample | 0.0 s |
| nets grown, every committed net file compared | 2.6 s |
| `scripts/sta-nets` | 0.6 s |
| `make verify` | 1237.7 s |
| `signoff run` | 12.3 s |
| the pending list | 0.0 s |

At commit 91b9f9e `make verify` ran 166 decks of 314 tree copies (674.4 s of ngspice) and 520 decks of 978 equal-delay copies (1389.5 s). By the times at which its log prints each cell's row, the acceptance set took 856 s, the long runs 343 s, the routed net 19.5 s and the short net 18.8 s. The long runs cost more than the 225 to 238 s of commits 786744e and 6bef3c4 for two reasons. dfxbp_2's Q gained two runs, and seven tree and arc pairs of six runs had a figure within 0.5 % of its bound, so their edges ran again alone, in every side state, with an equal-delay search of one copy a deck. No tree of the acceptance set, the routed net or the short net ran alone. The sample moved from the clock gate (571 points, 49 to 80 s) to the enable flop (587 points, 160.8 and 167.6 s), because the clock gate left the written library and the sample is always a written cell. Of the two cells written at tt, dfrtp_1 took 784 s at commit 730ea31, and the enable flop has one arc and one side state. Its flop decks run longer transients than the clock gate's combinational deck, so a point costs about twice as much.

Of the ctest time, the test that runs every deck kind with the whole section and with the trimmed include took 126.5 s, because each of its 13 whole-section decks loads the section in some 10 s; in the runs at commits 7e01835 and 02c5075 it took 164.2 s and 162.0 s. With the trimmed include, `make verify` ran the same 40 decks of 242 tree copies in 591.0 to 642.5 s of ngspice over the three runs and the same 134 decks of 763 equal-delay copies in 1315.9 to 1379.3 s, against 1004.9 s and 2119.2 s at commit 730ea31, so loading the whole section had cost those decks some 1150 to 1190 s, less than the 1740 s that ten seconds a deck gives. At commit 7e01835 the rebuilt clock gate took 72.1 s at tt and 126.4 s at ss, against 139.5 s and 209.4 s at commit 5338413. The same 571 points of the sample took 72.1 s, 79.6 s and 48.7 s in the three runs, so the machine's speed itself varies by a third from run to run.

The step times of commit 42cbb00, the first that `scripts/time_ci.py` took, are in the history of this report; the compile and test steps took 199.5 s, 193.1 s and 166.2 s there, on a quiet machine.

At commit e7f26ab verify gained the two long runs of each cell and the routed net, and CI took 44 min. In that run the acceptance set took 1517 s of `make verify`, the long runs 406 s, the routed net 17 s and the short net 24 s. A long run's equal-delay search holds the lumped copies of its two trees and two edges, so with eight copies a deck each search step was one deck, and one of the two workers stood idle. Verify now runs two copies a deck. The models load in about half a second a deck, and a transient of fewer copies takes fewer steps, so the run at commit 786744e spent less ngspice time in all (636.0 s of trees and 1381.3 s of searches, against 885.0 s and 1836.8 s), and `make verify` took 1174 s: 913 s for the acceptance set, 225 s for the long runs, 17.5 s for the routed net and 18.4 s for the short net. The ngspice figures moved, because copies that share a transient share its time steps. Over the 185 printed driver-pin lines of the acceptance set, the long runs, the routed net and the short net (the logs of `scripts/time_ci.py` at commits e7f26ab and 786744e), the delays moved by at most 0.09 ps (0.06 %), the slews by at most 0.19 ps (0.35 %) and the loads of equal delay by at most 0.042 fF (0.30 %). On the stress trees (`make verify-report` at commit 786744e against `gipicap verify --corner tt_025C_1v80 --score-nets tests/cases/nets/tt_025C_1v80/stress.spef` at commit a896560, with eight copies a deck) they moved by up to 0.2 ps, 0.46 ps (0.75 %) and 0.089 fF (0.79 %), so the worst stress slew of dlclkp_4 went from +173.7 % to +171.7 % and s_dlxtn_2_4 came within every bound. That is the scale at which a verify figure depends on which copies share a deck.

When verify came to run every written arc in every side state, with the clock gate on the acceptance trees and the short net, CI passed its 60 minutes. The rebuilt sample shrank, as the budget rule says, and verify did not: dfrtp_1 at tt left the sample and the clock gate at tt took its place. After the model include was trimmed, the clock gate at ss left the sample too, for the budget below.

## Budget of the work still planned

The parts still to be built add three planted faults, constraint arcs, the Verilog models and the small design, SPEF, SDF and whole paths, and datasheets. CI must stay within 50 minutes after all of them, so each has an allowance. The allowances start from CI with the enable flop at tt as the whole sample, the four left-out cells still run by verify, and the 14 long runs and the routed net in verify.

| Part | Allowance | Basis |
|---|---|---|
| CI as it is now | 35.2 min | the slower of the two runs at commits 15de4fc and 91b9f9e, both with `make verify-report` and `make kit-reference` on the other six cores; the long runs took 5.7 min of the second against their former allowance of 4.5 min, and the sample 2.8 min |
| three planted faults | 5 min | a fresh build of `gipicap` alone took 200 to 244 s on two cores, so three fresh builds would take 10 to 12 min; the fault builds must share the main build's compiled objects so that each compiles only its patched file and links, and six one-net verifies at some 20 s each take about 2 min |
| constraint arcs | 2 min | the sample gains the enable flop's setup and hold of D and DE at tt, not measured; the estimate was made for the clock gate's GATE, some 360 bisection points at the 0.09 to 0.14 s a point that its sample took on two workers (at most 50 s), and the enable flop's points cost about twice as much; `signoff run` gains its arcs check of each constraint, not measured |
| Verilog models and the small design | 1.5 min | not measured: Yosys, OpenSTA and Icarus on a design of eight instances, and signoff's logic check of each cell |
| SPEF, SDF and whole paths | 2 min | not measured: the whole-design transient, budgeted in the design at a few minutes of one core, on two cores, with the SDF, OpenSTA and Icarus steps |
| datasheets | 0.4 min | not measured: gnuplot and the Ceff stage, with no ngspice |
| total | 46.1 min | |

The allowances leave 3.9 min of the 50. CI itself took 32.3 min and 34.6 min in two runs of the same work at commits 42cbb00 and 02c5075, so the spread between runs is more than half that slack. The sample holds one arc at one corner, some 165 s of CI, and it must be a written cell, so the enable flop is the smallest sample left while dfrtp_1 and edfxtp_1 are the only cells written at tt. A part that passes its allowance has to find the time in its own steps, and verify, the faults and the constraints are where the time goes.

## Verify

`make verify-report JOBS=6` on six cores of a clean clone, while CI used the other two, runs the six cells on their 60 acceptance trees and 12 long runs on every written arc and side state, the routed net, the short net on its receivers' own transistors and the 60 stress trees, with OpenSTA's delay calculation on each arc. At commit 786744e it took 25 min 8 s (build included), with 270 decks of 536 tree copies (1326.8 s of ngspice) and 958 decks of 1864 equal-delay copies (3363.0 s). At commit 026b3f1, which wrote the verify report with the same figures, it took 24 min 47 s. At commit e7f26ab, with eight copies a deck, the same target took 50 min 10 s, with 98 decks of 536 copies (1718.9 s) and 351 decks of 1857 copies (4025.6 s). At commit 5338413, with six stress trees and no long runs, it took 40 min 52 s. Each tree is run for each output edge of each arc in every side state, and each equal-delay search step runs the open copies of one arc and side state in decks of at most two copies. The verify decks take steps of at most 10 ps. The stress trees cost the most per tree, because their slow far sinks lengthen the stimulus window. At commit 8136b55, run in the project tree with nothing uncommitted rather than in a clone, it took 1420.9 s of `gipicap verify` wall time with 286 decks of 554 tree copies (1278.4 s of ngspice) and 1007 decks of 1922 equal-delay copies (3306.4 s), now with the four left-out cells, the 14 long runs and the trees run alone near a bound; its report equals the one of the same command at commit 91b9f9e below the first line.

## Netlists on the kit grid

`make kit-reference` characterises the six cells on the kit's 7 × 7 grid at both corners with three netlists. Its costs per point are in the kit reference report.
