* replica_ref: the reference line for the 16 sense amplifiers (hand-written).
* sg13_lv only. Level above cam_cell and ml_precharge: .include'd by the decks.
* Ports: SLRFAR PREB REF VDD VSS
* 16 cells on REF like any ML; one of them has a weak compare stack wired as a
* permanent miss on SLRFAR, so that at SAE REF has fallen half as far as a one-bit
* miss and sits midway between a held ML and a one-bit miss. REF carries the 16
* live SA inputs of the word rows (they are in the rows), so it is loaded exactly as
* an ML, which carries one SA and an ml_load of 15 (DR1).
.subckt replica_ref SLRFAR PREB REF VDD VSS
* reference cell: the 6T store of cam_cell with Q held at 1 (WL, BL high, BLB low).
XHPU1 HQ  HQB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XHPU2 HQB HQ  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XHPD1 HQ  HQB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XHPD2 HQB HQ  VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XHAX1 VDD VDD HQ  VSS sg13_lv_nmos w=0.30u l=0.13u
XHAX2 VSS VDD HQB VSS sg13_lv_nmos w=0.30u l=0.13u
* the miss stack: REF - [HQ] - [HQ] - [SLRFAR] - VSS, three 0.24/0.13 in series. Not
* the plan's two at half width: SAE fires when a one-bit miss has fallen ~0.75-0.85 V,
* where its stack has left saturation while REF's has not, so a half-width pair fell
* 0.68 as far (access deck, tt, 2026-12-25). Three devices of the cell's own length
* keep its I-V shape over corners: REF's fall over the miss's at SAE 0.49-0.52 at tt,
* slow, fast and fs (a 0.20/0.32 pair: 0.42 at fast to 0.58 at sf). design notes 8.
XHC1 REF HQ     HCA VSS sg13_lv_nmos w=0.24u l=0.13u
XHC5 HCA HQ     HCC VSS sg13_lv_nmos w=0.24u l=0.13u
XHC2 HCC SLRFAR VSS VSS sg13_lv_nmos w=0.24u l=0.13u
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
