* ----------------------------------------------------------------------------
* ml_load.sp  line load equal to 15 sense-amplifier inputs
* ----------------------------------------------------------------------------
.subckt ml_load ML VDD VSS

* what a line sees of 15 amplifiers before SAE: their isolation pairs, always on
* here, and behind them the input devices in inversion (source and drain at VSS).
* One device a kind at 15 times the width: no mismatch to keep here.
XMTN  ML   VDD  gate VSS  sg13_lv_nmos w=7.50u  l=0.13u
XMTP  ML   VSS  gate VDD  sg13_lv_pmos w=7.50u  l=0.13u
XMC   VSS  gate VSS  VSS  sg13_lv_nmos w=10.50u l=0.36u
.ends ml_load
