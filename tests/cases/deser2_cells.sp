* ============================================================================
* deser2_cells.sp   made-up cell library for the converter tests
* ============================================================================

.subckt PM_INV_NOKIT%A vss 4 2 3
r1 4 2 12.5 $w=1.3e-08 $l=4.2e-09 $layer=M1 $X=0.047
+ $Y=0.1365 $X2=0.0512 $Y2=0.135
r2 2 3 2.5 $w=2.1e-08 $layer=Gate_1
c1 2 vss 0.0093f $X=0.072 $Y=0.135
.ends

.subckt INV_NOKIT VSS VDD A Y
*
* A A
* Y Y
*
M0 Y N_A_3 VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 Y N_A_3 VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_INV_NOKIT%A vss A N_A_2 N_A_3
+ PM_INV_NOKIT%A
cc_1 Y N_A_2 0.0025f $X=0.135 $Y=0.0795
.ends

.subckt NOR2_NOKIT B VSS A VDD Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 Y B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M2 Y B MID VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M3 MID A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
c1 Y VSS 0.05f
.ends

.subckt BUF_NOKIT VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends
