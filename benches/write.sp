apacam write bench: WA/WD latches, word-line decoder, bit-line drivers, two columns of cells
* benches/write.sp -- prints write_errors, writes, t_write_ns.
* A slice of the core loaded like the core:
*  - 4 WA latches -> wl_decoder -> 16 word lines; 2 WD latches -> 2 bl_drivers, each driving a
*    column of 16 cam_cells (the 32 cells of columns 0 and 1, on all 16 word lines).
*  - The other 14 columns on each word line: a named capacitor (14 cells x 0.9 fF, the WL pin
*    charge of one cam_cell over its swing, measured at tt) plus the row wire (~40 um x 0.1 fF/um).
*  - Bit lines: the 16 real cells plus the column wire (~30 um x 0.1 fF/um).
*  - The other 14 WD latches on WSTB and WLANY: named capacitors (0.87 fF a pin, measured),
*    plus the wires of those lines along the latch row (~50 um).
*  - Cells: SL = SLB = 0 (no search); ML of each row precharged high by a PMOS held on, with the
*    line's capacitance (67 fF) named.
* Stimulus (100 MHz, no clock needed: its timing is used):
*  - WSTB: a PULSE source, high for the low half of each cycle (5 ns .. 10 ns), through the
*    two-inverter drv_buf of benches/common.inc, as the controller's real buffer.
*  - WA[3:0], WD[1:0]: PWL sources through 1 kOhm with 100 ps edges, changing 0.2 ns after each
*    rising edge (t = 10 ns * n + 0.2 ns). Writes back to back, one a cycle, 32 in all:
*    pass 1 writes pairs (i, ~i) with i in Gray order 0 1 3 2 6 7 5 4, pass 2 pairs (i, ~i) with
*    i = 12 13 15 14 10 11 9 8; every address bit changes inside a pair, three between pairs.
*    Data alternate 01, 10 (both bits change every write); pass 2 writes each word the
*    complement of pass 1, so every one of the 32 cells flips at least once (all start at Q = 0).
*      write   n:  0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15
*      address  :  0 15  1 14  3 12  2 13  6  9  7  8  5 10  4 11
*      write   n: 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
*      address  : 12  3 13  2 15  0 14  1 10  5 11  4  9  6  8  7
*      WD1 WD0  : 01 at even n, 10 at odd n
* Checks:
*  - after each write n, at t = 10 ns * (n + 1) + 4.8 ns (the next write's address and data are
*    in, the word line of write n is down, the next WSTB not yet up), every one of the 32 cells'
*    Q against the expected memory; the last check is the state at the end.
*    write_errors = wrong cells summed over the 32 checks.
*  - t_write_ns: worst, over every cell that a write flips, of WSTB (at the core pin) 50 % rise
*    to that cell's Q crossing 50 %.
*  - Any missing measure fails the run (no figure).

.include $ROOT/benches/common.inc
* the leaf blocks (cam_cell, wr_latch, wl_decoder, bl_driver) come from signoff's cell list

VDD vdd 0 {vdd}

* ---- WSTB: pulse through the controller's buffer (two inverters, common.inc) ----
VWSTB wstbs 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
XBUF wstbs wstb vdd 0 drv_buf
* WSTB wire: from the controller along the latch row to the decoder, ~50 um
CWWSTB wstb 0 5f
* the other 14 WD latches' WSTB pins (0.87 fF each)
CLWSTB wstb 0 12.2f

* ---- address and data pins: PWL sources, 1 kOhm, 100 ps edges ----
VWA0 was0 0 PWL(
+ 0n 0  10.15n 0  10.25n {vdd}  30.15n {vdd}  30.25n 0  40.15n 0
+ 40.25n {vdd}  50.15n {vdd}  50.25n 0  70.15n 0  70.25n {vdd}  80.15n {vdd}
+ 80.25n 0  90.15n 0  90.25n {vdd}  110.15n {vdd}  110.25n 0  120.15n 0
+ 120.25n {vdd}  130.15n {vdd}  130.25n 0  150.15n 0  150.25n {vdd}  160.15n {vdd}
+ 160.25n 0  170.15n 0  170.25n {vdd}  190.15n {vdd}  190.25n 0  200.15n 0
+ 200.25n {vdd}  210.15n {vdd}  210.25n 0  230.15n 0  230.25n {vdd}  240.15n {vdd}
+ 240.25n 0  250.15n 0  250.25n {vdd}  270.15n {vdd}  270.25n 0  280.15n 0
+ 280.25n {vdd}  290.15n {vdd}  290.25n 0  310.15n 0  310.25n {vdd})
VWA1 was1 0 PWL(
+ 0n 0  10.15n 0  10.25n {vdd}  20.15n {vdd}  20.25n 0  30.15n 0
+ 30.25n {vdd}  50.15n {vdd}  50.25n 0  60.15n 0  60.25n {vdd}  70.15n {vdd}
+ 70.25n 0  80.15n 0  80.25n {vdd}  90.15n {vdd}  90.25n 0  100.15n 0
+ 100.25n {vdd}  110.15n {vdd}  110.25n 0  130.15n 0  130.25n {vdd}  140.15n {vdd}
+ 140.25n 0  150.15n 0  150.25n {vdd}  160.15n {vdd}  160.25n 0  170.15n 0
+ 170.25n {vdd}  180.15n {vdd}  180.25n 0  190.15n 0  190.25n {vdd}  210.15n {vdd}
+ 210.25n 0  220.15n 0  220.25n {vdd}  230.15n {vdd}  230.25n 0  240.15n 0
+ 240.25n {vdd}  250.15n {vdd}  250.25n 0  260.15n 0  260.25n {vdd}  270.15n {vdd}
+ 270.25n 0  290.15n 0  290.25n {vdd}  300.15n {vdd}  300.25n 0  310.15n 0
+ 310.25n {vdd})
VWA2 was2 0 PWL(
+ 0n 0  10.15n 0  10.25n {vdd}  20.15n {vdd}  20.25n 0  30.15n 0
+ 30.25n {vdd}  40.15n {vdd}  40.25n 0  50.15n 0  50.25n {vdd}  60.15n {vdd}
+ 60.25n 0  70.15n 0  70.25n {vdd}  90.15n {vdd}  90.25n 0  100.15n 0
+ 100.25n {vdd}  110.15n {vdd}  110.25n 0  120.15n 0  120.25n {vdd}  130.15n {vdd}
+ 130.25n 0  140.15n 0  140.25n {vdd}  150.15n {vdd}  150.25n 0  160.15n 0
+ 160.25n {vdd}  170.15n {vdd}  170.25n 0  180.15n 0  180.25n {vdd}  190.15n {vdd}
+ 190.25n 0  200.15n 0  200.25n {vdd}  210.15n {vdd}  210.25n 0  220.15n 0
+ 220.25n {vdd}  230.15n {vdd}  230.25n 0  250.15n 0  250.25n {vdd}  260.15n {vdd}
+ 260.25n 0  270.15n 0  270.25n {vdd}  280.15n {vdd}  280.25n 0  290.15n 0
+ 290.25n {vdd}  300.15n {vdd}  300.25n 0  310.15n 0  310.25n {vdd})
VWA3 was3 0 PWL(
+ 0n 0  10.15n 0  10.25n {vdd}  20.15n {vdd}  20.25n 0  30.15n 0
+ 30.25n {vdd}  40.15n {vdd}  40.25n 0  50.15n 0  50.25n {vdd}  60.15n {vdd}
+ 60.25n 0  70.15n 0  70.25n {vdd}  80.15n {vdd}  80.25n 0  90.15n 0
+ 90.25n {vdd}  100.15n {vdd}  100.25n 0  110.15n 0  110.25n {vdd}  120.15n {vdd}
+ 120.25n 0  130.15n 0  130.25n {vdd}  140.15n {vdd}  140.25n 0  150.15n 0
+ 150.25n {vdd}  170.15n {vdd}  170.25n 0  180.15n 0  180.25n {vdd}  190.15n {vdd}
+ 190.25n 0  200.15n 0  200.25n {vdd}  210.15n {vdd}  210.25n 0  220.15n 0
+ 220.25n {vdd}  230.15n {vdd}  230.25n 0  240.15n 0  240.25n {vdd}  250.15n {vdd}
+ 250.25n 0  260.15n 0  260.25n {vdd}  270.15n {vdd}  270.25n 0  280.15n 0
+ 280.25n {vdd}  290.15n {vdd}  290.25n 0  300.15n 0  300.25n {vdd}  310.15n {vdd}
+ 310.25n 0)
VWD0 wds0 0 PWL(
+ 0n {vdd}  10.15n {vdd}  10.25n 0  20.15n 0  20.25n {vdd}  30.15n {vdd}
+ 30.25n 0  40.15n 0  40.25n {vdd}  50.15n {vdd}  50.25n 0  60.15n 0
+ 60.25n {vdd}  70.15n {vdd}  70.25n 0  80.15n 0  80.25n {vdd}  90.15n {vdd}
+ 90.25n 0  100.15n 0  100.25n {vdd}  110.15n {vdd}  110.25n 0  120.15n 0
+ 120.25n {vdd}  130.15n {vdd}  130.25n 0  140.15n 0  140.25n {vdd}  150.15n {vdd}
+ 150.25n 0  160.15n 0  160.25n {vdd}  170.15n {vdd}  170.25n 0  180.15n 0
+ 180.25n {vdd}  190.15n {vdd}  190.25n 0  200.15n 0  200.25n {vdd}  210.15n {vdd}
+ 210.25n 0  220.15n 0  220.25n {vdd}  230.15n {vdd}  230.25n 0  240.15n 0
+ 240.25n {vdd}  250.15n {vdd}  250.25n 0  260.15n 0  260.25n {vdd}  270.15n {vdd}
+ 270.25n 0  280.15n 0  280.25n {vdd}  290.15n {vdd}  290.25n 0  300.15n 0
+ 300.25n {vdd}  310.15n {vdd}  310.25n 0)
VWD1 wds1 0 PWL(
+ 0n 0  10.15n 0  10.25n {vdd}  20.15n {vdd}  20.25n 0  30.15n 0
+ 30.25n {vdd}  40.15n {vdd}  40.25n 0  50.15n 0  50.25n {vdd}  60.15n {vdd}
+ 60.25n 0  70.15n 0  70.25n {vdd}  80.15n {vdd}  80.25n 0  90.15n 0
+ 90.25n {vdd}  100.15n {vdd}  100.25n 0  110.15n 0  110.25n {vdd}  120.15n {vdd}
+ 120.25n 0  130.15n 0  130.25n {vdd}  140.15n {vdd}  140.25n 0  150.15n 0
+ 150.25n {vdd}  160.15n {vdd}  160.25n 0  170.15n 0  170.25n {vdd}  180.15n {vdd}
+ 180.25n 0  190.15n 0  190.25n {vdd}  200.15n {vdd}  200.25n 0  210.15n 0
+ 210.25n {vdd}  220.15n {vdd}  220.25n 0  230.15n 0  230.25n {vdd}  240.15n {vdd}
+ 240.25n 0  250.15n 0  250.25n {vdd}  260.15n {vdd}  260.25n 0  270.15n 0
+ 270.25n {vdd}  280.15n {vdd}  280.25n 0  290.15n 0  290.25n {vdd}  300.15n {vdd}
+ 300.25n 0  310.15n 0  310.25n {vdd})
RWA0 was0 wa0 1k
RWA1 was1 wa1 1k
RWA2 was2 wa2 1k
RWA3 was3 wa3 1k
RWD0 wds0 wd0 1k
RWD1 wds1 wd1 1k
* pin wires into the latches, ~50 um each
CWWA0 wa0 0 5f
CWWA1 wa1 0 5f
CWWA2 wa2 0 5f
CWWA3 wa3 0 5f
CWWD0 wd0 0 5f
CWWD1 wd1 0 5f

* ---- write latches ----
XLA0 wa0 wstb wlany a0 vdd 0 wr_latch
XLA1 wa1 wstb wlany a1 vdd 0 wr_latch
XLA2 wa2 wstb wlany a2 vdd 0 wr_latch
XLA3 wa3 wstb wlany a3 vdd 0 wr_latch
XLD0 wd0 wstb wlany d0 vdd 0 wr_latch
XLD1 wd1 wstb wlany d1 vdd 0 wr_latch
* latch outputs: WA to the decoder ~20 um, WD to its bl_driver ~10 um
CWA0 a0 0 2f
CWA1 a1 0 2f
CWA2 a2 0 2f
CWA3 a3 0 2f
CWD0 d0 0 1f
CWD1 d1 0 1f

* ---- word-line decoder ----
XDEC a0 a1 a2 a3 wstb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlany vdd 0 wl_decoder
* WLANY wire along the latch row, ~50 um, and the other 14 WD latches' WLANY pins
CWWLANY wlany 0 5f
CLWLANY wlany 0 12.2f
* word lines: row wire ~40 um (4 fF) and the other 14 columns' cells (14 x 0.9 fF)
CWWL0 wl0 0 4f
CWWL1 wl1 0 4f
CWWL2 wl2 0 4f
CWWL3 wl3 0 4f
CWWL4 wl4 0 4f
CWWL5 wl5 0 4f
CWWL6 wl6 0 4f
CWWL7 wl7 0 4f
CWWL8 wl8 0 4f
CWWL9 wl9 0 4f
CWWL10 wl10 0 4f
CWWL11 wl11 0 4f
CWWL12 wl12 0 4f
CWWL13 wl13 0 4f
CWWL14 wl14 0 4f
CWWL15 wl15 0 4f
CLWL0 wl0 0 12.6f
CLWL1 wl1 0 12.6f
CLWL2 wl2 0 12.6f
CLWL3 wl3 0 12.6f
CLWL4 wl4 0 12.6f
CLWL5 wl5 0 12.6f
CLWL6 wl6 0 12.6f
CLWL7 wl7 0 12.6f
CLWL8 wl8 0 12.6f
CLWL9 wl9 0 12.6f
CLWL10 wl10 0 12.6f
CLWL11 wl11 0 12.6f
CLWL12 wl12 0 12.6f
CLWL13 wl13 0 12.6f
CLWL14 wl14 0 12.6f
CLWL15 wl15 0 12.6f

* ---- bit-line drivers; column wire ~30 um (3 fF) on each bit line ----
XBL0 d0 bl0 blb0 vdd 0 bl_driver
XBL1 d1 bl1 blb1 vdd 0 bl_driver
CWBL0 bl0 0 3f
CWBLB0 blb0 0 3f
CWBL1 bl1 0 3f
CWBLB1 blb1 0 3f

* ---- the two columns: cam_cell WL BL BLB SL SLB ML VDD VSS; SL = SLB = 0 ----
XC0_0 wl0 bl0 blb0 0 0 ml0 vdd 0 cam_cell
XC0_1 wl0 bl1 blb1 0 0 ml0 vdd 0 cam_cell
XC1_0 wl1 bl0 blb0 0 0 ml1 vdd 0 cam_cell
XC1_1 wl1 bl1 blb1 0 0 ml1 vdd 0 cam_cell
XC2_0 wl2 bl0 blb0 0 0 ml2 vdd 0 cam_cell
XC2_1 wl2 bl1 blb1 0 0 ml2 vdd 0 cam_cell
XC3_0 wl3 bl0 blb0 0 0 ml3 vdd 0 cam_cell
XC3_1 wl3 bl1 blb1 0 0 ml3 vdd 0 cam_cell
XC4_0 wl4 bl0 blb0 0 0 ml4 vdd 0 cam_cell
XC4_1 wl4 bl1 blb1 0 0 ml4 vdd 0 cam_cell
XC5_0 wl5 bl0 blb0 0 0 ml5 vdd 0 cam_cell
XC5_1 wl5 bl1 blb1 0 0 ml5 vdd 0 cam_cell
XC6_0 wl6 bl0 blb0 0 0 ml6 vdd 0 cam_cell
XC6_1 wl6 bl1 blb1 0 0 ml6 vdd 0 cam_cell
XC7_0 wl7 bl0 blb0 0 0 ml7 vdd 0 cam_cell
XC7_1 wl7 bl1 blb1 0 0 ml7 vdd 0 cam_cell
XC8_0 wl8 bl0 blb0 0 0 ml8 vdd 0 cam_cell
XC8_1 wl8 bl1 blb1 0 0 ml8 vdd 0 cam_cell
XC9_0 wl9 bl0 blb0 0 0 ml9 vdd 0 cam_cell
XC9_1 wl9 bl1 blb1 0 0 ml9 vdd 0 cam_cell
XC10_0 wl10 bl0 blb0 0 0 ml10 vdd 0 cam_cell
XC10_1 wl10 bl1 blb1 0 0 ml10 vdd 0 cam_cell
XC11_0 wl11 bl0 blb0 0 0 ml11 vdd 0 cam_cell
XC11_1 wl11 bl1 blb1 0 0 ml11 vdd 0 cam_cell
XC12_0 wl12 bl0 blb0 0 0 ml12 vdd 0 cam_cell
XC12_1 wl12 bl1 blb1 0 0 ml12 vdd 0 cam_cell
XC13_0 wl13 bl0 blb0 0 0 ml13 vdd 0 cam_cell
XC13_1 wl13 bl1 blb1 0 0 ml13 vdd 0 cam_cell
XC14_0 wl14 bl0 blb0 0 0 ml14 vdd 0 cam_cell
XC14_1 wl14 bl1 blb1 0 0 ml14 vdd 0 cam_cell
XC15_0 wl15 bl0 blb0 0 0 ml15 vdd 0 cam_cell
XC15_1 wl15 bl1 blb1 0 0 ml15 vdd 0 cam_cell
* match lines: precharged high (PMOS held on, as in standby), the line's 67 fF named
XMPRE0 ml0 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE1 ml1 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE2 ml2 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE3 ml3 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE4 ml4 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE5 ml5 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE6 ml6 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE7 ml7 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE8 ml8 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE9 ml9 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE10 ml10 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE11 ml11 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE12 ml12 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE13 ml13 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE14 ml14 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XMPRE15 ml15 0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
CML0 ml0 0 67f
CML1 ml1 0 67f
CML2 ml2 0 67f
CML3 ml3 0 67f
CML4 ml4 0 67f
CML5 ml5 0 67f
CML6 ml6 0 67f
CML7 ml7 0 67f
CML8 ml8 0 67f
CML9 ml9 0 67f
CML10 ml10 0 67f
CML11 ml11 0 67f
CML12 ml12 0 67f
CML13 ml13 0 67f
CML14 ml14 0 67f
CML15 ml15 0 67f

* ---- defined start: every cell holds Q = 0 ----
.ic v(xc0_0.q)=0 v(xc0_0.qb)={vdd} v(xc0_1.q)=0 v(xc0_1.qb)={vdd}
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vdd} v(xc1_1.q)=0 v(xc1_1.qb)={vdd}
.ic v(xc2_0.q)=0 v(xc2_0.qb)={vdd} v(xc2_1.q)=0 v(xc2_1.qb)={vdd}
.ic v(xc3_0.q)=0 v(xc3_0.qb)={vdd} v(xc3_1.q)=0 v(xc3_1.qb)={vdd}
.ic v(xc4_0.q)=0 v(xc4_0.qb)={vdd} v(xc4_1.q)=0 v(xc4_1.qb)={vdd}
.ic v(xc5_0.q)=0 v(xc5_0.qb)={vdd} v(xc5_1.q)=0 v(xc5_1.qb)={vdd}
.ic v(xc6_0.q)=0 v(xc6_0.qb)={vdd} v(xc6_1.q)=0 v(xc6_1.qb)={vdd}
.ic v(xc7_0.q)=0 v(xc7_0.qb)={vdd} v(xc7_1.q)=0 v(xc7_1.qb)={vdd}
.ic v(xc8_0.q)=0 v(xc8_0.qb)={vdd} v(xc8_1.q)=0 v(xc8_1.qb)={vdd}
.ic v(xc9_0.q)=0 v(xc9_0.qb)={vdd} v(xc9_1.q)=0 v(xc9_1.qb)={vdd}
.ic v(xc10_0.q)=0 v(xc10_0.qb)={vdd} v(xc10_1.q)=0 v(xc10_1.qb)={vdd}
.ic v(xc11_0.q)=0 v(xc11_0.qb)={vdd} v(xc11_1.q)=0 v(xc11_1.qb)={vdd}
.ic v(xc12_0.q)=0 v(xc12_0.qb)={vdd} v(xc12_1.q)=0 v(xc12_1.qb)={vdd}
.ic v(xc13_0.q)=0 v(xc13_0.qb)={vdd} v(xc13_1.q)=0 v(xc13_1.qb)={vdd}
.ic v(xc14_0.q)=0 v(xc14_0.qb)={vdd} v(xc14_1.q)=0 v(xc14_1.qb)={vdd}
.ic v(xc15_0.q)=0 v(xc15_0.qb)={vdd} v(xc15_1.q)=0 v(xc15_1.qb)={vdd}

.save v(vdd) v(wstb) v(wlany) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(bl0) v(blb0) v(bl1) v(blb1) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1)
.save v(xc0_0.q) v(xc0_1.q)
.save v(xc1_0.q) v(xc1_1.q)
.save v(xc2_0.q) v(xc2_1.q)
.save v(xc3_0.q) v(xc3_1.q)
.save v(xc4_0.q) v(xc4_1.q)
.save v(xc5_0.q) v(xc5_1.q)
.save v(xc6_0.q) v(xc6_1.q)
.save v(xc7_0.q) v(xc7_1.q)
.save v(xc8_0.q) v(xc8_1.q)
.save v(xc9_0.q) v(xc9_1.q)
.save v(xc10_0.q) v(xc10_1.q)
.save v(xc11_0.q) v(xc11_1.q)
.save v(xc12_0.q) v(xc12_1.q)
.save v(xc13_0.q) v(xc13_1.q)
.save v(xc14_0.q) v(xc14_1.q)
.save v(xc15_0.q) v(xc15_1.q)

.control
set num_threads=1
tran 50p 325n
let vh = v(vdd)[0]/2
* the write sequence (write n: address, data bit 0, data bit 1)
compose addr values 0 15 1 14 3 12 2 13 6 9 7 8 5 10 4 11 12 3 13 2 15 0 14 1 10 5 11 4 9 6 8 7
compose dat0 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose dat1 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let mem = vector(32)*0
let nerr = 0
let nwrites = 0
let nmissing = 0
let twmax = 0
* timing: every cell that a write flips, WSTB 50 % rise to its Q crossing 50 %
let n = 0
while n < 32
  let a = addr[n]
  set aw = $&a
  let tstart = n*10e-9 + 4.5e-9
  let c = 0
  while c < 2
    set cc = $&c
    let bit = dat0[n]
    if c > 0
      let bit = dat1[n]
    end
    if bit <> mem[2*a + c]
      let tw = -1
      meas tran tw trig v(wstb) val=$&vh td=$&tstart rise=1 targ v(xc{$aw}_{$cc}.q) val=$&vh td=$&tstart cross=1
      if tw < 0
        let nmissing = nmissing + 1
      end
      if tw > twmax
        let twmax = tw
      end
    end
    let mem[2*a + c] = bit
    let c = c + 1
  end
  let n = n + 1
end
* contents: after each write n, at t = 10 ns * (n + 1) + 4.8 ns, on a 50 ps grid
* (linearize opens a new plot: carry the figures so far over as variables)
set twv = $&twmax
set missv = $&nmissing
set vhv = $&vh
linearize v(xc0_0.q) v(xc0_1.q) v(xc1_0.q) v(xc1_1.q) v(xc2_0.q) v(xc2_1.q) v(xc3_0.q) v(xc3_1.q) v(xc4_0.q) v(xc4_1.q) v(xc5_0.q) v(xc5_1.q) v(xc6_0.q) v(xc6_1.q) v(xc7_0.q) v(xc7_1.q) v(xc8_0.q) v(xc8_1.q) v(xc9_0.q) v(xc9_1.q) v(xc10_0.q) v(xc10_1.q) v(xc11_0.q) v(xc11_1.q) v(xc12_0.q) v(xc12_1.q) v(xc13_0.q) v(xc13_1.q) v(xc14_0.q) v(xc14_1.q) v(xc15_0.q) v(xc15_1.q)
let npts = length(time)
compose addr values 0 15 1 14 3 12 2 13 6 9 7 8 5 10 4 11 12 3 13 2 15 0 14 1 10 5 11 4 9 6 8 7
compose dat0 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose dat1 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let vh = $vhv
let twmax = $twv
let nmissing = $missv
let nerr = 0
let nwrites = 0
let mem = vector(32)*0
let n = 0
while n < 32
  let a = addr[n]
  let mem[2*a] = dat0[n]
  let mem[2*a + 1] = dat1[n]
  let k = ((n + 1)*10e-9 + 4.8e-9)/50e-12
  let k = floor(k + 0.5)
  if k > npts - 1
    let nmissing = nmissing + 1
    let k = npts - 1
  end
  set kk = $&k
  let r = 0
  while r < 16
    set rw = $&r
    let c = 0
    while c < 2
      set cc = $&c
      let vq = v(xc{$rw}_{$cc}.q)[$kk]
      let got = 0
      if vq > vh
        let got = 1
      end
      if got <> mem[2*r + c]
        let nerr = nerr + 1
        echo "wrong cell after write $&n: word $&r bit $&c q $&vq"
      end
      let c = c + 1
    end
    let r = r + 1
  end
  let nwrites = nwrites + 1
  let n = n + 1
end
if nmissing > 0
  echo "error: $&nmissing measures missing"
  quit 1
end
let twns = twmax*1e9
echo "write_errors = $&nerr"
echo "writes = $&nwrites"
echo "t_write_ns = $&twns"
.endc
.end
