* ============================================================================
* channel_lossless.spice   Ideal 50 ohm lines of 40 ns, each leg
* ============================================================================

* Each leg is a lossless line on the shared reference, as in the bench
* channel, with a flight far beyond 12 ns.
.subckt channel INP INN OUTP OUTN REF
Tp  INP REF OUTP REF z0=50 td=40n
Tn  INN REF OUTN REF z0=50 td=40n
.ends
