# DAC gain error from the NMOS turnaround

## Symptom

The first dac7 used a plain NMOS one-to-one turnaround (two fingers of W=10u L=8u a side, weak inversion). The trim bench with ideal current sources in place of refloop gave a DAC full scale 2.6% high at tt, 1.6% low at slow_cold and 5% high at fast_hot. At fast_hot the step from code 0 to code 1 reached 0.578%, close to the 0.6% limit.

## Cause

The mirror side of the turnaround drains into dcas, which is VDD less the unit V_SG and the cascode offset, so it moves from 0.36 V (slow_cold) to 0.74 V (fast_hot). The diode side sits at its own V_GS of 0.29 to 0.38 V. The long weak-inversion device still changes its current by about 10% per volt of drain voltage, so the whole DAC gain followed the corner.

## Fix

The turnaround now runs near the zero-temperature-coefficient point (W=4u L=16u, V_GS 0.56 V at every corner; gm/ID 5.3 at tt, 4.5 at fast_hot and 6.6 at slow_cold from an operating point at 6 uA a finger, first written as 3.5) behind a wide-swing cascode of W=80u L=1u biased from the diode node itself. Both main devices see the same drain voltage, 0.25 to 0.43 V. The DAC full scale now lies 1.6% (tt, slow_cold) to 2.8% (fast_hot) below 127/182 I_R, a gain error that only narrows the range, and the largest step is 0.541% (tt), 0.542% (slow_cold) and 0.534% (fast_hot) with refloop in place. The self-biased PMOS cascode offset was reduced from 0.12 V to 0.1 V to keep dcas above 0.36 V at slow_cold, where the turnaround output still has 0.3% of headroom error. The headroom bench later found the turnaround's main device 3 mV below V_DSAT there at 1.08 V (doc/notes/cascode-headroom.md).
