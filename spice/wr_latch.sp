* ----------------------------------------------------------------------------
* wr_latch.sp  write-address and write-data latch
* ----------------------------------------------------------------------------
* Open while WSTB and WLANY are both low: after WSTB falls it stays closed until every
* word line has fallen, so neither the decoder nor a bit line moves under a high word
* line. In this kit an lv NMOS leaks least at minimum L (0.15/0.13 ~0.5 nA, 0.15/0.26
* ~2.8 nA at ff, 1.32 V, 85 C) and a PMOS less at longer L (0.30/0.13 ~1.6 nA, 0.30/0.18
* ~0.6 nA): NMOS at 0.13 um, PMOS that are off in standby at 0.18 um or longer.
.subckt wr_latch D WSTB WLANY Q VDD VSS
* enable EN = NOR(WSTB, WLANY): minimum devices, it drives four gates.
* Its NMOS are off in standby (two in parallel, ~1 nA).
XMEN1 EN  WSTB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMEN2 EN  WLANY VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMEP1 ENP WSTB  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMEP2 EN  WLANY ENP VDD sg13_lv_pmos w=0.30u l=0.13u
* ENB = ~EN: its PMOS is off in standby, hence L = 0.18 um.
XMBN  ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMBP  ENB EN VDD VDD sg13_lv_pmos w=0.30u l=0.18u
* input clocked inverter D -> X, on while EN is high. Data devices at the
* rails, enable devices at X. D is a gate only (the pin's source resistance
* sees no load but ~1 fF). Minimum NMOS; PMOS at 0.18 um (one of the two
* data devices is off in either standby state).
XMIP1 IP  D   VDD VDD sg13_lv_pmos w=0.30u l=0.18u
XMIP2 X   ENB IP  VDD sg13_lv_pmos w=0.30u l=0.18u
XMIN2 X   EN  IN  VSS sg13_lv_nmos w=0.15u l=0.13u
XMIN1 IN  D   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* keeper: clocked inverter Q -> X, on while EN is low (so it never fights
* the input inverter). Weak: minimum NMOS, PMOS at L = 0.26 um (least leakage,
* it has only to hold X against junction leakage).
XMKP1 KP  Q   VDD VDD sg13_lv_pmos w=0.15u l=0.26u
XMKP2 X   EN  KP  VDD sg13_lv_pmos w=0.15u l=0.26u
XMKN2 X   ENB KN  VSS sg13_lv_nmos w=0.15u l=0.13u
XMKN1 KN  Q   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output inverter X -> Q: drives a decoder input (an inverter and two NAND2
* gates, ~4 fF) or a bl_driver input (~2 fF) plus ~20 um of wire (~2 fF).
* 0.30/0.13 NMOS; PMOS 0.45/0.18 (~0.8 nA off, against ~2.3 nA at 0.13 um).
XMON  Q X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMOP  Q X VDD VDD sg13_lv_pmos w=0.45u l=0.18u
.ends wr_latch
