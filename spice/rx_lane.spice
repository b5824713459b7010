* ============================================================================
* rx_lane.spice   Bantra receiver lane, pads to 1.75 GHz demux outputs
* ============================================================================

.subckt rx_lane RXP RXN CKP CKN IREF VDD VSS
+ TRIM_EA6 TRIM_EA5 TRIM_EA4 TRIM_EA3 TRIM_EA2 TRIM_EA1 TRIM_EA0
+ TRIM_EB6 TRIM_EB5 TRIM_EB4 TRIM_EB3 TRIM_EB2 TRIM_EB1 TRIM_EB0
+ TRIM_EE6 TRIM_EE5 TRIM_EE4 TRIM_EE3 TRIM_EE2 TRIM_EE1 TRIM_EE0
+ TRIM_OA6 TRIM_OA5 TRIM_OA4 TRIM_OA3 TRIM_OA2 TRIM_OA1 TRIM_OA0
+ TRIM_OB6 TRIM_OB5 TRIM_OB4 TRIM_OB3 TRIM_OB2 TRIM_OB1 TRIM_OB0
+ TRIM_OE6 TRIM_OE5 TRIM_OE4 TRIM_OE3 TRIM_OE2 TRIM_OE1 TRIM_OE0
+ H2_E5 H2_E4 H2_E3 H2_E2 H2_E1 H2_E0
+ H2_O5 H2_O4 H2_O3 H2_O2 H2_O1 H2_O0
+ OS_E5 OS_E4 OS_E3 OS_E2 OS_E1 OS_E0
+ OS_O5 OS_O4 OS_O3 OS_O2 OS_O1 OS_O0
+ FP FM
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ EOUT7 EOUT6 EOUT5 EOUT4 EOUT3 EOUT2 EOUT1 EOUT0
+ CK1G75

* termination, bias and CTLE
Xterm    RXP RXN VCM VDD VSS                                       rx_term
Xbias    IREF NB_CTLE NB_SUM NB_DAC NB_ERR VDD VSS                 rx_bias
Xctle    RXP RXN CP CN NB_CTLE VDD VSS                             ctle

* clocks
Xclk     CKP CKN CK0 CK180 VDD VSS                                 clk_buf
Xdiv     CK0 CK2 CK2B CK1G75 VDD VSS                               clk_div

* even phase on CK0, odd phase on CK180
Xeven    CP CN CK0 YO YE CK2 CK1G75
+        DOUT0 DOUT2 DOUT4 DOUT6 EOUT0 EOUT2 EOUT4 EOUT6
+        TRIM_EA6 TRIM_EA5 TRIM_EA4 TRIM_EA3 TRIM_EA2 TRIM_EA1 TRIM_EA0
+        TRIM_EB6 TRIM_EB5 TRIM_EB4 TRIM_EB3 TRIM_EB2 TRIM_EB1 TRIM_EB0
+        TRIM_EE6 TRIM_EE5 TRIM_EE4 TRIM_EE3 TRIM_EE2 TRIM_EE1 TRIM_EE0
+        H2_E5 H2_E4 H2_E3 H2_E2 H2_E1 H2_E0
+        OS_E5 OS_E4 OS_E3 OS_E2 OS_E1 OS_E0
+        FP FM NB_SUM NB_DAC NB_ERR VDD VSS
+        rx_phase
Xodd     CP CN CK180 YE YO CK2 CK1G75
+        DOUT1 DOUT3 DOUT5 DOUT7 EOUT1 EOUT3 EOUT5 EOUT7
+        TRIM_OA6 TRIM_OA5 TRIM_OA4 TRIM_OA3 TRIM_OA2 TRIM_OA1 TRIM_OA0
+        TRIM_OB6 TRIM_OB5 TRIM_OB4 TRIM_OB3 TRIM_OB2 TRIM_OB1 TRIM_OB0
+        TRIM_OE6 TRIM_OE5 TRIM_OE4 TRIM_OE3 TRIM_OE2 TRIM_OE1 TRIM_OE0
+        H2_O5 H2_O4 H2_O3 H2_O2 H2_O1 H2_O0
+        OS_O5 OS_O4 OS_O3 OS_O2 OS_O1 OS_O0
+        FP FM NB_SUM NB_DAC NB_ERR VDD VSS
+        rx_phase
.ends rx_lane
