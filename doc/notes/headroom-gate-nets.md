# Headroom bench after the pin buffers

## Symptom

In the clean-clone CI run of commit 6c50a71 the headroom bench printed `error: node reading missing at run 1.08 V` at tt, slow_cold and fast_hot, and the headroom and master_offset rows gave no value.

## Cause

The bench reads the DAC's switch-gate levels to know which units carry current. It read them as the top-level nets b0 to b6. Once iface drove CODE[6:0] and DONE from buffers of their own, the switch gates became internal nets of `startcal_analog`, and the top-level names no longer existed. The bench's reading check caught the missing value and printed no figure, as it should.

## Fix

The bench reads `xdut.b0` to `xdut.b6`. `signoff sim signoff/startcal.toml headroom` on commit 9ab3a03 (extracted core) gave a least margin of 52.46, 52.48 and 53.34 mV and a master drain offset of 0.058, 0.048 and 0.052 mV at tt, slow_cold and fast_hot, the figures of the run of 4f373d7 before the pin buffers.
