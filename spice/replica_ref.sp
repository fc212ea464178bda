* ----------------------------------------------------------------------------
* replica_ref.sp  reference line at half a one-bit miss
* ----------------------------------------------------------------------------
.subckt replica_ref SLRFAR PREB REF VDD VSS

* reference cell: the store of cam_cell with Q held at 1
XHPU1 HQ   HQB  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XHPU2 HQB  HQ   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XHPD1 HQ   HQB  VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XHPD2 HQB  HQ   VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XHAX1 VDD  VDD  HQ  VSS sg13_lv_nmos w=0.30u l=0.13u
XHAX2 VSS  VDD  HQB VSS sg13_lv_nmos w=0.30u l=0.13u

* weak miss stack REF - HQ - HQ - SLRFAR - VSS
* three of the cell's length keep its I-V shape over corners (two at half width
* fell 0.68 as far as a one-bit miss)
* 0.60: REF carries its drawn wire past all 16 amplifiers, an ML one row's; on
* the extracted rows REF falls 0.49-0.51 as far as a one-bit miss over corners,
* 0.25-0.27 at 0.27
XHC1  REF  HQ     HCA VSS sg13_lv_nmos w=0.60u l=0.13u
XHC5  HCA  HQ     HCC VSS sg13_lv_nmos w=0.60u l=0.13u
XHC2  HCC  SLRFAR VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* the other stack, held off as in a cell
XHC3  REF  HQB  HCB VSS sg13_lv_nmos w=0.20u l=0.13u
XHC4  HCB  VSS  VSS VSS sg13_lv_nmos w=0.20u l=0.13u

* held matches; the 16 live inputs sit in the word rows
XC1   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC2   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC3   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC4   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC5   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC6   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC7   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC8   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC9   VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC10  VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC11  VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC12  VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC13  VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC14  VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC15  VDD VDD VSS VSS VSS REF VDD VSS cam_cell

XPC   REF  PREB VDD ml_precharge
.ends replica_ref
