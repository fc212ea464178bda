* sense_amp: match-line sense amplifier and MATCH latch (hand-written).
* sg13_lv devices only. Ports: ML REF SAEN SAE PRE MATCH VDD VSS
*  SAEN  window enable (early tap of the replica): powers the latch and equalises it
*  SAE   sense edge: releases the equalisation; ML - REF tips the latch
*  PRE   preset pulse after SE rises: sets MATCH to 1 before every search
* Structure: a cross-coupled latch (OP, ON) whose NMOS sources X1, X2 are the drains
* of the input pair. The input devices have their sources at VSS and their gates on
* ML and REF, so their channels stay formed through the whole cycle (they draw no
* channel charge from a floating line, DR3); only the latch's current is switched,
* at the drain side. During the window the latch is shorted at its metastable point
* and carries the two input currents; at SAE the short opens and the side whose
* input conducts less (a miss: ML below REF) rises. A decided miss (OP high past a
* high-threshold inverter) clears the MATCH latch; the clear is armed only while SAE
* is high. With SAEN low (standby, precharge half) the header is off and OP, ON are
* held at VSS: no node at mid-rail feeds a gate, no static current.
.subckt sense_amp ML REF SAEN SAE PRE MATCH VDD VSS
* --- local inverters of the two timing lines (each SA loads SAEN, SAE with ~1 fF)
XMI1 SAENB SAEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI2 SAENB SAEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMI3 SAEB  SAE  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI4 SAEB  SAE  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* --- input pair: W*L = 0.15 um^2 each (A_VT ~3.9 mV*um: ~10 mV sigma of the pair),
* L = 0.25 for matching; sources at VSS, gates on the lines.
XMN1 X1 ML  VSS VSS sg13_lv_nmos w=0.60u l=0.25u
XMN2 X2 REF VSS VSS sg13_lv_nmos w=0.60u l=0.25u
* --- latch: NMOS over the input pair, PMOS to the switched header
XMN3 OP ON X1  VSS sg13_lv_nmos w=0.60u l=0.13u
XMN4 ON OP X2  VSS sg13_lv_nmos w=0.60u l=0.13u
XMP3 OP ON TOP VDD sg13_lv_pmos w=0.60u l=0.13u
XMP4 ON OP TOP VDD sg13_lv_pmos w=0.60u l=0.13u
* header: on while SAEN is high; sized so the equalised latch draws ~50-70 uA
XMPH TOP SAENB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* equalisation: a transmission gate OP-ON, on while SAE is low
XMEN OP SAEB ON  VSS sg13_lv_nmos w=0.40u l=0.13u
XMEP OP SAE  ON  VDD sg13_lv_pmos w=0.40u l=0.13u
* reset: OP and ON to VSS while SAEN is low (a rail in standby, DR4)
XMR1 OP SAENB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMR2 ON SAENB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
* --- miss detector: high-threshold inverter on OP (strong P, weak long N: trips
* near 0.8 V, so the equalised OP at mid-rail reads as no miss), then an inverter
XMD1 MB OP VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMD2 MB OP VSS VSS sg13_lv_nmos w=0.15u l=0.50u
XMD3 MISS MB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMD4 MISS MB VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* dummy on ON: the same gate load as the detector, so the latch stays balanced
XMD5 DMB ON VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMD6 DMB ON VSS VSS sg13_lv_nmos w=0.15u l=0.50u
* --- MATCH latch: weak cross-coupled pair LM/LMB (long devices, so both writes win)
XML1 LM  LMB VSS VSS sg13_lv_nmos w=0.15u l=0.40u
XML2 LM  LMB VDD VDD sg13_lv_pmos w=0.15u l=0.40u
XML3 LMB LM  VSS VSS sg13_lv_nmos w=0.15u l=0.40u
XML4 LMB LM  VDD VDD sg13_lv_pmos w=0.15u l=0.40u
* preset: PRE pulls LMB low (LM = 1: a match until a miss is decided)
XMS1 LMB PRE VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* clear: a decided miss while SAE is high pulls LM low
XMC1 LM  MISS CLX VSS sg13_lv_nmos w=0.40u l=0.13u
XMC2 CLX SAE  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* --- output: MATCH = not LMB, sized for ~10 fF of flag register and wire
XMO1 MATCH LMB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMO2 MATCH LMB VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ends sense_amp
