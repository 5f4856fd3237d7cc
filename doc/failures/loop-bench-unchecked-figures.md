# Loop: figures that a failed step could print wrong

A reading of the loop bench found four ways in which it could print a figure that no run had made.

- The cycles runs' figures were built inside command substitutions in the lines that printed them. A step that failed inside such a substitution left an empty or partial number, and the line was printed all the same.
- The band and fit decks measured ring periods with `meas` in loops, one pass after another, into the same vectors. ngspice keeps a failed measurement's vector at its last value, so a band or tuning point whose edges were missing would have repeated the point before it.
- The cycles runs' corrections in millivolts and the filter's own charge took C1 and C2 at their nominal 42.2 and 3.5 pF at every corner, while the MIM capacitors move with the corner.
- The phase model's divider edge into the kit buffer that drives div was placed 150 ps, an assumed delay of that buffer, ahead of the divider delay from the characterisation.

## Fix

Every figure is first taken into a variable, checked to be a finite number, and only then printed, and a figure that is not a number stops the bench. The loop bench's first settling run with the checks stopped in this way on a lead of −1507 ps that its own ratio had turned into `--1507` for awk. Each ladmeas call writes to a file whose status is checked, and every figure line it gives is checked again as it is printed.

Each `meas` of the fit and divider decks is bounded with from and to to its own step, its vector is set to −1 before it, and the deck stops with an error when the result is missing or out of order. The band choice runs in the same deck as the tuning points, and the bench checks that each band it ran is slower than the one above and that the band kept is the nearest to word A.

The cycles runs take C1 and C2 from the characterisation's filter run at the corner, the values that the model uses. The corrections judged by the row loop_correction are charge ratios, in which C1 + C2 cancels, so the row's figures do not move. The millivolt figures and the filter's charge do.

The fit deck measures the kit buffer's delay at the corner, from an edge of the phase model's shape into the PFD and the wire load that div carries in the core. At tt it is 128.1 ps, so the phase model's divider edge had come 22 ps late.
