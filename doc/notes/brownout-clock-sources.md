# Brownout bench: run time set by its clock sources

## Symptom

In the spec run of a clean clone of commit 7c3a577 each of the two brownout runs took about 1,520 s (slow_cold with the dip to 1.0 V, fast_hot with the dip to zero), against 520 to 620 s for the 80 us calibrations of the cal bench on the same machine, and close to signoff's 30-minute limit for a run. The slow_cold run stops at 40 us, half the cal bench's time.

## Cause

The bench's clock was two pulse sources in series: the calibration clock, which stops after 28 cycles, and a restart clock behind it, whose amplitude is zero unless the dip goes to zero. Copies of the slow_cold deck stopped at 4 us, with `rusage`, differed in one line only: with the series pair, the run was still going after 7 minutes; with the clock of the cal bench (one pulse source), it took 13,384 Newton iterations over 1,799 time points, as the cal deck did (13,138 over 1,651). Over the first 10 us the series pair had cost 119,859 iterations over 8,446 points, 14 a point against 5 in the cal deck. Moving EN from 1 us to 2 us, as in the cal bench, changed nothing. Why ngspice handles the pair so badly was not traced.

## Fix

The two pulse sources each drive a node of their own, and a b source sums them into the clock line. The 4 us copy then took 8,122 iterations over 1,619 points. `signoff sim signoff/startcal.toml brownout --corner slow_cold,fast_hot` on the extracted core gave the same figures as the spec run (dip to 1.0 V: code 77 and 0.1669% at slow_cold, code 26 and 0.2469% at fast_hot) in 499 s and 480 s, on a loaded machine.
