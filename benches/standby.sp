apacam standby bench
* ----------------------------------------------------------------------------
* standby.sp  array and periphery current with the clock stopped
* ----------------------------------------------------------------------------
.include $ROOT/benches/common.inc
.include $ROOT/spice/apacam_core.sp
* start state: every word holds the base key
.include $ROOT/build/ic_allequal_a5c3.inc
VDD  vdd  0 {vdd}
VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}
VBENCH vbench 0 {vdd}
* key pins: the base key, the stored word (base0..base15, from the start state's file)
VK0 k0s 0 {base0*vdd}
RK0 k0s key0 1k
VK1 k1s 0 {base1*vdd}
RK1 k1s key1 1k
VK2 k2s 0 {base2*vdd}
RK2 k2s key2 1k
VK3 k3s 0 {base3*vdd}
RK3 k3s key3 1k
VK4 k4s 0 {base4*vdd}
RK4 k4s key4 1k
VK5 k5s 0 {base5*vdd}
RK5 k5s key5 1k
VK6 k6s 0 {base6*vdd}
RK6 k6s key6 1k
VK7 k7s 0 {base7*vdd}
RK7 k7s key7 1k
VK8 k8s 0 {base8*vdd}
RK8 k8s key8 1k
VK9 k9s 0 {base9*vdd}
RK9 k9s key9 1k
VK10 k10s 0 {base10*vdd}
RK10 k10s key10 1k
VK11 k11s 0 {base11*vdd}
RK11 k11s key11 1k
VK12 k12s 0 {base12*vdd}
RK12 k12s key12 1k
VK13 k13s 0 {base13*vdd}
RK13 k13s key13 1k
VK14 k14s 0 {base14*vdd}
RK14 k14s key14 1k
VK15 k15s 0 {base15*vdd}
RK15 k15s key15 1k
* write address pins low; write data pins the complement of the stored word, so that the bit
* lines oppose every stored bit and all 512 access devices see the full supply
RWA0 wa0 0 1k
RWA1 wa1 0 1k
RWA2 wa2 0 1k
RWA3 wa3 0 1k
VWD0 wd0s 0 {(1 - base0)*vdd}
RWD0 wd0s wd0 1k
VWD1 wd1s 0 {(1 - base1)*vdd}
RWD1 wd1s wd1 1k
VWD2 wd2s 0 {(1 - base2)*vdd}
RWD2 wd2s wd2 1k
VWD3 wd3s 0 {(1 - base3)*vdd}
RWD3 wd3s wd3 1k
VWD4 wd4s 0 {(1 - base4)*vdd}
RWD4 wd4s wd4 1k
VWD5 wd5s 0 {(1 - base5)*vdd}
RWD5 wd5s wd5 1k
VWD6 wd6s 0 {(1 - base6)*vdd}
RWD6 wd6s wd6 1k
VWD7 wd7s 0 {(1 - base7)*vdd}
RWD7 wd7s wd7 1k
VWD8 wd8s 0 {(1 - base8)*vdd}
RWD8 wd8s wd8 1k
VWD9 wd9s 0 {(1 - base9)*vdd}
RWD9 wd9s wd9 1k
VWD10 wd10s 0 {(1 - base10)*vdd}
RWD10 wd10s wd10 1k
VWD11 wd11s 0 {(1 - base11)*vdd}
RWD11 wd11s wd11 1k
VWD12 wd12s 0 {(1 - base12)*vdd}
RWD12 wd12s wd12 1k
VWD13 wd13s 0 {(1 - base13)*vdd}
RWD13 wd13s wd13 1k
VWD14 wd14s 0 {(1 - base14)*vdd}
RWD14 wd14s wd14 1k
VWD15 wd15s 0 {(1 - base15)*vdd}
RWD15 wd15s wd15 1k
* clock stopped: WSTB and SE held low through the bench's buffers (bench supply)
VWS wss 0 0
XWS wss wstb vbench 0 drv_buf
VSE ses 0 0
XSE ses se vbench 0 drv_buf
XCORE key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wa0 wa1 wa2 wa3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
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
.save i(vdd) i(vdda) i(vdds) v(vdd) v(xcore.xrow0.ml) v(xcore.sl0) v(xcore.xrow0.xc0_q)
.control
set num_threads=1
* noopiter: at slow the plain Newton start fails, and the fallback (a transient operating
* point) drops every .ic. Gmin stepping, not source stepping: source stepping alone failed at
* slow and read 0.7 % more current at fs.
option noopiter klu

* ---- start check: the run pauses after its first step ----
* Steps up to 1 ns: nothing moves after the operating point, and 50 ps steps gave the same
* idd_ua at fs (0.413746 uA) for 60 % more CPU.
stop when time > 1p
tran 1n 50n
.include $ROOT/build/check_allequal_a5c3.inc
delete all
resume

* ---- idle current: from a transient after a 40 ns settle ----
let isup = -(i(vdd) + i(vdda) + i(vdds))
let ibar = -1
let ibar1 = -1
meas tran ibar avg isup from=40n to=50n
meas tran ibar1 avg isup from=30n to=40n
if ibar <= 0 or ibar1 <= 0
  echo "error: no standby current measured"
  quit 1
end
* the current must have settled: the two windows within 10 % (or 1 nA)
let d = abs(ibar - ibar1)
if d > 0.1*abs(ibar) and d > 1e-9
  echo "error: standby current has not settled: $&ibar1 then $&ibar"
  quit 1
end
let idd_ua = ibar*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
