* ============================================================================
* driver.spice   Bench NRZ driver, DC-coupled at the lane's common mode
* ============================================================================

* BITS is the normalised pattern from the stimulus file: +1 for a one, -1 for
* a zero and 0 for differential zero, so a pattern that starts at 0 holds both
* legs at cm for the operating point. Edges come from the pattern's own ramps.
.subckt driver BITS OUTP OUTN REF cm=0.504 vppd=0.5 cpad=200f

* Common mode
Vcm    CM   REF  {cm}

* Open-circuit swing of vppd per leg, so vppd differential into a matched load
Ep     EP   CM   BITS REF {vppd/2}
En     EN   CM   BITS REF {-vppd/2}

* Source impedance and pads
Rp     EP   OUTP 50
Rn     EN   OUTN 50
Cp     OUTP REF  {cpad}
Cn     OUTN REF  {cpad}
.ends
