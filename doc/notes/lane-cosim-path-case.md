# lane: the 1:2 stage did not load in a clean clone

## 1. Failure

In the sign-off run of a clean clone whose folder name held capitals, every
lane run ended with "Unable to open input file" for `rx_deser2.vvp`, after
the whole transient. The lane compared no word, while runs by hand under
`/work/main` had compared 400 bits.

## 2. Cause

ngspice lowers the case of a string parameter of a `.model` line, so the
absolute path of the Icarus image in the `d_cosim` model's `sim_args` named a
folder that did not exist.

## 3. Fix

The image is compiled into the run folder, where ngspice runs, and
`sim_args` names it without a folder. A deck in a folder with capitals in its
path loaded it and ran (`/tmp/CapTest`, by hand).
