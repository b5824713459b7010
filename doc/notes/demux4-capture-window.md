# demux4: odd stream captured one bit early

## What failed

With CK2 23 ps after CK0 at tt, the demux bench read 5 wrong bits of 128, all
in the odd streams and all on the CK2 rising edge. A sweep of the time at
which a decision appears showed that the demux passed only when the odd
decision arrived at least 12 ps before the CK2 rise, so the window sat 10 ps
early against the mux output, which changes 5 ps to 13 ps after the CK0 fall.

## Cause

The capture flops have a 1-fin C2MOS master input, to keep the load on the
mux output low. The master node needs about 25 ps at tt to settle before the
master closes, so the effective sampling instant of a rising-edge capture is
well before its clock edge, while the falling-edge capture samples later
through the local CK2N inverter.

## Fix

Five inverters between the divide-by-2 flop and CK2, with weak p-channel
devices on the rising path, put the CK2 rise 53 ps and the local CK2N rise
53 ps after CK0 at tt (72 ps at ss, 42 ps at ff). The sweep then passes for
decisions appearing 40 ps to 100 ps after the sampling edge at tt, against
the 78 ps to 81 ps of the mux.

## Runs

`benches/blocks/demux.sp` at tt, ss and ff, and scratch copies with the
decision time swept in 5 ps to 10 ps steps.
