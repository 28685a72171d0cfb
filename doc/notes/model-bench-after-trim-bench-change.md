# Model bench: two breaks from the benches it borrows from

**Seen.** In a full sign-off run after the trim bench's seeds came in, the model bench gave no value at any
corner: it stopped with "TypeError: 'bool' object is not iterable" in the trim bench's deck. With that mended,
its noise run stopped on "Error: no such plot named noise1".

**Cause.** The model bench builds its loop runs through the trim bench's deck and its noise run from the noise
bench's deck. The trim bench's deck now takes the tester temperatures as a list, and the model bench still
passed False for none. The noise bench keeps each noise run's own operating point (option keepopinfo), and
ngspice numbers all plots of a kind on one count, so the spectrum is no longer the plot noise1 that the model
bench named.

**Fix.** The model bench passes no tester temperatures, and writes the plot that the noise deck itself records
as its spectrum ($spectrum_plot). A test builds the model bench's loop deck through the trim bench's deck and
holds it to one sweep at the code asked for. After the fix, `signoff sim signoff/sitreftrim.toml model
--corner tt --samples 0` gave 0.053 mV for model_agreement and 0.048 mV for model09_agreement, and the model's
noise of 32.74 uVrms against 32.77 uVrms from .noise.
