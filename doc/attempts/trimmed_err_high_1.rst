trimmed_err_high, attempt 1: trim to three times VREF
=====================================================

Row: trimmed_err_high of signoff/weldo.toml, VOUT - 3 VREF after trim at
most 6 mV, mean + 3 sigma of 20 samples, at every corner.

Tried: the trim bench as built (benches/trim.py). Each mismatch sample is
trimmed to the code nearest three times VREF at 27 C, 3.3 V and 10 mA, and
that code is held over VIN 3.0 and 3.6 V, 0 and 20 mA and -40, 27 and
105 C.

Run: ``signoff sim signoff/weldo.toml trim --corner tt,ss_cold,ff_hot
--samples 20`` at commit a0a29cf, extracted core; the CI run at
commit 1856e33 gave the same 8.69 mV at tt.

Result: trimmed_err_max_mv 8.69 mV at tt (mean 6.27, sigma 0.81 mV), 8.23 mV
at ss_cold (6.14, 0.69) and 8.28 mV at ff_hot (6.18, 0.70). Missed.
trimmed_err_min_mv -4.17, -4.45 and -4.13 mV, met.

Analysis: one sample spreads 7.84 to 8.12 mV (mean of max - min) over line,
load and temperature. The load regulation from 0 to 20 mA gives about 4 mV
of it, and the hot, light-load end lies further above the trim point than
the full-load end lies below. The step of 2.6 mV leaves up to half a step at
the trim point, a sigma of about 0.7 mV that moves both ends together.
