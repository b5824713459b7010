# ngspice input traps met on the channel benches

## What failed

1. `V1 a 0 pwl file="p.txt"` stops ngspice 45 with "parameter value out of
   range or the wrong type". The bench patterns are therefore written by
   `measure/stimulus.py` as a whole PWL source card and included.
2. `ac lin 5000 10M 50G` swept from 0.01 Hz, because `M` is milli. The FFT
   grid check in `measure/channel.py` raised on the uneven grid. Megahertz
   must be written `meg`.
3. `ac lin 2 3.5G 7G` gives a single point at 3.5 GHz. The channel bench
   sweeps three points (3.5, 7 and 10.5 GHz) instead.
4. `pi` is not defined in subcircuit parameter expressions, and an instance
   parameter that shares its name with a parameter of the calling subcircuit
   (`rskin={rskin*...}`) can't be resolved. The channel cell writes 2*pi as a
   number and names its own parameters `rbase` and `cbase`.
5. A vector made by `let` in the operating-point plot is not visible after a
   `tran`, and `meas ... when vd=half` can't use a vector as the level. The
   bench copies the settled level into a shell variable with `set` and passes
   it as `$half`.

## Runs

Each was found on the first run of the scratch decks for `benches/channel.sp`
and `tests/cases/channel_pulse.sp` with ngspice 45 in batch mode.
