# Supply change through the DAC turnaround

## Symptom

With the regulated master, the supply bench (outputs at the frozen code, supply from 1.08 to 1.32 V) gave a change of 0.475% at tt, 0.791% at slow_cold and 0.228% at fast_hot on the schematic, against 1% allowed. Before the master was regulated, the same bench gave 0.044 to 0.110% on the extracted core (clean-clone CI run of commit 384a6aa).

## Cause

The NMOS turnaround of dac7 drains into the reference diode's node dg, which sits one PMOS V_SG below VDD. A supply step of 0.24 V therefore moves the turnaround's drain by the same amount, and its current follows through g_ds. In a single-device operating point at slow_cold, a W=5u L=16u finger at 3 uA gave 2.5% more current from V_DS 0.5 to 0.74 V, and a finger of twice the length still 2.1%, so length alone does not remove it.

## Attempt: cascodes on NCAS

NMOS cascodes with their gates on NCAS were put in the turnaround's three mirror fingers (W=40u L=0.5u, 4 fingers) and in its leg finger (W=12u L=0.5u). The supply change fell to 0.075% (tt), 0.088% (slow_cold) and 0.050% (fast_hot). The headroom bench at 1.08 V then found the leg cascode 36.0 mV below V_DSAT at fast_hot and 8.2 mV below at tt, and the mirror cascode at 47.4 mV at fast_hot, because the stack of PMOS unit, PMOS cascode, NMOS cascode and NMOS turnaround needs about 0.86 V of V_DSAT alone and the leg drains 0.09 V below dg. All figures are from `signoff sim` on the schematic.

## Fix

The cascodes were taken out again. The uncascoded turnaround meets the supply row with 0.2% to spare at slow_cold, while the headroom row cannot be met with the cascodes in. The supply figure stays as in the first paragraph.
