* cam_cell: 10T binary NOR CAM cell (hand-written). sg13_lv devices only.
* Ports: WL BL BLB SL SLB ML VDD VSS
*  - 6T store: cross-coupled inverters Q/QB, NMOS access devices to BL/BLB on WL.
*    There is no read port: the bit lines are always driven to the rails, so only
*    writability sets the store's ratios (pull-up against access device).
*  - Compare stacks (NOR match line): ML - [Q] - [SLB] - VSS and ML - [QB] - [SL] - VSS.
*    The data-gated device sits at ML: on a held (matching) word the stack whose
*    search line rises has its data device off, so ML shares no charge when SL rises.
* Junction areas, perimeters: the kit's sg13_lv subcircuit computes as/ad/ps/pd
* from w and its diffusion extensions (z1, z2) when they are not given (pre_layout=1).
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
