# Noise bench: the op command and a noise run reach different Newton points

## 1. Cause

With the filter drawn and the core simulated from its schematic (the filter's own configuration), the noise bench stopped at four of its six points with "the noise run solved another operating point than the checked one". At tt and 85 C the noise run's own point lay 39 uV from the op command's on vbg and vflt. Both are Newton points from the same node sets with the transient fallback off. Run twice, the op command lands on exactly the same point, and so does the noise analysis, but the two land 37 to 39 uV apart whatever the first-iteration setting of optran, because the noise analysis reaches its point by another path. With a reltol of 1e-4 both are within the solver's tolerance of vbg (about 100 uV). The check held them within 10 uV, so it passed or failed by the path that Newton took, which depends on which cells are extracted. A reltol of 1e-6 made the operating point fail on the filter resistor's body instead.

The filter resistors' added noise sources were also altered between the runs, so the two outputs' runs solved circuits with different resistor values.

## 2. Fix

Both filters' resistances are measured first and both added noise sources are set before any noise run. The first noise run's own point is the checked one: both filter nodes within 2 mV of their sources and the core and tap in their windows, as the op command's point was checked before. The second output's run then solves the same circuit and must land within 10 uV of it, on both outputs' nodes. The run without the added filter noise, which changes a resistor, comes last and is not held. At tt and 85 C on the filter's configuration the figures are 33.52 uV for VREF and 32.22 uV for VREF09.

## 3. Run that showed it

`signoff run signoff/rc_filter.toml`, then the deck of its tt and 85 C run from the run folder, with the distances printed, with repeated op commands, with each optran setting, and with a reltol of 1e-6.
