* bl_driver: bit-line driver of one column of the apacam core (hand-written).
* sg13_lv devices only. 16 of them in the core.
* Ports: D BL BLB VDD VSS
*  - Full-rail static inverters: BL = D, BLB = ~D. The bit lines are driven
*    to the rails always (there is no read port); in standby they follow WD.
*  - Load per bit line: 16 access-device drains (0.30 um wide, ~0.5 fF each)
*    plus ~30 um of column wire (~3 fF): ~11 fF. D is set 5 ns before the
*    word line rises, so speed is no concern; what sizes the NMOS is the
*    write itself: the low bit line must stay near 0 V while it sinks the
*    written cell's pull-up (0.15/0.13 PMOS) through the access device.
*  - Standby budget with the latches: 0.2 uA for 36 blocks, ~5 nA each.
*    NMOS at minimum L (least leakage in this kit), PMOS at L = 0.18 um
*    (a third of the leakage of 0.13 um). Measured ~2 nA a driver
*    (ff, 1.32 V, 85 C).
* Junction areas: the kit's sg13_lv subcircuit computes as/ad/ps/pd.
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
