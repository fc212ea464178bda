apacam write bench
* ----------------------------------------------------------------------------
* write.sp  32 back-to-back writes through latches, decoder and bit lines
* ----------------------------------------------------------------------------
.include $ROOT/benches/common.inc
* pins, start state and saves: scripts/gen_write.py
.include $ROOT/benches/write_stim.inc

VDD vdd 0 {vdd}

* ---- WSTB: pulse through the controller's buffer (two inverters, common.inc) ----
VWSTB wstbs 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
XBUF wstbs wstb vdd 0 drv_buf
* WSTB wire: from the controller along the latch row to the decoder, ~50 um
CWWSTB wstb 0 5f
* the other 14 WD latches' WSTB pins (0.87 fF each)
CLWSTB wstb 0 12.2f

* ---- address and data pins: through 1 kOhm; 100 ps edges, 0.2 ns after each rising edge ----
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

.save v(vdd) v(wstb) v(wlany) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(bl0) v(blb0) v(bl1) v(blb1) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1)
.control
set num_threads=1
* noopiter: at slow the plain Newton start fails, and the fallback (a transient operating
* point) drops every .ic; the start check below stops the run if the state is not the .ic's.
* No step cap: a 50 ps cap cost 25 % more CPU for t_write 0.3 ps apart at tt.
option noopiter klu

* ---- start check: the run pauses after its first step ----
stop when time > 1p
tran 0.5n 325n
.include $ROOT/benches/write_check.inc
delete all
resume

.include $ROOT/benches/write_seq.inc
let vh = v(vdd)[0]/2
set addrlist = ( $&addr )
set dat0list = ( $&dat0 )
set dat1list = ( $&dat1 )

* ---- t_write: WSTB's rise to each flipped cell's Q, both inside the write's cycle ----
* A flip that does not end inside its cycle counts as a write error.
let mem = vector(32)*0
let twmax = -1
let nflips = 0
let nlate = 0
let n = 0
while n < 32
  let a = addr[n]
  set aw = $&a
  let tcycle = n*10e-9
  let tnext = tcycle + 10e-9
  let tws = -1
  meas tran tws when v(wstb)=$&vh rise=1 td=$&tcycle
  if tws < tcycle or tws > tnext
    echo "error: WSTB did not rise in the cycle of write $&n"
    quit 1
  end
  let c = 0
  while c < 2
    set cc = $&c
    let bit = dat0[n]
    if c > 0
      let bit = dat1[n]
    end
    if bit <> mem[2*a + c]
      let nflips = nflips + 1
      let tq = -1
      if bit > 0
        meas tran tq when v(xc{$aw}_{$cc}.q)=$&vh rise=1 td=$&tcycle
      else
        meas tran tq when v(xc{$aw}_{$cc}.q)=$&vh fall=1 td=$&tcycle
      end
      if tq < tws or tq > tnext
        echo "late flip: write $&n, word $&a bit $&c, Q crossed at $&tq s"
        let nlate = nlate + 1
      else
        if tq - tws > twmax
          let twmax = tq - tws
        end
      end
    end
    let mem[2*a + c] = bit
    let c = c + 1
  end
  let n = n + 1
end
set twv = $&twmax
set flipsv = $&nflips
set latev = $&nlate
set vhv = $&vh

* ---- contents: every cell after each write n, at 10 ns * (n + 1) + 4.5 ns ----
* There the next write's address and data are in, the word line of write n is down and the
* next WSTB not yet up. linearize opens a plot of its own, on the transient's 0.5 ns grid.
linearize v(xc0_0.q) v(xc0_1.q) v(xc1_0.q) v(xc1_1.q) v(xc2_0.q) v(xc2_1.q) v(xc3_0.q) v(xc3_1.q) v(xc4_0.q) v(xc4_1.q) v(xc5_0.q) v(xc5_1.q) v(xc6_0.q) v(xc6_1.q) v(xc7_0.q) v(xc7_1.q) v(xc8_0.q) v(xc8_1.q) v(xc9_0.q) v(xc9_1.q) v(xc10_0.q) v(xc10_1.q) v(xc11_0.q) v(xc11_1.q) v(xc12_0.q) v(xc12_1.q) v(xc13_0.q) v(xc13_1.q) v(xc14_0.q) v(xc14_1.q) v(xc15_0.q) v(xc15_1.q)
compose addr values $addrlist
compose dat0 values $dat0list
compose dat1 values $dat1list
let vh = $vhv
let npts = length(time)
let tgrid = time[1] - time[0]
let nerr = $latev
let nwrites = 0
let nmissing = 0
let mem = vector(32)*0
let n = 0
while n < 32
  let a = addr[n]
  let mem[2*a] = dat0[n]
  let mem[2*a + 1] = dat1[n]
  let k = floor(((n + 1)*10e-9 + 4.5e-9)/tgrid + 0.5)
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
  echo "error: the run ended before $&nmissing of the checks"
  quit 1
end
let nflips = $flipsv
if nflips < 1
  echo "error: the sequence flips no cell"
  quit 1
end
let twmax = $twv
if twmax < 0
  echo "error: no flip ended inside its cycle, so t_write has no value"
  quit 1
end
let twns = twmax*1e9
echo "write_errors = $&nerr"
echo "writes = $&nwrites"
echo "flips = $&nflips"
echo "t_write_ns = $&twns"
.endc
.end
