* ============================================================================
* rx_lane.spice   Bantra receiver lane, pads to 1.75 GHz demux outputs
* ============================================================================

.subckt rx_lane RXP RXN CKP CKN IREF VDD VSS
+ TRIM_EA[6] TRIM_EA[5] TRIM_EA[4] TRIM_EA[3] TRIM_EA[2] TRIM_EA[1] TRIM_EA[0]
+ TRIM_EB[6] TRIM_EB[5] TRIM_EB[4] TRIM_EB[3] TRIM_EB[2] TRIM_EB[1] TRIM_EB[0]
+ TRIM_EE[6] TRIM_EE[5] TRIM_EE[4] TRIM_EE[3] TRIM_EE[2] TRIM_EE[1] TRIM_EE[0]
+ TRIM_OA[6] TRIM_OA[5] TRIM_OA[4] TRIM_OA[3] TRIM_OA[2] TRIM_OA[1] TRIM_OA[0]
+ TRIM_OB[6] TRIM_OB[5] TRIM_OB[4] TRIM_OB[3] TRIM_OB[2] TRIM_OB[1] TRIM_OB[0]
+ TRIM_OE[6] TRIM_OE[5] TRIM_OE[4] TRIM_OE[3] TRIM_OE[2] TRIM_OE[1] TRIM_OE[0]
+ H2_E[5] H2_E[4] H2_E[3] H2_E[2] H2_E[1] H2_E[0]
+ H2_O[5] H2_O[4] H2_O[3] H2_O[2] H2_O[1] H2_O[0]
+ OS_E[5] OS_E[4] OS_E[3] OS_E[2] OS_E[1] OS_E[0]
+ OS_O[5] OS_O[4] OS_O[3] OS_O[2] OS_O[1] OS_O[0]
+ FP FM
+ DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0]
+ EOUT[7] EOUT[6] EOUT[5] EOUT[4] EOUT[3] EOUT[2] EOUT[1] EOUT[0]
+ CK1G75

* termination, bias and CTLE
Xterm    RXP RXN VCM VDD VSS                                       rx_term
Xbias    IREF NB_CTLE NB_SUM NB_DAC NB_ERR VDD VSS                 rx_bias
Xctle    RXP RXN CP CN NB_CTLE VDD VSS                             ctle

* clocks
Xclk     CKP CKN CK0 CK180 VDD VSS                                 clk_buf
Xdiv     CK0 CK2 CK2B CK1G75 VDD VSS                               clk_div

* even phase on CK0, odd phase on CK180
Xeven    CP CN CK0 YO YE YEB CK2 CK1G75
+        DOUT[0] DOUT[2] DOUT[4] DOUT[6] EOUT[0] EOUT[2] EOUT[4] EOUT[6]
+        TRIM_EA[6] TRIM_EA[5] TRIM_EA[4] TRIM_EA[3] TRIM_EA[2] TRIM_EA[1] TRIM_EA[0]
+        TRIM_EB[6] TRIM_EB[5] TRIM_EB[4] TRIM_EB[3] TRIM_EB[2] TRIM_EB[1] TRIM_EB[0]
+        TRIM_EE[6] TRIM_EE[5] TRIM_EE[4] TRIM_EE[3] TRIM_EE[2] TRIM_EE[1] TRIM_EE[0]
+        H2_E[5] H2_E[4] H2_E[3] H2_E[2] H2_E[1] H2_E[0]
+        OS_E[5] OS_E[4] OS_E[3] OS_E[2] OS_E[1] OS_E[0]
+        FP FM NB_SUM NB_DAC NB_ERR VDD VSS
+        rx_phase
Xodd     CP CN CK180 YE YO YOB CK2 CK1G75
+        DOUT[1] DOUT[3] DOUT[5] DOUT[7] EOUT[1] EOUT[3] EOUT[5] EOUT[7]
+        TRIM_OA[6] TRIM_OA[5] TRIM_OA[4] TRIM_OA[3] TRIM_OA[2] TRIM_OA[1] TRIM_OA[0]
+        TRIM_OB[6] TRIM_OB[5] TRIM_OB[4] TRIM_OB[3] TRIM_OB[2] TRIM_OB[1] TRIM_OB[0]
+        TRIM_OE[6] TRIM_OE[5] TRIM_OE[4] TRIM_OE[3] TRIM_OE[2] TRIM_OE[1] TRIM_OE[0]
+        H2_O[5] H2_O[4] H2_O[3] H2_O[2] H2_O[1] H2_O[0]
+        OS_O[5] OS_O[4] OS_O[3] OS_O[2] OS_O[1] OS_O[0]
+        FP FM NB_SUM NB_DAC NB_ERR VDD VSS
+        rx_phase
.ends rx_lane
