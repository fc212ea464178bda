apacam energy: search energy, every word missing, every key bit toggling
* ----------------------------------------------------------------------------
* energy.sp  search energy and its shares, all words missing
* ----------------------------------------------------------------------------
* the bench's drivers have a supply of their own
.include $ROOT/benches/common.inc
.include $ROOT/spice/apacam_core.sp
.include $ROOT/build/ic_onebit_a5c3.inc
VDD  vdd  0 {vdd}
VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}
VBENCH vbench 0 {vdd}
* key pins, through 1 kOhm, 100 ps edges, changing 0.3 ns after each rising edge
VK0 k0s 0 PULSE({vdd} 0 10.3n 100p 100p 9.9n 20n)
RK0 k0s key0 1k
VK1 k1s 0 PULSE({vdd} 0 10.3n 100p 100p 9.9n 20n)
RK1 k1s key1 1k
VK2 k2s 0 PULSE(0 {vdd} 10.3n 100p 100p 9.9n 20n)
RK2 k2s key2 1k
VK3 k3s 0 PULSE(0 {vdd} 10.3n 100p 100p 9.9n 20n)
RK3 k3s key3 1k
VK4 k4s 0 PULSE(0 {vdd} 10.3n 100p 100p 9.9n 20n)
RK4 k4s key4 1k
VK5 k5s 0 PULSE(0 {vdd} 10.3n 100p 100p 9.9n 20n)
RK5 k5s key5 1k
VK6 k6s 0 PULSE({vdd} 0 10.3n 100p 100p 9.9n 20n)
RK6 k6s key6 1k
VK7 k7s 0 PULSE({vdd} 0 10.3n 100p 100p 9.9n 20n)
RK7 k7s key7 1k
VK8 k8s 0 PULSE({vdd} 0 10.3n 100p 100p 9.9n 20n)
RK8 k8s key8 1k
VK9 k9s 0 PULSE(0 {vdd} 10.3n 100p 100p 9.9n 20n)
RK9 k9s key9 1k
VK10 k10s 0 PULSE({vdd} 0 10.3n 100p 100p 9.9n 20n)
RK10 k10s key10 1k
VK11 k11s 0 PULSE(0 {vdd} 10.3n 100p 100p 9.9n 20n)
RK11 k11s key11 1k
VK12 k12s 0 PULSE(0 {vdd} 10.3n 100p 100p 9.9n 20n)
RK12 k12s key12 1k
VK13 k13s 0 PULSE({vdd} 0 10.3n 100p 100p 9.9n 20n)
RK13 k13s key13 1k
VK14 k14s 0 PULSE(0 {vdd} 10.3n 100p 100p 9.9n 20n)
RK14 k14s key14 1k
VK15 k15s 0 PULSE({vdd} 0 10.3n 100p 100p 9.9n 20n)
RK15 k15s key15 1k
* write address pins low, write data pins as set, each through 1 kOhm
RWA0 wa0 0 1k
RWA1 wa1 0 1k
RWA2 wa2 0 1k
RWA3 wa3 0 1k
RWD0 wd0 0 1k
RWD1 wd1 0 1k
RWD2 wd2 0 1k
RWD3 wd3 0 1k
RWD4 wd4 0 1k
RWD5 wd5 0 1k
RWD6 wd6 0 1k
RWD7 wd7 0 1k
RWD8 wd8 0 1k
RWD9 wd9 0 1k
RWD10 wd10 0 1k
RWD11 wd11 0 1k
RWD12 wd12 0 1k
RWD13 wd13 0 1k
RWD14 wd14 0 1k
RWD15 wd15 0 1k
VWS wss 0 0
XWS wss wstb vbench 0 drv_buf
* SE: high in the low half of each 10 ns cycle (falling edges at 5, 15, 25, 35 ns)
VSE ses 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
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
.save v(se) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(m7) v(m8) v(m9) v(m10) v(m11) v(m12) v(m13)
+ v(m14) v(m15) i(vdd) i(vdda) i(vdds) v(vdd) v(xcore.sae)

.control
set num_threads=1
* noopiter: a failed operating point would fall back to a transient one that drops every
* .ic; KLU and reltol 1e-3 as in the access deck; steps up to 200 ps between the edges
option noopiter klu reltol=1e-3

* ---- start check: the run pauses after its first step ----
stop when time > 1p
tran 10p 40n 0 200p
.include $ROOT/build/check_onebit_a5c3.inc
delete all
resume
let vh = v(vdd)[0]/2

* every word misses in both measured searches
let missed = 0
let i = 0
while i < 16
  let ta = -1
  let tb = -1
  meas tran ta when v(m$&i)=$&vh fall=1 td=25n
  meas tran tb when v(m$&i)=$&vh fall=1 td=35n
  if ta > 25n and ta < 30n
    let missed = missed + 1
  else
    echo "error: MATCH$&i did not fall in the search at 25 ns"
  end
  if tb > 35n and tb < 40n
    let missed = missed + 1
  else
    echo "error: MATCH$&i did not fall in the search at 35 ns"
  end
  let i = i + 1
end
if missed < 32
  echo "error: $&missed of 32 flags fell"
  quit 1
end

* energy over the last two cycles, and the amplifiers' share
let qsup = -1
let qsa = -1
let isup = -(i(vdd) + i(vdda) + i(vdds))
let isa = -i(vdds)
meas tran qsup integ isup from=20n to=40n
meas tran qsa integ isa from=20n to=40n
if qsup <= 0 or qsa <= 0
  echo "error: supply charge not measured"
  quit 1
end
let energy_pj = qsup*v(vdd)[0]/2*1e12
let sa_share_pj = qsa*v(vdd)[0]/2*1e12
let lines_share_pj = energy_pj - sa_share_pj
echo "energy_pj = $&energy_pj"
echo "sa_share_pj = $&sa_share_pj"
echo "lines_share_pj = $&lines_share_pj"

.endc
.end
