* common.inc: bench-side drivers shared by the benches (hand-written).
* drv_buf: a real output buffer, as the chip's logic drives a core pin: two kit
* inverters (fan-out ~3), fed from a source with 100 ps edges.
.subckt drv_buf IN OUT VDD VSS
XMN1 MID IN  VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMP1 MID IN  VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMN2 OUT MID VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XMP2 OUT MID VDD VDD sg13_lv_pmos w=3.00u l=0.13u
.ends drv_buf
