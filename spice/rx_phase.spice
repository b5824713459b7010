* ============================================================================
* rx_phase.spice   one half-rate phase of the receiver lane
* ============================================================================

.subckt rx_phase INP INN CK SELIN Y CK2 CK4
+ D0 D1 D2 D3 E0 E1 E2 E3
+ TA6 TA5 TA4 TA3 TA2 TA1 TA0
+ TB6 TB5 TB4 TB3 TB2 TB1 TB0
+ TE6 TE5 TE4 TE3 TE2 TE1 TE0
+ H5 H4 H3 H2 H1 H0
+ O5 O4 O3 O2 O1 O0
+ FP FM NB_SUM NB_DAC NB_ERR VDD VSS

* summer with the direct second tap and the offset DAC
Xsum     INP INN SP SN NB_SUM VDD VSS                              summer
Xh2      SP SN H HB H5 H4 H3 H2 H1 H0 NB_DAC VDD VSS                  tap_dac
Xos1     SP SN VDD VSS O5 O4 O3 O2 O1 O0 NB_DAC VDD VSS               tap_dac
Xos2     SP SN VDD VSS O5 O4 O3 O2 O1 O0 NB_DAC VDD VSS               tap_dac

* data slicers at +h1 and -h1, error slicer at the data level
Xsa      SP SN TAP TAN CK AQP AQN VDD VSS                          slicer
Xta      TAP TAN TA6 TA5 TA4 TA3 TA2 TA1 TA0 NB_DAC VDD VSS                    trim_dac
Xsb      SP SN TBP TBN CK BQP BQN VDD VSS                          slicer
Xtb      TBP TBN TB6 TB5 TB4 TB3 TB2 TB1 TB0 NB_DAC VDD VSS                    trim_dac
Xse      SP SN TEP TEN CK EQP EQN VDD VSS                          slicer
Xte      TEP TEN TE6 TE5 TE4 TE3 TE2 TE1 TE0 NB_ERR VDD VSS                    trim_dac_err

* decisions held for two UI
Xla      AQN AQP A AB VDD VSS                                      sr_latch
Xlb      BQN BQP B BB VDD VSS                                      sr_latch
Xle      EQN EQP ED EDB VDD VSS                                    sr_latch

* unrolled first tap: the other phase's decision picks a candidate, and
* H and HB carry the decision to the second-tap DAC ahead of the held Y
Xmux     A AB B BB SELIN CK FP FM Y H HB VDD VSS                   sel_mux

* The error decision passes a second mux, forced to A, so that it reaches
* the demux with the same hold timing as the data decision.
Xmuxe    ED EDB ED EDB VDD CK VDD VSS EY EH EHB VDD VSS            sel_mux

* 1:4 demux of data and error
Xdmd     Y CK2 CK4 D0 D1 D2 D3 VDD VSS                             demux4
Xdme     EY CK2 CK4 E0 E1 E2 E3 VDD VSS                            demux4
.ends rx_phase
