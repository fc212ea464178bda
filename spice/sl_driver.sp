* sl_driver: true and complement search-line driver (hand-written). sg13_lv only.
* Ports: KEY SE SL SLB VDD VSS
* SL = KEY & SE, SLB = ~KEY & SE: both lines low while SE is low (standby, precharge),
* one of them rises when SE launches the search. NAND2 then a tapered inverter.
* Load (per line): 16 compare-stack gates 0.40/0.13 (~0.8 fF each) plus the column
* wire (~5 fF, in the core): ~18 fF.
.subckt sl_driver KEY SE SL SLB VDD VSS
* key complement: a small inverter; KEY comes from the pin and settles a half cycle
* before SE rises, so its speed does not matter.
XMKN KEYB KEY VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMKP KEYB KEY VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* NAND2 (KEY, SE): 0.50 series NMOS, 0.40 PMOS: ~2 fF of input on SE, drives the
* final inverter's ~4.5 fF (fan-out ~2.5).
XMA1 NA KEY NAX VSS sg13_lv_nmos w=0.50u l=0.13u
XMA2 NAX SE VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMA3 NA KEY VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMA4 NA SE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
* SL inverter: 0.6/1.2 um drives ~18 fF (fan-out ~4) with ~60 ps edges at tt.
XMSN SL NA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMSP SL NA VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* NAND2 (KEYB, SE) and the SLB inverter: the same sizes.
XMB1 NB KEYB NBX VSS sg13_lv_nmos w=0.50u l=0.13u
XMB2 NBX SE VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMB3 NB KEYB VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMB4 NB SE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMTN SLB NB VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMTP SLB NB VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends sl_driver
