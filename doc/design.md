# Design rules for the parts still to be built

These rules came from cases raised against the plan and from short runs that checked them, which are recorded in the cases of the second review. Each figure below names the committed study that makes it again, and each part keeps its rule now that it is built, with its test. The sink waveforms, the receivers' pin capacitance and the driver-pin and sink slews are built to them; the constraints and the planted faults are not built yet and stand on `signoff/pending`.

## Constraints

A setup, hold, recovery or removal point passes only if the output switches to the right value, its clock-to-output delay stays within 10 % of the settled-data delay at the same slews and load, and the output is still correct at the end of the clock phase. The transient stops only after that phase. The search then bisects on this criterion and not on the first sight of capture.

The reason is push-out. On dfrtp_1 at tt (slews 0.0531329 ns, load 0.0035228 pF), the last D arrival that is still captured lies at a setup of 33.98 ps. There CLK→Q grows with the depth of the bisection, from 317.8 ps after 8 steps to 811.8 ps after 24, against 207.5 ps with settled data. The 10 % rule puts the setup at 41.04 ps. On dlclkp_4 at light load (0.0005 pF), the rule moves the GATE setup from 42.13 ps to 92.17 ps before CLK, and the GATE hold from 106.15 ps to 86.56 ps before CLK. All of these come from `tests/cases/constraint_pushout/run`.

## Sink waveforms

The waveform at each sink is computed from the state equations of the whole RC tree, with R_d at its root and the fitted Thevenin ramp as input, by a symmetric eigen-decomposition (Eigen). No pole-zero model matched to moments is used, because such a fit can have a pole in the right half plane on an ordinary tree.

The test case is R_d = 1 kΩ with three 20 fF nodes joined by two 500 Ω segments, sink at the middle node. The tree crosses 50 % at 55.59 ps after a step, in the eigen solution and in ngspice alike. A zero and two poles matched to the first four moments give a pole at +2.254 per 20 ps and a crossing at 25.67 ps, after which the model diverges. With equal nodes, the model is unstable for segments from 0.193 to 1.0 times R_d. These figures come from `tests/cases/sink_two_pole/run`.

## Receiver pin capacitance

A SPEF written by Gipicap holds wire capacitance only. The input pin capacitance of each receiver is measured in ngspice (charge over swing), written to its Liberty, and added at its sink node before the net is reduced, per edge. OpenSTA adds the same pin capacitance to a net read from SPEF. On a made-up library with 2.5 fF pins, two receivers and 10 fF of SPEF wire, OpenSTA 3.1.0 reports 15 fF for the net and drives a pi model of 15 fF in all, and a SPEF that already holds the pins gives 20 fF (`tests/cases/receiver_pins/run`). Verify runs one short net with many receivers (the clock gate dlclkp_4 driving eight dfrtp_1 clock pins over 4 fF of wire) with the receivers' own transistor netlists in the deck, their other inputs held at the levels of `tests/cases/verify/receivers.toml`.

On that net the pin capacitance proves right for delay and wrong for Ceff. The driver-pin and sink delays of the Ceff stage are within 1.9 % of ngspice and the slews within 1.8 %, but our Ceff is 18.1 % above the lumped load of equal delay on the falling edge and 7.3 % on the rising one (bound 5 %), and OpenSTA's is 17.5 % above (`make verify-report`). The cause is the definition of pin capacitance. Charge over the full swing is the same 1.3312 fF for every level of D and RESET_B, but a good part of that charge flows after the pin has passed 50 %, where the driver's delay no longer sees it. At a 0.1 ns input edge the dfrtp_1 clock pin takes only 1.2165 fF (rising) and 1.0585 fF (falling) of charge up to its 50 % crossing, 0.11 and 0.27 fF below the written figure (`tests/cases/receiver_charge/run`). Over eight pins that is 0.92 and 2.18 fF, against the 0.98 and 2.21 fF by which the equal-delay load falls short of our Ceff. The charge to 50 % depends on the edge's slew, so one Liberty `capacitance` cannot carry it. A receiver model per edge and slew (Liberty's `receiver_capacitance` groups) is the field's answer and is not built, so the clock gate misses on the short net. Every figure on a set that gates must pass, so the clock gate is left out of the written library at tt_025C_1v80 and stands on `signoff/pending` as `gipicap:liberty:sky130_fd_sc_hd__dlclkp_4/tt_025C_1v80/present`, whose row gives this Ceff beside its miss on the long runs.

## Driver-pin and sink slew

The Thevenin driver is fitted at the table's own 20 % and 50 % crossings, which characterisation writes beside each Liberty file as crossing tables. A straight-line 20 % point half a slew before 50 % is never used, because real output edges are neither ramps nor exponentials. Into 65.9 fF at tt, the rising Q edge of dfrtp_1 spends 0.436 of its 20/80 span before its 50 % crossing and the falling edge 0.468, where a ramp spends 0.5 and an exponential 0.339 (`tests/cases/driver_slew/run`). The verify runs of the cell on the whole tree measure the slew at the driver pin and at every sink, and each is compared with Gipicap's figure within 5 % or 2 ps, whichever is larger, for every tree.

Note that a ramp behind a fixed R_d, matched at the real 20 % and 50 % crossings, does not return the real 20/80 slew even on a purely capacitive net. For that rising edge the fitted response's slew is 15.8 % low to 9.0 % high as R_d C goes from 100 to 500 ps, and for the falling edge no ramp fits at all once R_d C exceeds about 284 ps, because its 20 % to 50 % time (133.6 ps) is shorter than any ramp behind that R_d C can give (0.470 R_d C). The same study gives these figures. The Ceff stage therefore meets the slew bound by its own means, and reports, never hides, an R_d for which no ramp fits (the fit fails with the times it could not match). The driver-pin slew is therefore read from the crossing tables, one part of the edge at a time. The fitted ramp drives the pi model, and the charge that the model takes between the driving point's 20 % and 50 % crossings, over that share of the swing, is the load at which the tables give the first part (50 % less 20 % crossing time). The charge between the 50 % and 80 % crossings gives the load of the second part. The far capacitor catches up after the 50 % crossing, so the second load is the larger and can pass the total capacitance, and a load past the grid's last one is read along its end interval. A capacitive net gets the table's own slew. Each sink's slew is the driver-pin slew scaled by the ratio of the sink's slew to the driving point's in the whole tree's response.

The first build scaled the table's slew at Ceff by the ratio of the fitted ramp's slew into the pi model to its slew into the lumped Ceff. That ratio comes from the linear driver and not from the cell, and for the strong four-finger pull-downs it came out too large: the falling driver-pin slew of sdfxtp_4 and dlclkp_4 came out 6.21 % and 6.51 % above ngspice (`make verify-report` at commit fa8b132). Read one part at a time, the worst slew of every cell is within 2.3 % (the verify report). On a driver that is exactly a ramp behind a resistor the parts are not exact, because such a driver's current depends on its history as well as on the output voltage, so the tests check the reads against the tables rather than against that driver.

## Planted faults

A planted fault counts as caught only where the unpatched program passes the same `gipicap verify` command on the same net at the same corner. signoff's faults check runs each `[[fault]]` command on a clean copy of the project as well as on the patched one, so the project writes no control of its own and keeps each fault to one net at one corner. A fault whose only catching net also fails without the patch stays on the pending list with its largest shift.
