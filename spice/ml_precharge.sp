* ----------------------------------------------------------------------------
* ml_precharge.sp  match-line precharge
* ----------------------------------------------------------------------------
.subckt ml_precharge ML PREB VDD

* 0.30/0.13: ~60 uA at 1.08 V, -20 C from an empty line; its drain loads every
* line, and a held line needs it only against leakage
XMP ML PREB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends ml_precharge
