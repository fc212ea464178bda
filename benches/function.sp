apacam function: the whole circuit writes and searches the specification's pattern
* The core (transistors) with the search controller (rtl/apacam_ctrl.sv) and the chip
* side (benches/function_tb.sv) in Icarus through d_cosim. The bench clock (100 MHz)
* reaches the controller through a real buffer; SE and WSTB reach the core through
* real buffers; the key, write-address and write-data pins are driven through 1 kOhm
* with 100 ps edges. The array supply VDDA carries a 60 mV peak-to-peak bounce timed to
* the sense edge: +30 mV until 0.5 ns after SE rises (just before the earliest SAE, at
* the fast corner), -30 mV until 3 ns after, with 100 ps edges, in every search cycle.
* Prints: errors and searches (from the chip side, when the pattern has ended),
* ref_ratio (REF's fall over the mean fall of the 16 one-bit misses at SAE of the
* base-key search) and margin_mv (worst |ML - REF| at SAE over every word and search).
*
* One run of this deck is one part of the pattern (architecture 4.5: past 15 minutes a
* corner, the function bench is split inside its command). scripts/function_run.py puts
* the signoff header and cells in front of it and writes part.inc into the part's folder:
* the chip side built for the part (the d_cosim model tbmodel), the array's state at the
* part's start (.ic, from the chip side itself), and .csparam tstop (the part's length),
* nsearch (the sense edges it must see) and refratio (1 in the part that holds the
* base-key search).
.include $ROOT/benches/common.inc
.include $ROOT/spice/replica_full.sp
.include $ROOT/spice/replica_ref.sp
.include $ROOT/spice/word_row.sp
.include $ROOT/spice/apacam_core.sp
VDD  vdd  0 {vdd}
VBENCH vbench 0 {vdd}
* array supply: VDD plus the bounce (first search cycle's SE rises at 5 ns + 10 ns * n)
VBNC vdda vdd PULSE(30m -30m 5.5n 100p 100p 2.4n 10n)
* the sense amplifiers' supply pin on the array supply (an ammeter)
VDDS vdds vdda 0
* bench clock: 100 MHz, 50 % duty, first rising edge at 10 ns, through a real buffer
VCLK clks 0 PULSE(0 {vdd} 10n 100p 100p 4.9n 10n)
XCLK clks clkb vbench 0 drv_buf
CCLK clkb 0 5f
* ---- digital side: controller and chip stimulus in Icarus. One output list: the chip
* side's dout_a (wd, wa, wstb, se) then dout_b (key), most significant bit first.
.model adc_in adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=10p fall_delay=10p)
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1f)
.include part.inc

aadc [clkb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15] [clkd md0 md1 md2 md3 md4 md5 md6 md7 md8 md9 md10 md11 md12 md13 md14 md15] adc_in
acosim [ md15 md14 md13 md12 md11 md10 md9 md8 md7 md6 md5 md4 md3 md2 md1 md0 clkd ] [ wdd15 wdd14 wdd13 wdd12 wdd11 wdd10 wdd9 wdd8 wdd7 wdd6 wdd5 wdd4 wdd3 wdd2 wdd1 wdd0 wad3 wad2 wad1 wad0 wstbd sed kd15 kd14 kd13 kd12 kd11 kd10 kd9 kd8 kd7 kd6 kd5 kd4 kd3 kd2 kd1 kd0 ] tbmodel
adac [sed wstbd kd0 kd1 kd2 kd3 kd4 kd5 kd6 kd7 kd8 kd9 kd10 kd11 kd12 kd13 kd14 kd15 wad0 wad1 wad2 wad3 wdd0 wdd1 wdd2 wdd3 wdd4 wdd5 wdd6 wdd7 wdd8 wdd9 wdd10 wdd11 wdd12 wdd13 wdd14 wdd15] [ses wsts k0s k1s k2s k3s k4s k5s k6s k7s k8s k9s k10s k11s k12s k13s k14s k15s wa0s wa1s wa2s wa3s wd0s wd1s wd2s wd3s wd4s wd5s wd6s wd7s wd8s wd9s wd10s wd11s wd12s wd13s wd14s wd15s] dac_out
* controller outputs to the core through real buffers
XSE ses se vbench 0 drv_buf
XWS wsts wstb vbench 0 drv_buf
* key, write-address and write-data pins through 1 kOhm
RK0 k0s key0 1k
RK1 k1s key1 1k
RK2 k2s key2 1k
RK3 k3s key3 1k
RK4 k4s key4 1k
RK5 k5s key5 1k
RK6 k6s key6 1k
RK7 k7s key7 1k
RK8 k8s key8 1k
RK9 k9s key9 1k
RK10 k10s key10 1k
RK11 k11s key11 1k
RK12 k12s key12 1k
RK13 k13s key13 1k
RK14 k14s key14 1k
RK15 k15s key15 1k
RWA0 wa0s wa0 1k
RWA1 wa1s wa1 1k
RWA2 wa2s wa2 1k
RWA3 wa3s wa3 1k
RWD0 wd0s wd0 1k
RWD1 wd1s wd1 1k
RWD2 wd2s wd2 1k
RWD3 wd3s wd3 1k
RWD4 wd4s wd4 1k
RWD5 wd5s wd5 1k
RWD6 wd6s wd6 1k
RWD7 wd7s wd7 1k
RWD8 wd8s wd8 1k
RWD9 wd9s wd9 1k
RWD10 wd10s wd10 1k
RWD11 wd11s wd11 1k
RWD12 wd12s wd12 1k
RWD13 wd13s wd13 1k
RWD14 wd14s wd14 1k
RWD15 wd15s wd15 1k
XCORE key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wa0 wa1 wa2 wa3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ se wstb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vdd vdda vdds 0 apacam_core
* MATCH loads: wire to the controller's flag registers (~100 um)
CM0 m0 0 10f
CM1 m1 0 10f
CM2 m2 0 10f
CM3 m3 0 10f
CM4 m4 0 10f
CM5 m5 0 10f
CM6 m6 0 10f
CM7 m7 0 10f
CM8 m8 0 10f
CM9 m9 0 10f
CM10 m10 0 10f
CM11 m11 0 10f
CM12 m12 0 10f
CM13 m13 0 10f
CM14 m14 0 10f
CM15 m15 0 10f
.save v(key0) v(key1) v(key2) v(key3) v(key4) v(key5) v(key6) v(key7) v(key8) v(key9) v(key10) v(key11) v(key12) v(key13) v(key14) v(key15)
.save v(se) v(vdd) v(vdda) v(xcore.sae) v(xcore.ref) v(xcore.mlr) v(xcore.xrow0.ml) v(xcore.xrow1.ml) v(xcore.xrow2.ml) v(xcore.xrow3.ml) v(xcore.xrow4.ml) v(xcore.xrow5.ml) v(xcore.xrow6.ml) v(xcore.xrow7.ml) v(xcore.xrow8.ml) v(xcore.xrow9.ml) v(xcore.xrow10.ml) v(xcore.xrow11.ml) v(xcore.xrow12.ml) v(xcore.xrow13.ml) v(xcore.xrow14.ml) v(xcore.xrow15.ml)
.control
set num_threads=1
* reltol 1e-3 (the configuration's is 1e-4) and no plain Newton try before gmin stepping:
* the access deck gave the same access time to 0.1 ps with reltol 1e-3. The Sparse solver,
* not KLU: with KLU and the XSPICE bridges the first nanosecond never finished (design
* notes 4). Time steps at most 50 ps: 100 ps moved the access time by 50 ps.
option reltol=1e-3 noopiter
* the part's cycles of 10 ns from the first rising edge at 10 ns, and 15 ns for the last check
tran 10p $&tstop 0 50p
let vh = v(vdd)[0]/2
* ---- sense margin at every search: |ML - REF| at SAE, every word
let nsae = 0
let worst = 10
let k = 1
while k <= nsearch
  let ts = -1
  meas tran ts when v(xcore.sae)=$&vh rise=$&k
  if ts < 0
    echo "error: sense edge $&k of $&nsearch is missing"
    quit 1
  end
  let nsae = nsae + 1
  let vref = -100
  meas tran vref find v(xcore.ref) at=$&ts
  if vref < -10
    echo "error: REF not found at sense edge $&k"
    quit 1
  end
  foreach nd xcore.xrow0.ml xcore.xrow1.ml xcore.xrow2.ml xcore.xrow3.ml xcore.xrow4.ml xcore.xrow5.ml xcore.xrow6.ml xcore.xrow7.ml xcore.xrow8.ml xcore.xrow9.ml xcore.xrow10.ml xcore.xrow11.ml xcore.xrow12.ml xcore.xrow13.ml xcore.xrow14.ml xcore.xrow15.ml
    let vml = -100
    meas tran vml find v($nd) at=$&ts
    if vml < -10
      echo "error: $nd not found at sense edge $&k"
      quit 1
    end
    if abs(vml - vref) < worst
      let worst = abs(vml - vref)
    end
  end
  let k = k + 1
end
* no extra sense edge: a search dropped or an idle cycle must not fire SAE
let textra = -1
meas tran textra when v(xcore.sae)=$&vh rise=$&k
if textra > 0
  echo "error: more than $&nsearch sense edges in this part"
  quit 1
end
let margin_mv = worst*1e3
echo "margin_mv = $&margin_mv"
echo "sense_edges = $&nsae"
* ---- reference ratio at the base-key search (the part's first search: 16 one-bit misses)
if refratio > 0
  let tse1 = -1
  let tsae1 = -1
  meas tran tse1 when v(se)=$&vh rise=1
  meas tran tsae1 when v(xcore.sae)=$&vh rise=1
  if tse1 < 0 or tsae1 < 0
    echo "error: the base-key search's SE or SAE edge is missing"
    quit 1
  end
  let ref0 = -100
  let ref1 = -100
  meas tran ref0 find v(xcore.ref) at=$&tse1
  meas tran ref1 find v(xcore.ref) at=$&tsae1
  if ref0 < -10 or ref1 < -10
    echo "error: REF not found at the base-key search"
    quit 1
  end
  * the key at the core's pins at SAE must be the base key 0xA5C3 (bit 0 first): the chip
  * side's flags alone can't tell, since any wrong key also misses every word (notes 7)
  let kbits = vector(16)
  compose kbits values 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1
  let kb = 0
  while kb < 16
    let vk = -100
    meas tran vk find v(key$&kb) at=$&tsae1
    if vk < -10
      echo "error: key$&kb not found at the base-key search"
      quit 1
    end
    if (vk > vh) <> (kbits[kb] > 0.5)
      echo "error: key$&kb is $&vk V at the base-key search's SAE, not bit $&kb of 0xA5C3"
      quit 1
    end
    let kb = kb + 1
  end
  let fallsum = 0
  foreach nd xcore.xrow0.ml xcore.xrow1.ml xcore.xrow2.ml xcore.xrow3.ml xcore.xrow4.ml xcore.xrow5.ml xcore.xrow6.ml xcore.xrow7.ml xcore.xrow8.ml xcore.xrow9.ml xcore.xrow10.ml xcore.xrow11.ml xcore.xrow12.ml xcore.xrow13.ml xcore.xrow14.ml xcore.xrow15.ml
    let ml0 = -100
    let ml1 = -100
    meas tran ml0 find v($nd) at=$&tse1
    meas tran ml1 find v($nd) at=$&tsae1
    if ml0 < -10 or ml1 < -10
      echo "error: $nd not found at the base-key search"
      quit 1
    end
    let fallsum = fallsum + ml0 - ml1
  end
  let ref_ratio = (ref0 - ref1)/(fallsum/16)
  echo "ref_ratio = $&ref_ratio"
end
.endc
.end
