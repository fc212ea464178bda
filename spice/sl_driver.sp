* ----------------------------------------------------------------------------
* sl_driver.sp  true and complement search-line driver
* ----------------------------------------------------------------------------
.subckt sl_driver KEY SE SL SLB VDD VSS

* key complement: KEY settles a half cycle before SE rises
XMKN KEYB KEY  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMKP KEYB KEY  VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* NAND2(KEY, SE): SE's device at the output, so the key's device has already emptied the
* stack's inner node when SE rises
* 0.80/0.13 in series: the fall that raises SL, fan-out ~2 into the line inverter
XMA1 NA   SE   NAX VSS sg13_lv_nmos w=0.80u l=0.13u
XMA2 NAX  KEY  VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XMA3 NA   KEY  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMA4 NA   SE   VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* SL inverter: 16 compare gates and ~5 fF of wire (~18 fF), fan-out ~4
* P 1.60: the rise is the search's edge
XMSN SL   NA   VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMSP SL   NA   VDD VDD sg13_lv_pmos w=1.60u l=0.13u

* NAND2(KEYB, SE) and the SLB inverter: the same sizes
XMB1 NB   SE   NBX VSS sg13_lv_nmos w=0.80u l=0.13u
XMB2 NBX  KEYB VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XMB3 NB   KEYB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMB4 NB   SE   VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMTN SLB  NB   VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMTP SLB  NB   VDD VDD sg13_lv_pmos w=1.60u l=0.13u
.ends sl_driver
