* replica_full: the full-strength replica match line and the sense timing
* (hand-written). sg13_lv only. Level above cam_cell, ml_precharge, ml_load,
* sense_amp: .include'd by the decks.
* Ports: SE SLRFAR PREB MLR SAEN SAE PRE VDD VDDS VSS
*  MLR    the replica match line: 16 cells wired as a permanent one-bit miss, the
*         miss stack driven by SLRFAR (far end of the dummy search column), one SA
*         and an ml_load on it: loaded exactly as an ML (DR2).
*  SAEN   sense-amplifier enable (the early tap): powers the 17 latches and
*         starts their equalisation when the replica search line has reached
*         the far end of its column; low while SE is low.
*  SAE    sense edge: the skewed detector on MLR, armed by SE, fires when MLR has
*         fallen ~0.45 V; it releases the equalisation and the latches decide.
*  PRE    preset pulse (~0.2 ns) right after SE rises: sets every MATCH latch.
* All three fall (or stay low) while SE is low.
.subckt replica_full SE SLRFAR PREB MLR SAEN SAE PRE VDD VDDS VSS
* --- the replica line --------------------------------------------------------------
* cell 0: the one-bit miss. WL and BL held high, BLB low: Q = 1 always; SLB on SLRFAR
* turns its Q-SLB stack on when the replica search line rises.
XC0  VDD VDD VSS VSS SLRFAR MLR VDD VSS cam_cell
* cells 1-15: held matches (Q = 1, both search inputs low): their drains load MLR
* as the 15 matching cells of a one-bit-miss word load its ML.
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
XPC MLR PREB VDD ml_precharge
XLD MLR VSS ml_load
* the replica's own SA: the one live SA input that every ML carries, and the same
* load on SAEN, SAE and PRE as a word's SA. Its other input sits at VDD; its flag
* is not used.
XSA MLR VDDS SAEN SAE PRE MATCHR VDDS VSS sense_amp
* estimated line wire: ~48 um of Metal1 across 16 cells at 0.1 fF/um
CWML MLR VSS 4.8f
* --- SAEN: the early tap. The replica search line's far end (SLRFAR) rises when
* the search edge has reached the last cell of a column; the latches are powered
* and equalised from then on, while the lines evaluate. A small inverter (~1 fF on
* SLRFAR, a few per cent of its load: the replica only gets later, the safe side),
* then the SAEN driver: 17 SAs' enable inputs and ~50 um of wire.
XME1 ENB SLRFAR VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XME2 ENB SLRFAR VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XME3 EN2 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.50u
XME4 EN2 ENB VDD VDD sg13_lv_pmos w=0.30u l=0.50u
XME5 EN3 EN2 VSS VSS sg13_lv_nmos w=0.30u l=0.50u
XME6 EN3 EN2 VDD VDD sg13_lv_pmos w=0.60u l=0.50u
XMS1 SAEN EN3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMS2 SAEN EN3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
CWSAEN SAEN VSS 5f
* --- SAE: skewed detector on MLR ---------------------------------------------------
* strong PMOS, weak long NMOS: trips when MLR has fallen 0.41-0.51 V over the five
* corners (DC sweep of this pair, 2026-12-24). Its ~6 fF of gate makes MLR ~10 %
* heavier than an ML: the replica fires late, on the safe side.
XMD1 DET MLR VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XMD2 DET MLR VSS VSS sg13_lv_nmos w=0.15u l=1.00u
* armed by SE: NAND2(DET, SE), so no sense edge can fire outside a search
XMQ1 SAEB DET SQX VSS sg13_lv_nmos w=0.60u l=0.13u
XMQ2 SQX SE  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMQ3 SAEB DET VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMQ4 SAEB SE VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* SAE driver: 17 SA inputs plus ~50 um of wire, fan-out ~4
XMQ5 SAE SAEB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMQ6 SAE SAEB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
CWSAE SAE VSS 5f
* --- preset pulse: PRE = SE & ~(SE delayed by three slow inverters) ----------------
XMP1 P1 SE VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XMP2 P1 SE VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XMP3 P2 P1 VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XMP4 P2 P1 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XMP5 P3 P2 VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XMP6 P3 P2 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XMR1 PREBN SE PRX VSS sg13_lv_nmos w=0.50u l=0.13u
XMR2 PRX P3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMR3 PREBN SE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMR4 PREBN P3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMR5 PRE PREBN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMR6 PRE PREBN VDD VDD sg13_lv_pmos w=1.20u l=0.13u
CWPRE PRE VSS 5f
.ends replica_full
