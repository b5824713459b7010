# Lane: 1:2 stage in d_cosim gave wrong words

## Failure

The lane with behavioural stand-ins compared 320 bits with 79 errors, all in
the upper byte of each word, while DOUT sampled at the falling edges of CK1G75
matched the sent PRBS-7 without error.

## Cause

Three properties of ngspice's `d_cosim` with Icarus (`ivlng`), none of which
it reports:

1. The nodes of a vector port are taken from its most significant bit down,
   so `[DOUT0 ... DOUT7]` reached `dout[7:0]` reversed, and the output words
   came back reversed too.
2. The model's `delay` parameter defaults to 1 ns, so every output of the
   logic appeared 1 ns after its clock edge.
3. A reset that is low at time zero gives the logic no falling edge, so the
   registers stayed unknown.

## Fix

The lane bench lists vector nodes from the most significant bit down, sets
`delay=1e-12` on the `d_cosim` model and drives RSTN high, then low after
50 ps, then high. The stand-in lane then compared 320 bits with no error
(`benches/lane.py` on `spice/bringup/standins.spice`, tt).
