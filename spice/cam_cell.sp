* ----------------------------------------------------------------------------
* cam_cell.sp  10T binary NOR CAM cell
* ----------------------------------------------------------------------------
* No read port: the bit lines sit at the rails, so only writability sets the store's
* ratios. The data-gated compare device sits at ML, so a held line shares no charge
* when its search line rises.
.subckt cam_cell WL BL BLB SL SLB ML VDD VSS
* store: pull-up is the minimum device; beside a 0.30/0.13 access device its
* pull-up ratio (W/L)pu/(W/L)ax = 0.5 keeps the cell writable at sf, 1.08 V, -20 C
* (fast p holding against slow n writing).
XMPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* pull-down: no read current to sink, so near-minimum; it only has to hold a 0
* against the pull-up's leakage and pull the node down during a write.
XMPD1 Q  QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMPD2 QB Q  VSS VSS sg13_lv_nmos w=0.20u l=0.13u
* access: twice the pull-up's width for the write ratio above.
XMAX1 BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u
XMAX2 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u
* compare stacks: 0.40/0.13 pairs in series sink ~42 uA from a precharged ML at
* ss, 1.08 V, -20 C: a one-bit miss drops a 67 fF line by 0.45 V in ~0.75 ns.
XMC1 ML  Q   CA  VSS sg13_lv_nmos w=0.40u l=0.13u
XMC2 CA  SLB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMC3 ML  QB  CB  VSS sg13_lv_nmos w=0.40u l=0.13u
XMC4 CB  SL  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends cam_cell
