# rx_deser2: asynchronous-reset flops left unmapped

## What failed

The first synthesis of rx_deser2 stopped in `check -assert` with 33 undriven
wires (every DATA and ERR bit and CK875). The log showed
"unmapped dff/dlatch cell: $_DFF_NN0_" after `dfflibmap`.

## Cause

The only ASAP7 flop with an asynchronous reset, DFFASRHQNx1, has both set and
reset and a rising clock. `dfflibmap` found it for $_DFFSR_PNN_ but did not
convert the falling-clock flop with reset to it. Without `read_liberty -lib`
the mapped cells also had no port directions, so `check` saw their outputs as
undriven.

## Fix

The script reads the Liberty files as cell libraries first and runs
`dfflegalize` to $_DFFSR_PNN_, $_DFF_P_ and $_DFF_N_ before `dfflibmap`. The
result is 49 DFFASRHQNx1 and 99 gates, and the netlist gives the same words
as the RTL in Icarus.

## Runs

`make synth` and a scratch Icarus testbench of the RTL and of the netlist on
the flow's cell models.
