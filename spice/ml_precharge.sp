* ml_precharge: match-line precharge (hand-written). sg13_lv devices only.
* Ports: ML PREB VDD
* One PMOS a line, on while PREB is low (SE low: standby and the precharge half).
.subckt ml_precharge ML PREB VDD
* 0.30/0.13: ~60 uA at ss, 1.08 V, -20 C from a fully discharged 67 fF line: back to
* within 10 mV of VDD in ~1.2 ns, inside the 2 ns budget of the 5 ns precharge half.
* Kept small: its drain adds to every line's capacitance, and a held line only needs
* it for leakage.
XMP ML PREB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends ml_precharge
