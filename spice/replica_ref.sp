* replica_ref: the reference line for the 16 sense amplifiers (hand-written).
* sg13_lv only. Level above cam_cell and ml_precharge: .include'd by the decks.
* Ports: SLRFAR PREB REF VDD VSS
* 16 cells on REF like any ML; one of them has its compare stacks at half width and
* is wired as a permanent miss on SLRFAR, so REF falls at half a one-bit miss's rate
* and sits midway between a held ML and a one-bit miss at SAE. REF carries the 16
* live SA inputs of the word rows (they are in the rows), so it is loaded exactly as
* an ML, which carries one SA and an ml_load of 15 (DR1).
.subckt replica_ref SLRFAR PREB REF VDD VSS
* half-strength cell: the 6T store of cam_cell with Q held at 1 (WL, BL high, BLB
* low), compare devices 0.20/0.13, half of the cell's 0.40/0.13.
XHPU1 HQ  HQB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XHPU2 HQB HQ  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XHPD1 HQ  HQB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XHPD2 HQB HQ  VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XHAX1 VDD VDD HQ  VSS sg13_lv_nmos w=0.30u l=0.13u
XHAX2 VSS VDD HQB VSS sg13_lv_nmos w=0.30u l=0.13u
* the miss stack: REF - [HQ] - [SLRFAR] - VSS, half width
XHC1 REF HQ     HCA VSS sg13_lv_nmos w=0.20u l=0.13u
XHC2 HCA SLRFAR VSS VSS sg13_lv_nmos w=0.20u l=0.13u
* the other stack, held off (SL low), as in a cell
XHC3 REF HQB HCB VSS sg13_lv_nmos w=0.20u l=0.13u
XHC4 HCB VSS VSS VSS sg13_lv_nmos w=0.20u l=0.13u
* cells 1-15: held matches (Q = 1, both search inputs low)
XC1 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC2 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC3 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC4 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC5 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC6 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC7 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC8 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC9 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC10 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC11 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC12 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC13 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC14 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XC15 VDD VDD VSS VSS VSS REF VDD VSS cam_cell
XPC REF PREB VDD ml_precharge
* estimated line wire: ~48 um of Metal1 across 16 cells at 0.1 fF/um
CWREF REF VSS 4.8f
.ends replica_ref
