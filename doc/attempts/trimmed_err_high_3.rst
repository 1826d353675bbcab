trimmed_err_high, attempt 3: halve the load regulation
======================================================

Row: trimmed_err_high of signoff/weldo.toml (at most 6 mV, mean + 3 sigma).

Tried: the largest term of the spread is the load regulation, set by the
loop gain. Stage 1's gain was doubled by doubling XRG, the rppd across its
mirror, from 719.7 um to 1439.4 um in netlist/weldo_ea.spice, and the trim
bench run on the schematic at tt with 20 samples.

Result: trimmed_err_max_mv 6.99 mV at tt, still missed. The phase margin at
0.47 uF and 20 mA fell from 63.5 to 33.1 degrees, and to 29.5 degrees at
trim code -16, against the 45 degree limit of phase_margin. The change was
not kept.

Analysis: stage 1's gain sits inside the loop whose margin is already set by
the output pole and the n1 and VG poles, so the loop gain cannot rise
enough to remove the load term without a new compensation, and the
quantisation sigma of 0.7 mV stays. A finer step needs a sixth TRIM bit,
which the plan does not have.
