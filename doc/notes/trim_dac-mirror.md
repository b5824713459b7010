# trim_dac: reference leg without a current path

## 1. Failure

In the first trim DAC every code gave the same output and the supply current was 18 nA. The mirror line sat at 0 V.

## 2. Cause

The 1-fin device on NB and the degenerated mirror diode were both n-channel devices pulling the mirror node down, so nothing sourced the reference current into the diode.

## 3. Fix

The NB device now sinks its current from a 4-fin p-channel diode, and a 1-fin p-channel output sources a quarter of it into the n-channel diode. The 4:1 ratio keeps the reference legs at about 6 uA on NB_DAC.

## 4. Run

Scratch DC sweep of the trim DAC alone at tt, codes 0, +-1, +-2, +-31, +-32, +-63.
