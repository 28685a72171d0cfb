# Line bench: Newton through the second filter's resistor body

**Seen.** In a full sign-off run the line bench gave no value at ss_cold: ngspice printed "Error: 8.35338e+181,
2 out of range for ^ in line b.xdut.xbody.xfilt09.xr4.brbody", and signoff voids a run that prints an error,
although gmin stepping then finished the point.

**Cause.** The bench took its operating point from a 300 us power-up transient with the bypasses open and,
where the first filter's node was off, solved it again by Newton iteration from there. It checked only the first
filter. The second filter's res_xhigh_po body had ended the transient on a false state, and the Newton solution
from it ran the body's voltage-coefficient expression out of range (the note on numerical failures after small
netlist changes describes the same path in the first filter).

**Fix.** The line bench runs through checked_op.py like the noise, supply rejection, loop and bypass benches:
a transient with the bypasses closed sets every node, the deck solves a plain Newton point at 1.62 V with the
transient fallback off, checks both filter nodes, and solves the point at 1.98 V by Newton from it.
`signoff sim signoff/sitreftrim.toml line --corner ss_cold --samples 0` then gave 0.134 mV, with no error
line. The old bench's 0.156 mV at that corner held 0.021 mV of filter-node move, the mark of a point that had
not settled; the new one gives 0.0000004 mV there.

**Same change in the leakage bench.** The leakage bench had the same transient-then-Newton path, and signoff
noted that one of its points converged only by ngspice's transient fallback. It now runs through checked_op.py
too, solving the open-bypass point by Newton from the closed one: `signoff sim signoff/sitreftrim.toml leakage
--corner ff_hot --samples 0` gave a shift of 7.88 uV, against 7.92 uV from the transient path.
