# Comparator output latch with no idle state

## Symptom

With EN low the comparator is not clocked, and the NOR set-reset latch behind its decision inverters had no defined state. In the `idle` bench (`benches/idle.sp`: `strongarm` and `iface` alone, EN low, CLK stopped, the logic outputs at their reset values, supply current averaged over 5 to 10 us of a transient) at slow_cold over 20 mismatch samples, with the reset device below disabled, 6 of the 20 samples drew 4,605 to 5,762 nA, against 3.57 to 3.59 nA for the other 14, with `cmp` up to 1.08 V. The latch had started half-way between its states, and the buffer in `iface` that reads `cmp` conducted through both its devices. The nominal sample drew 3.6 nA.

## Cause

While `cmpclk` is low both regenerating nodes are precharged high, so both latch inputs (`set` and `clear`) are low and the latch holds whatever it had. At power-up, or when an operating point lands on the latch's metastable point, nothing moves it. The state did not matter to the logic, which reads `cmp` only during the search, but the half-way level did matter to the supply current.

## Fix

`iface` now gives the comparator `cmp_idle`, the inverse of COMP_EN, and an NMOS in `cells/strongarm.spice` pulls `hold_q` low while it is high, so `cmp` rests low whenever the comparator is off. The NMOS is stronger than the two series PMOS of the latch's NOR gate, so it wins from either state. A matching device that is always off loads `hold_qb`, so both latch nodes see the same capacitance. The regenerating nodes and the decision inverters are unchanged.

With the fix the `idle` bench gave 3.57 to 3.60 nA over the same 20 samples at slow_cold (schematic), and `cmp` stayed at 0 V in every sample. The project row `comparator_idle` holds the current to 50 nA at slow_cold over 20 samples. That limit is about 14 times the leakage of the two cells there and about a hundredth of what a half-way latch drew, so the row separates the two cases with a wide margin on each side.

The `comparator` bench was rerun after the change (schematic): the nominal offset was -0.0125 mV at tt and slow_cold and +0.0125 mV at fast_hot, as before, and the sigma over 30 samples at tt was 0.98 mV (row `comparator_offset`, at most 2 mV), against 0.82 mV in the last whole run. The two new devices change the order in which the fixed seeds draw each device's mismatch, so the 30 samples are not the same draws as before; this was not checked further. The 30-sample run took 16 min 47 s of CPU time.
