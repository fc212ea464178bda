apacam function bench, one part of the pattern
* ----------------------------------------------------------------------------
* function.sp  whole core and controller write and search the pattern
* ----------------------------------------------------------------------------
* scripts/function_run.py puts the corner's header and cells in front of this deck and
* writes part.inc beside it: the chip side (d_cosim model tbmodel), the complete state at
* the part's start, .csparam tstop, nsearch and refratio, and the cells' end measures.
* The deck prints raw figures; the runner checks them against the chip side's record.

.include $ROOT/benches/common.inc
.include $ROOT/spice/apacam_core.sp
.include $ROOT/benches/function_fixture.inc

* ---- digital side -----------------------------------------------------------
* One output list: dout_a (wd, wa, wstb, se) then dout_b (key), most significant bit
* first. A third list would be read as inouts.
.model adc_in  adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=10p fall_delay=10p)
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1f)
.include part.inc

aadc [clkb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15] [clkd md0 md1 md2 md3 md4 md5 md6 md7 md8 md9 md10 md11 md12 md13 md14 md15] adc_in
acosim [ md15 md14 md13 md12 md11 md10 md9 md8 md7 md6 md5 md4 md3 md2 md1 md0 clkd ] [ wdd15 wdd14 wdd13 wdd12 wdd11 wdd10 wdd9 wdd8 wdd7 wdd6 wdd5 wdd4 wdd3 wdd2 wdd1 wdd0 wad3 wad2 wad1 wad0 wstbd sed kd15 kd14 kd13 kd12 kd11 kd10 kd9 kd8 kd7 kd6 kd5 kd4 kd3 kd2 kd1 kd0 ] tbmodel
adac [sed wstbd kd0 kd1 kd2 kd3 kd4 kd5 kd6 kd7 kd8 kd9 kd10 kd11 kd12 kd13 kd14 kd15 wad0 wad1 wad2 wad3 wdd0 wdd1 wdd2 wdd3 wdd4 wdd5 wdd6 wdd7 wdd8 wdd9 wdd10 wdd11 wdd12 wdd13 wdd14 wdd15] [ses wsts k0s k1s k2s k3s k4s k5s k6s k7s k8s k9s k10s k11s k12s k13s k14s k15s wa0s wa1s wa2s wa3s wd0s wd1s wd2s wd3s wd4s wd5s wd6s wd7s wd8s wd9s wd10s wd11s wd12s wd13s wd14s wd15s] dac_out

* ---- probes -----------------------------------------------------------------
.save v(vdd) v(vdda) v(se) v(xcore.sae) v(xcore.ref)
.save v(key0) v(key1) v(key2) v(key3) v(key4) v(key5) v(key6) v(key7)
.save v(key8) v(key9) v(key10) v(key11) v(key12) v(key13) v(key14) v(key15)
.save v(xcore.xrow0.ml)  v(xcore.xrow1.ml)  v(xcore.xrow2.ml)  v(xcore.xrow3.ml)
.save v(xcore.xrow4.ml)  v(xcore.xrow5.ml)  v(xcore.xrow6.ml)  v(xcore.xrow7.ml)
.save v(xcore.xrow8.ml)  v(xcore.xrow9.ml)  v(xcore.xrow10.ml) v(xcore.xrow11.ml)
.save v(xcore.xrow12.ml) v(xcore.xrow13.ml) v(xcore.xrow14.ml) v(xcore.xrow15.ml)
.save v(xcore.xrow0.xsa_oa) v(xcore.xrow1.xsa_oa) v(xcore.xrow2.xsa_oa) v(xcore.xrow3.xsa_oa)
.save v(xcore.xrow4.xsa_oa) v(xcore.xrow5.xsa_oa) v(xcore.xrow6.xsa_oa) v(xcore.xrow7.xsa_oa)
.save v(xcore.xrow8.xsa_oa) v(xcore.xrow9.xsa_oa) v(xcore.xrow10.xsa_oa) v(xcore.xrow11.xsa_oa)
.save v(xcore.xrow12.xsa_oa) v(xcore.xrow13.xsa_oa) v(xcore.xrow14.xsa_oa) v(xcore.xrow15.xsa_oa)
.save v(xcore.xrow0.xsa_ob) v(xcore.xrow1.xsa_ob) v(xcore.xrow2.xsa_ob) v(xcore.xrow3.xsa_ob)
.save v(xcore.xrow4.xsa_ob) v(xcore.xrow5.xsa_ob) v(xcore.xrow6.xsa_ob) v(xcore.xrow7.xsa_ob)
.save v(xcore.xrow8.xsa_ob) v(xcore.xrow9.xsa_ob) v(xcore.xrow10.xsa_ob) v(xcore.xrow11.xsa_ob)
.save v(xcore.xrow12.xsa_ob) v(xcore.xrow13.xsa_ob) v(xcore.xrow14.xsa_ob) v(xcore.xrow15.xsa_ob)

.control
set num_threads=1

* ---- run ------------------------------------------------------------------
* Sparse, not KLU: with KLU and the XSPICE bridges the first nanosecond never ends.
* The runner gives every node its value at rest as a .nodeset and every cell its stored bit
* as a .ic, so the operating point converges in a few Newton steps; one that fell back to a
* transient operating point would drop the .ic, which the runner's start check catches.
* xtrtol 3 where the bridges would cut trtol to 1: at 7 a write at sf (extracted rows) took
* a 116 ps step across a flipping cell and its Newton never converged again (timestep too
* small); 3 costs 29 % more iterations. reltol 5e-4 gave the margin and ratio of a reltol
* 1e-4 run within 1 mV and 0.002, in a third of its time; 1e-3 moved a line's sampled gate
* by 19 mV. Steps up to 2 ns where nothing moves: against 0.5 ns, 8-19 % less CPU at tt, sf
* and fast, margin within 0.11 mV and the ratio within 0.0001.
set xtrtol=3
option reltol=5e-4
tran 100p $&tstop 0 2n
let vsup = v(vdd)[0]
let vh = vsup/2

* ---- every cell at the first time point, for the runner's start check ---------
let w = 0
while w < 16
  set ws = $&w
  let b = 0
  while b < 16
    set bs = $&b
    * a node that is not there leaves vq as it was: start from a value the runner refuses
    let vq = -100
    let vq = v(xcore.xrow{$ws}.xc{$bs}_q)[0]
    echo "qs_{$ws}_{$bs} = $&vq"
    let b = b + 1
  end
  let w = w + 1
end

* ---- every sense edge: its time, the bounce's step, the key, each amplifier ----
let k = 1
while k <= nsearch
  set ks = $&k
  let tsae = -1
  meas tran tsae when v(xcore.sae)=$&vh rise=$&k
  if tsae < 0
    echo "error: sense edge $&k of $&nsearch is missing"
    quit 1
  end
  echo "tsae_{$ks} = $&tsae"
  let tbnc = -1
  let tlook = tsae - 0.5e-9
  meas tran tbnc when v(vdda)=$&vsup fall=1 td=$&tlook
  if tbnc < 0
    echo "error: no bounce step near sense edge $&k"
    quit 1
  end
  echo "tbounce_{$ks} = $&tbnc"
  let b = 0
  while b < 16
    set bs = $&b
    let vk = -100
    meas tran vk find v(key$&b) at=$&tsae
    if vk < -10
      echo "error: key$&b not found at sense edge $&k"
      quit 1
    end
    echo "key_{$ks}_{$bs} = $&vk"
    let b = b + 1
  end
  let w = 0
  while w < 16
    set ws = $&w
    * the decision: the first of the two outputs to fall through half the supply
    let toa = -1
    let tob = -1
    meas tran toa when v(xcore.xrow{$ws}.xsa_oa)=$&vh fall=1 td=$&tsae
    meas tran tob when v(xcore.xrow{$ws}.xsa_ob)=$&vh fall=1 td=$&tsae
    let tdec = toa
    if tob > tsae
      if toa < tsae or tob < toa
        let tdec = tob
      end
    end
    if tdec < tsae or tdec > tsae + 3e-9
      echo "error: the amplifier of word $&w did not decide within 3 ns of sense edge $&k"
      quit 1
    end
    let vgm = -100
    let vgr = -100
    meas tran vgm find v(xcore.xrow{$ws}.ml) at=$&tdec
    meas tran vgr find v(xcore.ref) at=$&tdec
    if vgm < -10 or vgr < -10
      echo "error: word $&w's line or REF not found at sense edge $&k"
      quit 1
    end
    echo "tdec_{$ks}_{$ws} = $&tdec"
    echo "gm_{$ks}_{$ws} = $&vgm"
    echo "gr_{$ks}_{$ws} = $&vgr"
    let w = w + 1
  end
  let k = k + 1
end

* no extra sense edge: a dropped search or an idle cycle must not fire SAE
let textra = -1
meas tran textra when v(xcore.sae)=$&vh rise=$&k
if textra > 0
  echo "error: more than $&nsearch sense edges in this part"
  quit 1
end

* ---- line levels before the first search, for the reference ratio ------------
if refratio > 0
  let tse1 = -1
  meas tran tse1 when v(se)=$&vh rise=1
  if tse1 < 0
    echo "error: the first search's SE edge is missing"
    quit 1
  end
  let vref0 = -100
  meas tran vref0 find v(xcore.ref) at=$&tse1
  if vref0 < -10
    echo "error: REF not found at the first search"
    quit 1
  end
  echo "ref_se = $&vref0"
  let w = 0
  while w < 16
    set ws = $&w
    let vml0 = -100
    meas tran vml0 find v(xcore.xrow{$ws}.ml) at=$&tse1
    if vml0 < -10
      echo "error: word $&w's line not found at the first search"
      quit 1
    end
    echo "ml_se_{$ws} = $&vml0"
    let w = w + 1
  end
end
echo "part_done = 1"
.endc
.end
