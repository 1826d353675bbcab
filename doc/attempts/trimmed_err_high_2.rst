trimmed_err_high, attempt 2: trim to an offset target
=====================================================

Row: trimmed_err_high of signoff/weldo.toml (at most 6 mV, mean + 3 sigma),
with trimmed_err_low (at least -6 mV, mean - 3 sigma) beside it.

Tried: trim each sample to three times VREF plus an offset that centres its
spread over line, load and temperature, so that both rows share the margin.
The codes were chosen again offline from the runs at tt of an earlier
version of the trim bench, which printed the output at every code tried
and at every point (16 of its 20 samples converged).

Result at tt, mean +/- 3 sigma:

- offset -2.3 mV: +6.10 / -6.36 mV, both rows missed;
- offset -2.0 mV: +6.20 / -5.98 mV, trimmed_err_high missed.

Analysis: centred, the 8 mV spread leaves about 2 mV on each side for three
sigma of the quantisation and the spread's own mismatch, and the
quantisation alone (sigma 0.7 mV) takes 2.1 mV. No offset holds both rows.
The bench was left trimming to three times VREF, the accuracy bench's
target.
