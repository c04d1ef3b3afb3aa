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

| Run | Corners | Points | ngspice time | Wall time |
|---|---|---|---|---|
| `make library JOBS=8`, empty cache, commit c9fea7b | tt_025C_1v80 | 3987 | 2032.6 s | 4 min 57 s |
| `make left-out JOBS=8`, run by `make kit-reference JOBS=8` at commit a49eb61, empty cache | ss_100C_1v60 | 8559 | 4889.8 s | 11 min 3 s |

The ss corner is left out of the written library, so `make library` builds tt only. The ss tables cost more because the ss slews reach 5 ns, and the clear arc refines to 24 × 22 points there against 16 × 15 at tt.

## CI

`.ci/run` on a clean clone of commit dc3d418 in a temporary folder, under `taskset -c 0,1` with an empty HOME, ended in 17 min 21 s with `SIGNOFF OPEN` and exit status 0. signoff's lock item was not applicable there, because that clone has no `../shared` beside it; in the work tree `signoff lock` passes.

| Step | Wall time |
|---|---|
| build and unit tests (136 tests) | about 4 min, of which ctest 103 s |
| rebuilt sample, dfrtp_1 at tt afresh on two workers: 89 decks, 3987 points, 1565 s in ngspice, then `gipicap compare` | 797 s |
| `signoff run signoff/gipicap.toml` | under 30 s |

## Netlists on the kit grid

`make kit-reference` characterises dfrtp_1 on the kit's 7 × 7 grid at both corners with three netlists. Its costs per point are in the kit reference report.
