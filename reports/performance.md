# Performance

All figures were taken on the development machine (8 cores, Intel Xeon at 2.0 GHz) with ngspice 45, except the CI figure, which was taken on the same machine under `taskset -c 0,1`.

## One table point

Each deck loads the models and the kit's netlist once and then runs its points in an `alterparam` loop. The cost of one point was split by running one deck of the `make library` run of commit f256986 twice, alone on an idle machine. The deck was the 47-point RESET_B→Q clear deck of dfrtp_1 at tt, side state CLK=1 D=1, that worker 2 left in `build/runs/w2/deck.sp`. It ran once as written and once with its control block cut to the first point and a 10 ps transient.

| Run | Wall time |
|---|---|
| models, netlist and one 10 ps transient | 9.9 and 10.4 s |
| the whole deck, 47 points | 21.5, 22.9 and 24.3 s |

The transients of the 47 points therefore take 11 to 14 s, about 0.28 s a point, and the model loading adds about 0.21 s a point. A point costs about 0.49 s of one core, against 0.28 s for its transient alone.

The whole run agrees. `make library` at tt (commit 9d162ac, 8 workers) reported 89 decks, 3987 points and 1942.7 s in ngspice, which is 0.49 s a point. Taking 10 s of loading for each of the 89 decks leaves 0.26 s of transient a point.

The transients use `.option trtol=1 reltol=1e-5` with a largest step of 100 ps. Throwaway decks run while choosing these settings compared them with a run at a 0.1 ps step and reltol=1e-5, on CLK→Q of dfrtp_1 at tt at five points between 0.5 and 175 fF. Every delay and slew stayed within 0.43 ps, and within 0.2 ps below 10 fF. With the default trtol, a 20 ps step put the 19 ps light-load slews 8 ps off. These decks were not committed.

Each ngspice runs one thread. Without `set num_threads=1` in the `.spiceinit`, ngspice 45 starts a second OpenMP thread. Eight such runs at once then took 330 s each for a deck that takes 17 s alone, while with one thread each they took 26 to 30 s.

## make library

| Run | Corners | Points | ngspice time | Wall time |
|---|---|---|---|---|
| `make library JOBS=8`, empty cache, commit 9d162ac | tt_025C_1v80 | 3987 | 1943 s | 4 min 41 s |
| first `make library JOBS=6`, empty cache, with other simulation jobs on the machine | tt_025C_1v80 and ss_100C_1v60 | 12546 | 7986 s | 23 min 23 s |

The ss corner is now left out of the written library, so `make library` builds tt only. The ss tables are slower to simulate because the ss slews reach 5 ns, and the clear arc refines to 24 × 22 points there against 16 × 15 at tt.

## CI

`.ci/run` on a clean clone of commit 06ef9c4 in a temporary folder, under `taskset -c 0,1` with an empty HOME, ended in 19 min 16 s with `SIGNOFF OPEN` and exit status 0. signoff's lock item was not applicable there, because that clone has no `../shared` beside it; in the work tree `signoff lock` passes.

| Step | Wall time |
|---|---|
| build and unit tests (120 tests) | about 3 min, of which ctest 93 s |
| rebuilt sample, dfrtp_1 at tt afresh: 89 decks, 3987 points, 1849 s in ngspice | 941 s |
| `signoff run signoff/gipicap.toml` | under 30 s |

An earlier clean-clone run of commit f256986 took 22 min 3 s.

## Netlists on the kit grid

From `make kit-reference` (see `reports/kit-reference.md`), dfrtp_1 on the kit's 7 × 7 grid at both corners, 490 points each, 6 workers:

| Netlist | ngspice time | Per point, model loading included |
|---|---|---|
| plain kit SPICE | 374 s | 0.76 s |
| Magic extraction, capacitance only | 371 s | 0.76 s |
| Magic extraction, resistance and capacitance | 1001 s | 2.04 s |

The RC netlist (196 resistors and 360 capacitors for dfrtp_1) costs 2.7 times as much a point as the plain one.
