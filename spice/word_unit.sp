* ----------------------------------------------------------------------------
* word_unit.sp  drawn unit: word row and its two replica lines
* ----------------------------------------------------------------------------
* The unit of layout/word_row.py, for LVS. word_row.sp, replica_full.sp and
* replica_ref.sp carry estimated wire capacitors, which the drawn unit replaces
* and LVS refuses, so the unit is built from their blocks, and the devices those
* two replica files hold themselves are repeated here as they stand there.
.include ml_precharge.sp
.include ml_load.sp
.include sense_amp.sp

.subckt word_unit WL
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ SE SLRFAR PREB REF SAEN SAE PRE MATCH VDD VDDS VSS

* ----------------------------------------------------------------------------
* word row
* ----------------------------------------------------------------------------
XC0   WL BL0 BLB0 SL0 SLB0 ML VDD VSS cam_cell
XC1   WL BL1 BLB1 SL1 SLB1 ML VDD VSS cam_cell
XC2   WL BL2 BLB2 SL2 SLB2 ML VDD VSS cam_cell
XC3   WL BL3 BLB3 SL3 SLB3 ML VDD VSS cam_cell
XC4   WL BL4 BLB4 SL4 SLB4 ML VDD VSS cam_cell
XC5   WL BL5 BLB5 SL5 SLB5 ML VDD VSS cam_cell
XC6   WL BL6 BLB6 SL6 SLB6 ML VDD VSS cam_cell
XC7   WL BL7 BLB7 SL7 SLB7 ML VDD VSS cam_cell
XC8   WL BL8 BLB8 SL8 SLB8 ML VDD VSS cam_cell
XC9   WL BL9 BLB9 SL9 SLB9 ML VDD VSS cam_cell
XC10  WL BL10 BLB10 SL10 SLB10 ML VDD VSS cam_cell
XC11  WL BL11 BLB11 SL11 SLB11 ML VDD VSS cam_cell
XC12  WL BL12 BLB12 SL12 SLB12 ML VDD VSS cam_cell
XC13  WL BL13 BLB13 SL13 SLB13 ML VDD VSS cam_cell
XC14  WL BL14 BLB14 SL14 SLB14 ML VDD VSS cam_cell
XC15  WL BL15 BLB15 SL15 SLB15 ML VDD VSS cam_cell

XPC  ML PREB VDD ml_precharge
XLD  ML VDD VSS ml_load
XSA  ML REF SAEN SAE PRE MATCH VDDS VSS sense_amp

* ----------------------------------------------------------------------------
* full replica line, as replica_full.sp
* ----------------------------------------------------------------------------
* one-bit miss
XF0  VDD VDD VSS VSS SLRFAR MLR VDD VSS cam_cell

* held matches
XF1  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF2  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF3  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF4  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF5  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF6  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF7  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF8  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF9  VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF10 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF11 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF12 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF13 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF14 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell
XF15 VDD VDD VSS VSS VSS MLR VDD VSS cam_cell

* line end and amplifier
XFPC MLR PREB VDD ml_precharge
XFLD MLR VDD VSS ml_load
XFSA MLR VDDS SAEN SAE PRE MATCHR VDDS VSS sense_amp

* SAEN: early tap on the far end of the replica search line
* two L = 0.50 inverters hold it back, so the latches draw for ~0.4 ns only
XME1 ENB  SLRFAR VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XME2 ENB  SLRFAR VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XME3 EN2  ENB    VSS VSS sg13_lv_nmos w=0.15u l=0.50u
XME4 EN2  ENB    VDD VDD sg13_lv_pmos w=0.30u l=0.50u
XME5 EN3  EN2    VSS VSS sg13_lv_nmos w=0.30u l=0.50u
XME6 EN3  EN2    VDD VDD sg13_lv_pmos w=0.60u l=0.50u
XMS1 SAEN EN3    VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMS2 SAEN EN3    VDD VDD sg13_lv_pmos w=2.00u l=0.13u

* SAE: skewed detector on MLR
* 2.00/0.13 over 0.15/1.00: trips when MLR has fallen 0.41-0.51 V over corners
XMD1 DET  MLR  VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XMD2 DET  MLR  VSS VSS sg13_lv_nmos w=0.15u l=1.00u

* armed by SE, then the tree to 17 amplifiers and ~50 um of wire (~45 fF)
XMQ1 SAEB DET  SQX VSS sg13_lv_nmos w=1.20u l=0.13u
XMQ2 SQX  SE   VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XMQ3 SAEB DET  VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMQ4 SAEB SE   VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMQ5 SAE  SAEB VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XMQ6 SAE  SAEB VDD VDD sg13_lv_pmos w=5.00u l=0.13u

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
* ----------------------------------------------------------------------------
* reference line, as replica_ref.sp
* ----------------------------------------------------------------------------
* reference cell: the store of cam_cell with Q held at 1
XHPU1 HQ   HQB  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XHPU2 HQB  HQ   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XHPD1 HQ   HQB  VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XHPD2 HQB  HQ   VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XHAX1 VDD  VDD  HQ  VSS sg13_lv_nmos w=0.30u l=0.13u
XHAX2 VSS  VDD  HQB VSS sg13_lv_nmos w=0.30u l=0.13u

* weak miss stack REF - HQ - HQ - SLRFAR - VSS
* three of the cell's length keep its I-V shape over corners (REF's fall over a
* one-bit miss's 0.49-0.52 with the first cut's amplifier; two at half width: 0.68)
XHC1  REF  HQ     HCA VSS sg13_lv_nmos w=0.24u l=0.13u
XHC5  HCA  HQ     HCC VSS sg13_lv_nmos w=0.24u l=0.13u
XHC2  HCC  SLRFAR VSS VSS sg13_lv_nmos w=0.24u l=0.13u

* the other stack, held off as in a cell
XHC3  REF  HQB  HCB VSS sg13_lv_nmos w=0.20u l=0.13u
XHC4  HCB  VSS  VSS VSS sg13_lv_nmos w=0.20u l=0.13u

* held matches
XR1   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR2   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR3   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR4   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR5   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR6   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR7   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR8   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR9   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR10  VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR11  VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR12  VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR13  VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR14  VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XR15  VDD VDD VSS VSS VSS REF VDD VSS cam_cell

XRPC REF  PREB VDD ml_precharge
.ends word_unit
