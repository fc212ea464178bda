* ----------------------------------------------------------------------------
* replica_full.sp  replica match line and the sense timing
* ----------------------------------------------------------------------------
.subckt replica_full SE SLRFAR PREB MLR SAE PRE VDD VDDS VSS

* one-bit miss: Q held at 1, its Q-SLB stack on SLRFAR
XC0  VDD VDD VSS VSS SLRFAR MLR VDD VSS cam_cell

* held matches, loading MLR as the 15 matching cells of a word
XC1  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC2  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC3  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC4  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC5  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC6  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC7  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC8  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC9  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC10 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC11 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC12 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC13 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC14 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XC15 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell

* line as an ML: precharge and one amplifier, whose flag is not used
XPC  MLR PREB VDD ml_precharge
XSA  MLR VDD SAE PRE MATCHR VDDS VSS sense_amp

* SAE: skewed detector on MLR
* 4.00/0.13 over 0.15/1.00: trips when MLR has fallen 0.55 V (fast) to 0.66 V
* (slow), drawn; on 2.00, DET and its 8.6 fF of wire rose 0.2 ns later at slow
XMD1 DET  MLR  VDD VDD sg13_lv_pmos w=4.00u l=0.13u
XMD2 DET  MLR  VSS VSS sg13_lv_nmos w=0.15u l=1.00u

* armed by SE, then the tree to 17 amplifiers and ~50 um of wire (~110 fF)
* N stack 2.00 over P 0.50: the NAND trips low on the slow rise of DET
XMQ1 SAEB DET  SQX VSS sg13_lv_nmos w=2.00u l=0.13u
XMQ2 SQX  SE   VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XMQ3 SAEB DET  VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMQ4 SAEB SE   VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMQ5 SAE  SAEB VSS VSS sg13_lv_nmos w=3.50u l=0.13u
XMQ6 SAE  SAEB VDD VDD sg13_lv_pmos w=7.00u l=0.13u

* preset pulse: PRE = SE and not SE three slow inverters later
XMP1 P1    SE    VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XMP2 P1    SE    VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XMP3 P2    P1    VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XMP4 P2    P1    VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XMP5 P3    P2    VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XMP6 P3    P2    VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XMR1 PREBN SE    PRX VSS sg13_lv_nmos w=0.50u l=0.13u
XMR2 PRX   P3    VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR3 PREBN SE    VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMR4 PREBN P3    VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMR5 PRE   PREBN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMR6 PRE   PREBN VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends replica_full
