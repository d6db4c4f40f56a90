# Core ground plane

## Symptom

The first drawing of the core returned every source to a solid Metal4 plate over the main array (84.7 um by 62 um), tapped by a via stack under each column on every tie rail, with the vss pin at the array centre. The kit's DRC deck, run by `signoff run signoff/core.toml --only drc,lvs`, reported one error, Slt.c.M4 (Metal4 wider than 30 um needs slits), at the plate.

## Cause

The kit allows no metal wider than 30 um without slits, and a plate that covers the array is about three times that in both directions.

## Fix

The plate became a mesh of Metal4 bars, 6 um wide along the five tie rails and 8 um wide over the five columns, which keeps every piece under 30 um and meets at the same via stacks. DRC is now clean. The worst difference between the output-to-master and the replica-to-master source voltages (drop_mv, from the resistor network that layout/core.py builds from the drawn geometry at the kit's typical sheet and via resistances) was 0.0065 mV with the plate and is 0.0065 mV with the mesh, against a budget of 0.2 mV. The mean source voltage of each device rose from about 0.17 mV to 0.19 mV, and that common part cancels between the devices.
