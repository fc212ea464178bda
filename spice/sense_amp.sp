* ----------------------------------------------------------------------------
* sense_amp.sp  match-line sense amplifier and MATCH latch
* ----------------------------------------------------------------------------
.subckt sense_amp ML REF SAE PRE MATCH VDD VSS

* tail
* 2.00/0.13 x2: 0.9 nA at fast with SAE low; a longer L leaks more in this kit
XMT1  tail   SAE    tx   VSS  sg13_lv_nmos w=2.00u l=0.13u
XMT2  tx     SAE    VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u

* input pair on the lines
* 2.50/0.20: 0.5 um^2, 7.8 mV sigma of the pair
XMN1  x1     ML     tail VSS  sg13_lv_nmos w=2.50u l=0.20u
XMN2  x2     REF    tail VSS  sg13_lv_nmos w=2.50u l=0.20u

* cross-coupled pairs: OA falls for a held line, OB for a miss
* N 1.00/0.30: 0.3 um^2, seen at the input through a gain of 2.3
XMN3  oa     ob     x1   VSS  sg13_lv_nmos w=1.00u l=0.30u
XMN4  ob     oa     x2   VSS  sg13_lv_nmos w=1.00u l=0.30u
XMP3  oa     ob     VDD  VDD  sg13_lv_pmos w=0.60u l=0.20u
XMP4  ob     oa     VDD  VDD  sg13_lv_pmos w=0.60u l=0.20u

* reset while SAE is low: outputs and drains at VDD, outputs shorted
XMR1  oa     SAE    VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u
XMR2  ob     SAE    VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u
XMR3  x1     SAE    VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u
XMR4  x2     SAE    VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u
XMR5  oa     SAE    ob   VDD  sg13_lv_pmos w=0.30u l=0.13u

* identical inverters on both outputs, the hit side into a dummy gate
* P 0.80/0.13: the miss output rises within 0.1 ns of OB's fall at slow, drawn; at 0.60/0.20
* it took 0.3 ns. The losing output dips no lower than 0.8 V, well above the trip
XMA1  hit    oa     VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u
XMA2  hit    oa     VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XMB1  miss   ob     VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u
XMB2  miss   ob     VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XMD1  VSS    hit    VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u

* MATCH latch
* keeper N stacked: weak against the preset, 0.3 nA off at fast
XMK1  MATCH  mb     VDD  VDD  sg13_lv_pmos w=0.15u l=0.30u
XMK2  MATCH  mb     kn   VSS  sg13_lv_nmos w=0.15u l=0.13u
XMK5  kn     mb     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMK3  mb     MATCH  VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u
XMK4  mb     MATCH  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* preset on PRE from both sides: the P alone left MATCH at 0.57 V at slow
* P 1.50/0.13: MATCH and its 10 fF up well within the pulse at slow; at 0.60/0.20 it rose only
* to 0.66 V in a 0.25 ns pulse. preb's inverter 0.60/0.40, so that the preset turns on and
* off within a stage of PRE
XMPI1 preb   PRE    VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u
XMPI2 preb   PRE    VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
XMS1  MATCH  preb   VDD  VDD  sg13_lv_pmos w=1.50u l=0.13u
XMS2  mb     PRE    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u

* clear on a decided miss
* 1.00/0.13: MATCH, its 10 fF and the preset's drain down in ~0.1 ns at slow, drawn
XMC1  MATCH  miss   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u
.ends sense_amp
