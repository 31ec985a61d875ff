# Test cases

## 1 Recorded pad waveform

`eye_2g_ss_hot.txt` is the pad of the eye_2g bench (PRBS7 at 2 Gb/s into 1 pF) at the ss_hot corner, from
`signoff sim signoff/leeward.toml eye_2g --corner ss_hot -j 2` on commit 9cf8172. The stretch from 20 to 80 ns of the
run's `pad.txt` was resampled on a 10 ps grid by linear interpolation, and the voltages were rounded to 0.1 mV. The
whole run has 38 of its 222 bits wrong and this stretch 20 of 120, because lone 1s and lone 0s do not reach the pad.
