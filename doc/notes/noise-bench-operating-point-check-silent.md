# Noise bench: an operating-point check that could not fail

**Seen.** The noise bench holds the operating point of each noise run against the checked one, which it keeps
in another plot. Its log ended with "Warning from checkvalid: vector {op1}.vbg_checked is not available or has
zero length", once for each output.

**Cause.** The check read the other plot's vectors inside the condition of an 'if'. ngspice does not resolve
such a vector there: it warns and takes the condition as false, so the check passed whatever the noise run
solved. A three-line deck showed it: with v(b) at 1.0 V against 0.5 V kept in the first plot, the 'if' took
the branch of equal values.

**Fix.** Each distance is first a vector of the current plot (let), and the 'if' compares those. The check is
a measure block of the noise deck, and its tests splice it into a divider with the macro's node names: the
same point and a 4 uV move pass, a 5 mV move of the core node and a 50 uV move of the filter node alone stop
the run. With the check working, `signoff sim signoff/sitreftrim.toml noise --corner tt --samples 0` passed at
both temperatures with the same figures as before.
