* ============================================================================
* standins.spice   behavioural stand-ins for lane bring-up only
* ============================================================================
* The signed-off lane never includes this file: the lane bench reads the
* netlisted schematics. Each stand-in keeps the ports of its leaf cell.

.model sbridge_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model sbridge_dac dac_bridge (out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model sdff d_dff (clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model sinv d_inverter (rise_delay=3p fall_delay=3p)
.model sbuf d_buffer (rise_delay=4p fall_delay=4p)
.model sxor d_xor (rise_delay=1p fall_delay=1p)

* ----------------------------------------------------------------------------
* Analog front end
* ----------------------------------------------------------------------------

.subckt rx_term RXP RXN VCM VDD VSS
Rp     RXP VCM  50
Rn     RXN VCM  50
Cp     RXP VSS  200f
Cn     RXN VSS  200f
Rtop   VDD VCM  2.8k
Rbot   VCM VSS  7.2k
Cvcm   VCM VSS  5p
.ends rx_term

.subckt rx_bias IREF NB_CTLE NB_SUM NB_DAC NB_ERR VDD VSS
Riref  IREF VSS 13k
Rc     NB_CTLE VSS 10k
Bc     NB_CTLE VSS I=-0.33/10k
Rs     NB_SUM VSS 10k
Bs     NB_SUM VSS I=-0.33/10k
Rd     NB_DAC VSS 10k
Bd     NB_DAC VSS I=-0.33/10k
Re     NB_ERR VSS 10k
Be     NB_ERR VSS I=-0.40/10k
.ends rx_bias

* zero 2.5 GHz, poles 8 and 20 GHz, DC gain -6 dB
.subckt ctle INP INN OUTP OUTN NB VDD VSS
Ein    a VSS INP INN 1
R1     a b 1k
C1     a b {1/(6.2832*2.5e9*1k)}
R2     b VSS 1k
Gp     VSS OUTP b VSS {1/200}
Gn     VSS OUTN b VSS {-1/200}
Rlp    OUTP xp 200
Rln    OUTN xp 200
Vcm    xp VSS 0.55
Clp    OUTP VSS {1/(6.2832*20e9*200)}
Cln    OUTN VSS {1/(6.2832*20e9*200)}
.ends ctle

.subckt summer INP INN OUTP OUTN NB VDD VSS
Rlp    VDD OUTP 250
Rln    VDD OUTN 250
Gp     OUTP VSS cur='0.5m - 6.4m*(V(INP)-V(INN))/2'
Gn     OUTN VSS cur='0.5m + 6.4m*(V(INP)-V(INN))/2'
Clp    OUTP VSS 25f
Cln    OUTN VSS 25f
.ends summer

.subckt tap_dac OUTP OUTN D DB S5 S4 S3 S2 S1 S0 NB VDD VSS
Bmag   mag VSS V='(V(S0)>vdd/2) + 2*(V(S1)>vdd/2) + 4*(V(S2)>vdd/2) + 8*(V(S3)>vdd/2) + 16*(V(S4)>vdd/2)'
Bsgn   sgn VSS V='((V(S5)>vdd/2) == (V(D)>vdd/2)) ? -1 : 1'
Gp     OUTP VSS cur='100u + V(sgn)*V(mag)*3u'
Gn     OUTN VSS cur='100u - V(sgn)*V(mag)*3u'
.ends tap_dac

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------

.subckt trim_dac TRP TRN C6 C5 C4 C3 C2 C1 C0 NB VDD VSS
Bmag   mag VSS V='(V(C0)>vdd/2) + 2*(V(C1)>vdd/2) + 4*(V(C2)>vdd/2) + 8*(V(C3)>vdd/2) + 16*(V(C4)>vdd/2) + 32*(V(C5)>vdd/2)'
Bstep  step VSS V='(V(NB) > 0.36) ? 3.5m : 1.5m'
Bp     TRP VSS V='0.35 + 0.5*V(step)*V(mag)*((V(C6)>vdd/2) ? -1 : 1)'
Bn     TRN VSS V='0.35 - 0.5*V(step)*V(mag)*((V(C6)>vdd/2) ? -1 : 1)'
.ends trim_dac

.subckt slicer INP INN TRP TRN CK QP QN VDD VSS
Bcmp   cmp VSS V='(V(INP)-V(INN)-(V(TRP)-V(TRN))) > 0 ? vdd : 0'
Aadc   [cmp CK] [dcmp dck] sbridge_adc
Aff    dcmp dck NULL NULL dq dqb sdff
Adac   [dq dqb] [q qb] sbridge_dac
Bqp    QP VSS V='V(CK) > vdd/2 ? V(q) : vdd'
Bqn    QN VSS V='V(CK) > vdd/2 ? V(qb) : vdd'
.ends slicer

.subckt sr_latch SB RB Q QB VDD VSS
Bst    VSS s I='1m*((V(SB)<vdd/2)*(vdd-V(s)) - (V(RB)<vdd/2)*V(s))'
Cs     s VSS 1f
Rs     s VSS 1g
Eq     Q VSS s VSS 1
Bqb    QB VSS V='vdd - V(s)'
.ends sr_latch

.subckt sel_mux A AB B BB SEL CK FP FM Y H HB VDD VSS
Bsl    VSS sl I='1m*(V(SEL)-V(sl))*(V(CK)>vdd/2)'
Csl    sl VSS 1f
Rsl    sl VSS 1g
Bm     m VSS V='(V(FP)>vdd/2) ? V(A) : ((V(FM)>vdd/2) ? V(B) : ((V(sl)>vdd/2) ? V(A) : V(B)))'
Bh     VSS h I='1m*(V(m)-V(h))*(V(CK)<vdd/2)'
Ch     h VSS 1f
Rh     h VSS 1g
Ey     Y VSS h VSS 1
* DAC drive: select latched while CK is low, candidates passed unheld
Bsd    VSS sd I='1m*(V(SEL)-V(sd))*(V(CK)<vdd/2)'
Csd    sd VSS 1f
Rsd    sd VSS 1g
Bd     H VSS V='(V(FP)>vdd/2) ? V(A) : ((V(FM)>vdd/2) ? V(B) : ((V(sd)>vdd/2) ? V(A) : V(B)))'
Bdb    HB VSS V='vdd - V(H)'
.ends sel_mux

* ----------------------------------------------------------------------------
* Clocks and demux
* ----------------------------------------------------------------------------

.subckt clk_buf CKP CKN CK0 CK180 VDD VSS
Bc     c VSS V='(V(CKP)-V(CKN)) > 0 ? vdd : 0'
Rc     c CK0 1k
Cc     CK0 VSS 10f
Bb     cb VSS V='(V(CKP)-V(CKN)) > 0 ? 0 : vdd'
Rb     cb CK180 1k
Cb     CK180 VSS 10f
.ends clk_buf

.subckt clk_div CK CK2 CK2B CK4 VDD VSS
Aadc   [CK] [dck] sbridge_adc
Ad2    d2b dck NULL NULL d2 d2b sdff
Ad4    d4b d2 NULL NULL d4 d4b sdff
Adac   [d2 d2b d4] [CK2 CK2B CK4] sbridge_dac
.ends clk_div

.subckt demux4 D CK2 CK4 Q0 Q1 Q2 Q3 VDD VSS
Aadc   [D CK2 CK4] [dd dck2 dck4] sbridge_adc
Adel   dck2 dck2d sbuf
Aedge  [dck2 dck2d] edge sxor
As0    dd edge NULL NULL s0 NULL sdff
As1    s0 edge NULL NULL s1 NULL sdff
As2    s1 edge NULL NULL s2 NULL sdff
As3    s2 edge NULL NULL s3 NULL sdff
Ap0    s3 dck4 NULL NULL p0 NULL sdff
Ap1    s2 dck4 NULL NULL p1 NULL sdff
Ap2    s1 dck4 NULL NULL p2 NULL sdff
Ap3    s0 dck4 NULL NULL p3 NULL sdff
Adac   [p0 p1 p2 p3] [Q0 Q1 Q2 Q3] sbridge_dac
.ends demux4
