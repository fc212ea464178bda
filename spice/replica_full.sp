* ----------------------------------------------------------------------------
* replica_full.sp  replica match line and the sense timing
* ----------------------------------------------------------------------------
.subckt replica_full SE SLRFAR PREB MLR SAEB SAE PRE VDD VDDS VSS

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

* SAE: ratioed detector on MLR, armed by SE (load on, DET released only while SE is high)
* N 0.30/0.13 on MLR against the load P 1.00/0.30, with P 1.00 on MLR in series with the
* arming device (~3 fF on MLR in all): DET passes half the supply once MLR has fallen ~0.4 V
* at slow. At N 0.40 SAE came with a one-bit miss's ML 0.69 V down at slow and 0.87 V at fast
* (extracted rows), at N 1.00 0.78 V down at slow on the schematic with the drawn lines' wire;
* a CMOS inverter trips no earlier than |Vtp|
XMS1 SEL  SE   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMS2 SEL  SE   VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMD1 DET  MLR  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMD2 DET  SEL  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMD3 DET  SEL  VDD VDD sg13_lv_pmos w=1.00u l=0.30u
XMD4 DET  MLR  DX  VDD sg13_lv_pmos w=1.00u l=0.13u
XMD5 DX   SEL  VDD VDD sg13_lv_pmos w=1.00u l=0.13u

* two inverters to the 17 amplifiers' tails and resets (~250 fF); a NAND with SE and three
* inverters took 0.3 ns at slow, longer than the line's fall to the decision. SAEB also
* cuts REF's eight stacks off, a stage before SAE rises
* N 5.00: SAE's P and N and the eight cut-off gates (~45 fF)
XMQ1 SAEB DET  VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XMQ2 SAEB DET  VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMQ3 SAE  SAEB VSS VSS sg13_lv_nmos w=6.00u l=0.13u
XMQ4 SAE  SAEB VDD VDD sg13_lv_pmos w=24.00u l=0.13u

* preset pulse: PRE = SE and SAEB, from SE's rise until the sense tree's first stage, so it
* ends as SAE rises at every corner; three slow inverters' pulse grew to 0.8-1.2 ns on the drawn
* wire and held MATCH up past the decision
XMR1 PREBN SE    PRX VSS sg13_lv_nmos w=0.60u l=0.13u
XMR2 PRX   SAEB  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMR3 PREBN SE    VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMR4 PREBN SAEB  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* 2.00/3.00: PRE's 17 amplifiers (~1 um of gate each) and ~20 fF of drawn wire
XMR5 PRE   PREBN VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XMR6 PRE   PREBN VDD VDD sg13_lv_pmos w=3.00u l=0.13u
.ends replica_full
