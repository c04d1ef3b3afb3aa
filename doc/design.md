# Design rules for the parts still to be built

These rules bind the stages that stand on `signoff/pending` and are not built yet. They come from cases raised against the plan and from the short runs that checked them, which are recorded in `doc/design_review.rst`. Each part keeps its rule when it is built, and its test comes with it.

## Constraints

A setup, hold, recovery or removal point passes only if the output switches to the right value, its clock-to-output delay stays within 10 % of the settled-data delay at the same slews and load, and the output is still correct at the end of the clock phase. The transient stops only after that phase. The search then bisects on this criterion and not on the first sight of capture.

The reason is push-out. On dfrtp_1 at tt (slews 0.0531329 ns, load 0.0035228 pF) the last D arrival that is still captured lies at a setup of 33.99 ps, where CLK→Q is 1.5 to 6 times its settled 207.6 ps, depending only on how far the bisection runs. The 10 % rule puts the setup at 41.02 ps. On dlclkp_4 the same rule moves the GATE limit from 109.71 ps before CLK to 90.14 ps (light load).

## Sink waveforms

The waveform at each sink is computed from the state equations of the whole RC tree, with R_d at its root and the fitted Thevenin ramp as input, by a symmetric eigen-decomposition (Eigen). No pole-zero model matched to moments is used, because such a fit can have a pole in the right half plane on an ordinary tree.

The test case is R_d = 1 kΩ with three 20 fF nodes joined by two 500 Ω segments, sink at the middle node. The tree crosses 50 % at 55.59 ps after a step. A zero and two poles matched to the first four moments give a pole at +2.25 per 20 ps and a crossing at 25.7 ps, after which the model diverges.

## Receiver pin capacitance

A SPEF written by Gipicap holds wire capacitance only. The input pin capacitance of each receiver is measured in ngspice (charge over swing), written to its Liberty, and added at its sink node before the net is reduced. OpenSTA adds the same pin capacitance to a net read from SPEF, so the two agree and nothing is counted twice. Verify runs one short net with many receivers (the clock gate driving flop clock pins), with the receivers' transistor netlists in the deck.

## Driver-pin and sink slew

The verify runs of the cell on the whole tree measure the slew at the driver pin and at every sink, and each is compared with Gipicap's figure within 5 % or 2 ps, whichever is larger, for every tree. The driver fit that gives the reported slew also matches the table's 80 % crossing, because the 20 % point of a real output edge is neither at the ramp's nor at the exponential's place: on dfrtp_1 at tt into 65.9 fF, the rising edge spends 0.436 of its 20/80 span before 50 % and the falling edge 0.531.

## Planted faults

A planted fault counts as caught only where the unpatched program passes the same `gipicap verify` command on the same net at the same corner, in the same CI run. A fault whose only catching net also fails without the patch stays on the pending list with its largest shift.
