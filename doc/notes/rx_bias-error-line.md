# rx_bias error slicer line

## What failed

1. NB_ERR was first drawn as an nmos mirror of IREF into an nmos diode. Both
   devices sink current, so the operating point had no current in either.
2. With a pmos mirror of single devices (3 fins into 7 fins) the error diode
   carried 11.4 uA at ss and 12.7 uA at ff against 11.7 uA.

## Cause

The pmos diode and its mirror sit at drain voltages 50 mV apart at ss and ff,
in opposite directions, and a 20 nm device has little output resistance.

## Fix

The pmos diode and mirror are each two devices in series (6 and 14 fins). The
error diode now carries 11.9 uA at tt, 11.6 uA at ss and 12.4 uA at ff. The
remaining error at ff comes from the 5 uA nmos branch, whose drain sits 0.1 V
above the reference diode.

## Runs

Scratch operating points of `rx_bias` at tt, ss and ff.
