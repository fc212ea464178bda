* ----------------------------------------------------------------------------
* bl_driver.sp  full-rail bit-line driver of one column
* ----------------------------------------------------------------------------
* D settles 5 ns before the word line rises: the NMOS is sized for the write, the low bit
* line held near 0 V while it sinks the written cell's pull-up. PMOS at 0.18 um for
* leakage.
.subckt bl_driver D BL BLB VDD VSS
* first inverter D -> DB: minimum, it drives only the BL inverter.
XMN1 DB D  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP1 DB D  VDD VDD sg13_lv_pmos w=0.30u l=0.18u
* BL = ~DB. NMOS 0.60/0.13: four times the cell's pull-up, so a low BL rises
* by less than ~0.1 V at sf while the cell is being written. PMOS 0.60/0.18
* pulls a high BL (only the access device's charge to supply).
XMN2 BL DB VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMP2 BL DB VDD VDD sg13_lv_pmos w=0.60u l=0.18u
* BLB = ~D: the same sizes as the BL inverter.
XMN3 BLB D VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMP3 BLB D VDD VDD sg13_lv_pmos w=0.60u l=0.18u
.ends bl_driver
