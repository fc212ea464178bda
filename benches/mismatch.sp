apacam mismatch bench
* ----------------------------------------------------------------------------
* mismatch.sp  held and one-bit-miss words under mismatch, signed margin
* ----------------------------------------------------------------------------
.include $ROOT/benches/common.inc
.include $ROOT/spice/apacam_core.sp
* start state: words 0-14 hold the base key, word 15 the base key with bit 15 flipped
.include $ROOT/build/ic_oneoff_a5c3.inc
VDD  vdd  0 {vdd}
VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}

* key pins: the base key, then bit 15 flipped for the second search, through 1 kOhm
VK0  k0s  0 {base0*vdd}
VK1  k1s  0 {base1*vdd}
VK2  k2s  0 {base2*vdd}
VK3  k3s  0 {base3*vdd}
VK4  k4s  0 {base4*vdd}
VK5  k5s  0 {base5*vdd}
VK6  k6s  0 {base6*vdd}
VK7  k7s  0 {base7*vdd}
VK8  k8s  0 {base8*vdd}
VK9  k9s  0 {base9*vdd}
VK10 k10s 0 {base10*vdd}
VK11 k11s 0 {base11*vdd}
VK12 k12s 0 {base12*vdd}
VK13 k13s 0 {base13*vdd}
VK14 k14s 0 {base14*vdd}
VK15 k15s 0 PWL(0 {base15*vdd} 10.3n {base15*vdd} 10.4n {(1 - base15)*vdd})
RK0  k0s  key0  1k
RK1  k1s  key1  1k
RK2  k2s  key2  1k
RK3  k3s  key3  1k
RK4  k4s  key4  1k
RK5  k5s  key5  1k
RK6  k6s  key6  1k
RK7  k7s  key7  1k
RK8  k8s  key8  1k
RK9  k9s  key9  1k
RK10 k10s key10 1k
RK11 k11s key11 1k
RK12 k12s key12 1k
RK13 k13s key13 1k
RK14 k14s key14 1k
RK15 k15s key15 1k

* write pins idle
VWS wss 0 0
XWS wss wstb vdd 0 drv_buf
RWA wa 0 1k
RWD wd 0 1k

* SE: two searches, 100 ps edges into a real buffer
VSE ses 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
XSE ses se vdd 0 drv_buf
XCORE key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wa wa wa wa wd wd wd wd wd wd wd wd wd wd wd wd wd wd wd wd
+ se wstb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vdd vdda vdds 0 apacam_core
CM0  m0  0 10f
CM1  m1  0 10f
CM2  m2  0 10f
CM3  m3  0 10f
CM4  m4  0 10f
CM5  m5  0 10f
CM6  m6  0 10f
CM7  m7  0 10f
CM8  m8  0 10f
CM9  m9  0 10f
CM10 m10 0 10f
CM11 m11 0 10f
CM12 m12 0 10f
CM13 m13 0 10f
CM14 m14 0 10f
CM15 m15 0 10f
.save v(se) v(xcore.sae) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(m7) v(m8) v(m9) v(m10) v(m11) v(m12) v(m13) v(m14) v(m15)
.save v(xcore.xrow0.xsa_oa) v(xcore.xrow1.xsa_oa) v(xcore.xrow2.xsa_oa) v(xcore.xrow3.xsa_oa)
.save v(xcore.xrow4.xsa_oa) v(xcore.xrow5.xsa_oa) v(xcore.xrow6.xsa_oa) v(xcore.xrow7.xsa_oa)
.save v(xcore.xrow8.xsa_oa) v(xcore.xrow9.xsa_oa) v(xcore.xrow10.xsa_oa) v(xcore.xrow11.xsa_oa)
.save v(xcore.xrow12.xsa_oa) v(xcore.xrow13.xsa_oa) v(xcore.xrow14.xsa_oa) v(xcore.xrow15.xsa_oa)
.save v(xcore.xrow0.xsa_ob) v(xcore.xrow1.xsa_ob) v(xcore.xrow2.xsa_ob) v(xcore.xrow3.xsa_ob)
.save v(xcore.xrow4.xsa_ob) v(xcore.xrow5.xsa_ob) v(xcore.xrow6.xsa_ob) v(xcore.xrow7.xsa_ob)
.save v(xcore.xrow8.xsa_ob) v(xcore.xrow9.xsa_ob) v(xcore.xrow10.xsa_ob) v(xcore.xrow11.xsa_ob)
.save v(xcore.xrow12.xsa_ob) v(xcore.xrow13.xsa_ob) v(xcore.xrow14.xsa_ob) v(xcore.xrow15.xsa_ob)
.save v(xcore.xrow0.ml) v(xcore.xrow1.ml) v(xcore.xrow2.ml) v(xcore.xrow3.ml)
.save v(xcore.xrow4.ml) v(xcore.xrow5.ml) v(xcore.xrow6.ml) v(xcore.xrow7.ml)
.save v(xcore.xrow8.ml) v(xcore.xrow9.ml) v(xcore.xrow10.ml) v(xcore.xrow11.ml)
.save v(xcore.xrow12.ml) v(xcore.xrow13.ml) v(xcore.xrow14.ml) v(xcore.xrow15.ml)
.save v(xcore.ref)

.control
set num_threads=1
option noopiter klu reltol=1e-3

* ---- run, start check after the first step ----
stop when time > 1p
tran 10p 20n 0 20p
.include $ROOT/build/check_oneoff_a5c3.inc
delete all
resume
let vh = v(vdd)[0]/2

* ---- each search: flags read at the capture edge, margin at each decision ----
* search 1 (base key): words 0-14 match, word 15 misses by one bit
* search 2 (bit 15 flipped): word 15 matches, words 0-14 miss by one bit
let errors = 0
let worst = 10
let k = 1
while k <= 2
  let tcap = (k*10 - 0.1)*1e-9
  let w = 0
  while w < 16
    let held = 0
    if k = 1 and w < 15
      let held = 1
    end
    if k = 2 and w = 15
      let held = 1
    end
    let vm = -100
    meas tran vm find v(m$&w) at=$&tcap
    if vm < -10
      echo "error: MATCH$&w not found in search $&k"
      quit 1
    end
    if (vm > vh) <> (held > 0.5)
      let errors = errors + 1
    end
    set ws = $&w
    * the decision: the first of the two outputs to fall through half the supply
    let tfrom = (k - 1)*10e-9
    let tto = tfrom + 9e-9
    let toa = -1
    let tob = -1
    * only an output that falls through half the supply has a crossing to measure; the
    * loser's measure would fail and void the run
    let oalo = 10
    let oblo = 10
    meas tran oalo min v(xcore.xrow{$ws}.xsa_oa) from=$&tfrom to=$&tto
    meas tran oblo min v(xcore.xrow{$ws}.xsa_ob) from=$&tfrom to=$&tto
    if oalo < vh
      meas tran toa when v(xcore.xrow{$ws}.xsa_oa)=$&vh fall=1 td=$&tfrom
    end
    if oblo < vh
      meas tran tob when v(xcore.xrow{$ws}.xsa_ob)=$&vh fall=1 td=$&tfrom
    end
    let tdec = toa
    if tob > tfrom
      if toa < tfrom or tob < toa
        let tdec = tob
      end
    end
    if tdec < tfrom or tdec > tto
      echo "error: the amplifier of word $&w did not decide in search $&k"
      quit 1
    end
    let vgm = -100
    let vgr = -100
    meas tran vgm find v(xcore.xrow{$ws}.ml) at=$&tdec
    meas tran vgr find v(xcore.ref) at=$&tdec
    if vgm < -10 or vgr < -10
      echo "error: word $&w's line or REF not found in search $&k"
      quit 1
    end
    let m = vgr - vgm
    if held > 0.5
      let m = vgm - vgr
    end
    if m < worst
      let worst = m
    end
    let w = w + 1
  end
  let k = k + 1
end
echo "errors = $&errors"
let margin_mv = worst*1e3
echo "margin_mv = $&margin_mv"
.endc
.end
