* ============================================================================
* channel.spice   Bench channel, FR4 traces and twinax as RLGC ladders
* ============================================================================

* ----------------------------------------------------------------------------
* Loss corner
* ----------------------------------------------------------------------------

* Every loss term is split evenly between the series arm (R-L pair) and the
* shunt arm (its R-C dual), so a cell keeps Zs/Yp = z0^2 at every frequency.
* The 50 ps ladder carries a whole section's loss and still stays a matched
* 50 ohm line, which a one-sided split would not.
.subckt channel_corner SA SB M REF corner=1e9 rskin=0 cdiel=0 z0=50
.param wc    = {6.283185307*corner}
.param rpair = {rskin + z0*z0*wc*cdiel}
.param lpair = {rskin/wc + z0*z0*cdiel}

Rpair  SA SB  {rpair}
Lpair  SA SB  {lpair}
Rdual  M  D   {z0*z0/rpair}
Cdual  D  REF {lpair/(z0*z0)}
.ends

* ----------------------------------------------------------------------------
* Ladder cell
* ----------------------------------------------------------------------------

* Three corners a cell, two decades apart from 1 MHz to 1 THz. The 20 cells
* of a section offset their corners by a twentieth of that step, so the
* section sees ten corners a decade. Skin resistance then rises smoothly as
* sqrt(f) and dielectric conductance as f.
.subckt channel_cell A B REF rdc=0 rs1g=0 tand=0 tdelay=1n offset=0
.param z0     = 50
.param ncell  = 20
.param tcell  = 2.5p
.param ratio  = 100
.param spread = {ln(ratio)/3.141592654}
.param rbase  = {rs1g/(2*ncell)*sqrt(2)*spread}
.param cbase  = {(tdelay/z0)*tand/ncell*spread}
.param f0     = {1e6*pow(ratio, offset)}
.param f1     = {f0*ratio}
.param f2     = {f1*ratio}

Lin    A  S0  {z0*tcell/2}
Rdc    S0 S1  {rdc/ncell}
X0     S1 S2 M REF channel_corner corner={f0} rskin={rbase*sqrt(f0/1e9)} cdiel={cbase}
X1     S2 S3 M REF channel_corner corner={f1} rskin={rbase*sqrt(f1/1e9)} cdiel={cbase}
X2     S3 M  M REF channel_corner corner={f2} rskin={rbase*sqrt(f2/1e9)} cdiel={cbase}
Cline  M  REF {tcell/z0}
Lout   M  B   {z0*tcell/2}
.ends

* ----------------------------------------------------------------------------
* Section
* ----------------------------------------------------------------------------

* rs1g is the skin resistance at 1 GHz, tdelay the section's delay at high
* frequency. The ladder holds 50 ps of it and the lossless line the rest.
.subckt channel_section A B REF rdc=0 rs1g=0 tand=0 tdelay=1n
X1  A    N1   REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.00
X2  N1   N2   REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.05
X3  N2   N3   REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.10
X4  N3   N4   REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.15
X5  N4   N5   REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.20
X6  N5   N6   REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.25
X7  N6   N7   REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.30
X8  N7   N8   REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.35
X9  N8   N9   REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.40
X10 N9   N10  REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.45
X11 N10  N11  REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.50
X12 N11  N12  REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.55
X13 N12  N13  REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.60
X14 N13  N14  REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.65
X15 N14  N15  REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.70
X16 N15  N16  REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.75
X17 N16  N17  REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.80
X18 N17  N18  REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.85
X19 N18  N19  REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.90
X20 N19  N20  REF channel_cell rdc={rdc} rs1g={rs1g} tand={tand} tdelay={tdelay} offset=0.95
T1  N20  REF B REF z0=50 td={tdelay-50p} rel=10
.ends

* ----------------------------------------------------------------------------
* Sections
* ----------------------------------------------------------------------------

* FR4 stripline, 15 cm at 6.7 ns/m, 5.0 dB at 7 GHz (2.1 skin, 2.9 dielectric)
.subckt channel_fr4 A B REF
X1  A B REF channel_section rdc=0.60 rs1g=9.06  tand=0.015  tdelay=1.005n
.ends

* Twinax, 1 m at 4.3 ns/m, 4.0 dB at 7 GHz (3.3 skin, 0.7 dielectric)
.subckt channel_twinax A B REF
X1  A B REF channel_section rdc=0.35 rs1g=14.54 tand=0.0008 tdelay=4.300n
.ends

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------

* Each leg is a 50 ohm line on the shared reference (odd mode only).
.subckt channel INP INN OUTP OUTN REF
XP1  INP  P1   REF channel_fr4
XP2  P1   P2   REF channel_twinax
XP3  P2   OUTP REF channel_fr4

XN1  INN  M1   REF channel_fr4
XN2  M1   M2   REF channel_twinax
XN3  M2   OUTN REF channel_fr4
.ends
