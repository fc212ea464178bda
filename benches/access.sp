apacam access bench
* ----------------------------------------------------------------------------
* access.sp  search enable to match flag, 16 one-bit misses
* ----------------------------------------------------------------------------
.include $ROOT/benches/common.inc
.include $ROOT/spice/apacam_core.sp
* start state: word i is the base key with bit i flipped, so the base key misses every word by one bit
.include $ROOT/build/ic_onebit_a5c3.inc
VDD  vdd  0 {vdd}
VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}
* key pins: the base key (base0..base15, from the start state's file), held, through 1 kOhm
VK0 k0s 0 {base0*vdd}
VK1 k1s 0 {base1*vdd}
VK2 k2s 0 {base2*vdd}
VK3 k3s 0 {base3*vdd}
VK4 k4s 0 {base4*vdd}
VK5 k5s 0 {base5*vdd}
VK6 k6s 0 {base6*vdd}
VK7 k7s 0 {base7*vdd}
VK8 k8s 0 {base8*vdd}
VK9 k9s 0 {base9*vdd}
VK10 k10s 0 {base10*vdd}
VK11 k11s 0 {base11*vdd}
VK12 k12s 0 {base12*vdd}
VK13 k13s 0 {base13*vdd}
VK14 k14s 0 {base14*vdd}
VK15 k15s 0 {base15*vdd}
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
* write pins idle: address and data low through 1 kOhm, WSTB low through the buffer
VWS wss 0 0
XWS wss wstb vdd 0 drv_buf
RWA wa 0 1k
RWD wd 0 1k
* SE: 100 ps edges into a real buffer; two searches back to back at 100 MHz, each held 5 ns
* (a search half cycle). The second search is judged: it starts from the state that the first
* one and the precharge half leave, as every search of the chip does.
VSE ses 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
XSE ses se vdd 0 drv_buf
XCORE key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wa wa wa wa wd wd wd wd wd wd wd wd wd wd wd wd wd wd wd wd
+ se wstb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vdd vdda vdds 0 apacam_core
* MATCH loads: the controller's flag register input and ~100 um of wire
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
.save v(se) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(m7) v(m8) v(m9) v(m10) v(m11) v(m12) v(m13) v(m14) v(m15)
+ v(xcore.sae) v(xcore.ref) v(xcore.mlr) v(xcore.xrow0.ml) v(xcore.sl0) v(xcore.slb0) v(vdd)
.control
set num_threads=1
* noopiter: the plain Newton start fails at slow, and a failed operating point falls back to a
* transient one that drops every .ic. Gmin stepping, not source stepping: source stepping alone
* failed at slow in the standby deck. KLU and reltol 1e-3 keep the run inside its budget.
option noopiter klu reltol=1e-3

* ---- start check: the run pauses after its first step ----
* tstep caps the steps: 10 ps read access_ns 0.4 ps later than 5 ps at fs for 16 % less CPU;
* a 100 ps cap read it 49 ps short at tt. The window runs to the second SE's fall (15.9 ns).
stop when time > 1p
tran 10p 16n
.include $ROOT/build/check_onebit_a5c3.inc
delete all
resume

let vh = v(vdd)[0]/2
let tse1 = -1
let tse2 = -1
meas tran tse1 when v(se)=$&vh rise=1
meas tran tse2 when v(se)=$&vh rise=2
if tse1 < 0
  echo "error: SE never rose"
  quit 1
end
if tse2 < tse1
  echo "error: SE never rose a second time"
  quit 1
end

* REF and a held line at the second search's start: restored by the precharge half
let ref_start = -1
let ml_start = -1
meas tran ref_start find v(xcore.ref) at=$&tse2
meas tran ml_start find v(xcore.xrow0.ml) at=$&tse2
echo "ref_start_v = $&ref_start"
echo "ml0_start_v = $&ml_start"

* each search: the latest of the 16 MATCH falls after its SE, and the stages
let search = 1
while search < 3
  if search = 1
    let tse = tse1
  else
    let tse = tse2
  end
  let tend = tse + 4.9e-9
  let worst = -1
  let bad = 0
  let i = 0
  while i < 16
    let tm = -1
    meas tran tm when v(m$&i)=$&vh fall=1 td=$&tse
    if tm < tse
      let tm = 1
    end
    if tm > tend
      let bad = bad + 1
    else
      if tm - tse > worst
        let worst = tm - tse
      end
    end
    let i = i + 1
  end
  let tsae = -1
  let tsl = -1
  meas tran tsae when v(xcore.sae)=$&vh rise=1 td=$&tse
  * key bit 0 is 1 in the base key: SL0 is the line of the pair that rises
  meas tran tsl when v(xcore.sl0)=$&vh rise=1 td=$&tse
  let sae_ns = (tsae - tse)*1e9
  let sl_ns = (tsl - tse)*1e9
  let acc_ns = worst*1e9
  echo "search $&search: unflagged one-bit misses $&bad, SE to SL $&sl_ns ns, SE to SAE $&sae_ns ns, latest MATCH fall $&acc_ns ns"
  if search = 1
    let bad1 = bad
    let access_first = acc_ns
  else
    let bad2 = bad
    let access_ns = acc_ns
    let sae2 = sae_ns
    let sl2 = sl_ns
  end
  let search = search + 1
end
if bad1 > 0
  echo "error: first search: $&bad1 one-bit misses were not flagged before SE fell"
end
if bad2 > 0
  echo "error: second search: $&bad2 one-bit misses were not flagged before SE fell"
  quit 1
end
if bad1 > 0
  quit 1
end
if sae2 <= 0 or sl2 <= 0
  echo "error: SAE or the search line did not rise in the second search"
  quit 1
end
echo "access_first_ns = $&access_first"
echo "access_ns = $&access_ns"
echo "sae_ns = $&sae2"
echo "sl_ns = $&sl2"
.endc
.end
