# Review table

Each finding of the design review of the first plan is named here with the test or run that covers it, or with the row of `signoff/pending` that stands for it until its part is built. Tests are named by their Catch2 test case, with the file under `tests/unit/` in parentheses.

| No. | Finding | Covered by | State |
|---|---|---|---|
| R1 | Slew axis from the driver waveform | "corner: dfrtp_1 delay axes at tt are its own delay tables" and "corner: dfrtp_1 delay axes at ss differ from tt" (`test_corner.cpp`); `gipicap characterise` takes every arc's axes from the cell's own delay tables | built, tested |
| R2 | Parallel fingers summed into one device | `spec:device:fit` and the seed parameter rows | pending |
| R3 | D2M sink delay behind a slow ramp | `spec:timing:sink_response`, with the eigen-decomposition rule of `docs/design.md` | pending |
| R4 | Cells mapped by abc on timed paths | `spec:design:paths` | pending |
| R5 | Worst-corner hold took the smallest value | `spec:view:datasheet` | pending |
| R6 | One failed point threw away its deck | "a point that fails once and passes alone at twice the stop time is kept", "a point that fails twice leaves its arc out and lists it by slew and load" (`test_engine.cpp`), and the point rules of `test_results.cpp` | built, tested |
| R7 | Lumped-load search could not converge on light trees | `spec:verify:acceptance` | pending |
| R8 | Planted faults could end in an error or fail on Ceff only | `spec:fault:swapped_pi`, `spec:fault:far_end_ceff`, `spec:fault:lambda_sign`, and `spec:review:fault_control` | pending |
| R9 | CI overran with one acceptance set per fault | "a copy of the project in another folder finds the cache" (`test_engine.cpp`); decks name files through `$PDK_ROOT` and `$GIPICAP_ROOT` only; CI timed under `taskset -c 0,1` in `reports/performance.md`. The per-fault verify net is part of `spec:fault:*` | built in part |
| R10 | A full library build took most of an issue | Table points run in decks of up to 48 with one model load each (`reports/performance.md`); the batched constraint searches stand with `spec:constraint:*` | built in part |
| R11 | Interpolation alone could use the whole bound | The refinement tests of `test_refine.cpp`; the refined grids of `liberty/`, and signoff's between-point items in `signoff run signoff/gipicap.toml` | built, tested |
| R12 | The kit median missed and the plan had no next step | `reports/kit-reference.md`: plain, C-only and RC medians of dfrtp_1 at both corners; the extracted variant stands as `spec:variant:extracted` | built in part |
| R13 | Later steps had nothing to read when a corner is left out | `make library` writes only the corners that are not on the pending list as `gipicap:liberty:CORNER/present`; the later steps stand with their own rows | built in part |
| R14 | Thevenin driver fitted to 20/80 missed on resistive nets | `spec:timing:ceff` | pending |
| R15 | Trees from an arbitrary resistance range | `spec:verify:acceptance` and `spec:verify:stress` | pending |
