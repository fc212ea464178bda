apacam energy: search energy, every word missing, every key bit toggling
* ----------------------------------------------------------------------------
* energy.sp  search energy and its shares, all words missing
* ----------------------------------------------------------------------------
* the bench's drivers have a supply of their own
.include $ROOT/benches/common.inc
.include $ROOT/spice/replica_full.sp
.include $ROOT/spice/replica_ref.sp
.include $ROOT/spice/word_row.sp
.include $ROOT/spice/apacam_core.sp
.include $ROOT/benches/ic_onebit_a5c3.inc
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
+ v(m14) v(m15) i(vdd) i(vdda) i(vdds) v(vdd) v(xcore.saen) v(xcore.sae) v(xcore.xrow0.xc0.q)
+ v(xcore.xrow0.xc1.q) v(xcore.xrow0.xc2.q) v(xcore.xrow0.xc3.q) v(xcore.xrow0.xc4.q)
+ v(xcore.xrow0.xc5.q) v(xcore.xrow0.xc6.q) v(xcore.xrow0.xc7.q) v(xcore.xrow0.xc8.q)
+ v(xcore.xrow0.xc9.q) v(xcore.xrow0.xc10.q) v(xcore.xrow0.xc11.q) v(xcore.xrow0.xc12.q)
+ v(xcore.xrow0.xc13.q) v(xcore.xrow0.xc14.q) v(xcore.xrow0.xc15.q) v(xcore.xrow1.xc0.q)
+ v(xcore.xrow1.xc1.q) v(xcore.xrow1.xc2.q) v(xcore.xrow1.xc3.q) v(xcore.xrow1.xc4.q)
+ v(xcore.xrow1.xc5.q) v(xcore.xrow1.xc6.q) v(xcore.xrow1.xc7.q) v(xcore.xrow1.xc8.q)
+ v(xcore.xrow1.xc9.q) v(xcore.xrow1.xc10.q) v(xcore.xrow1.xc11.q) v(xcore.xrow1.xc12.q)
+ v(xcore.xrow1.xc13.q) v(xcore.xrow1.xc14.q) v(xcore.xrow1.xc15.q) v(xcore.xrow2.xc0.q)
+ v(xcore.xrow2.xc1.q) v(xcore.xrow2.xc2.q) v(xcore.xrow2.xc3.q) v(xcore.xrow2.xc4.q)
+ v(xcore.xrow2.xc5.q) v(xcore.xrow2.xc6.q) v(xcore.xrow2.xc7.q) v(xcore.xrow2.xc8.q)
+ v(xcore.xrow2.xc9.q) v(xcore.xrow2.xc10.q) v(xcore.xrow2.xc11.q) v(xcore.xrow2.xc12.q)
+ v(xcore.xrow2.xc13.q) v(xcore.xrow2.xc14.q) v(xcore.xrow2.xc15.q) v(xcore.xrow3.xc0.q)
+ v(xcore.xrow3.xc1.q) v(xcore.xrow3.xc2.q) v(xcore.xrow3.xc3.q) v(xcore.xrow3.xc4.q)
+ v(xcore.xrow3.xc5.q) v(xcore.xrow3.xc6.q) v(xcore.xrow3.xc7.q) v(xcore.xrow3.xc8.q)
+ v(xcore.xrow3.xc9.q) v(xcore.xrow3.xc10.q) v(xcore.xrow3.xc11.q) v(xcore.xrow3.xc12.q)
+ v(xcore.xrow3.xc13.q) v(xcore.xrow3.xc14.q) v(xcore.xrow3.xc15.q) v(xcore.xrow4.xc0.q)
+ v(xcore.xrow4.xc1.q) v(xcore.xrow4.xc2.q) v(xcore.xrow4.xc3.q) v(xcore.xrow4.xc4.q)
+ v(xcore.xrow4.xc5.q) v(xcore.xrow4.xc6.q) v(xcore.xrow4.xc7.q) v(xcore.xrow4.xc8.q)
+ v(xcore.xrow4.xc9.q) v(xcore.xrow4.xc10.q) v(xcore.xrow4.xc11.q) v(xcore.xrow4.xc12.q)
+ v(xcore.xrow4.xc13.q) v(xcore.xrow4.xc14.q) v(xcore.xrow4.xc15.q) v(xcore.xrow5.xc0.q)
+ v(xcore.xrow5.xc1.q) v(xcore.xrow5.xc2.q) v(xcore.xrow5.xc3.q) v(xcore.xrow5.xc4.q)
+ v(xcore.xrow5.xc5.q) v(xcore.xrow5.xc6.q) v(xcore.xrow5.xc7.q) v(xcore.xrow5.xc8.q)
+ v(xcore.xrow5.xc9.q) v(xcore.xrow5.xc10.q) v(xcore.xrow5.xc11.q) v(xcore.xrow5.xc12.q)
+ v(xcore.xrow5.xc13.q) v(xcore.xrow5.xc14.q) v(xcore.xrow5.xc15.q) v(xcore.xrow6.xc0.q)
+ v(xcore.xrow6.xc1.q) v(xcore.xrow6.xc2.q) v(xcore.xrow6.xc3.q) v(xcore.xrow6.xc4.q)
+ v(xcore.xrow6.xc5.q) v(xcore.xrow6.xc6.q) v(xcore.xrow6.xc7.q) v(xcore.xrow6.xc8.q)
+ v(xcore.xrow6.xc9.q) v(xcore.xrow6.xc10.q) v(xcore.xrow6.xc11.q) v(xcore.xrow6.xc12.q)
+ v(xcore.xrow6.xc13.q) v(xcore.xrow6.xc14.q) v(xcore.xrow6.xc15.q) v(xcore.xrow7.xc0.q)
+ v(xcore.xrow7.xc1.q) v(xcore.xrow7.xc2.q) v(xcore.xrow7.xc3.q) v(xcore.xrow7.xc4.q)
+ v(xcore.xrow7.xc5.q) v(xcore.xrow7.xc6.q) v(xcore.xrow7.xc7.q) v(xcore.xrow7.xc8.q)
+ v(xcore.xrow7.xc9.q) v(xcore.xrow7.xc10.q) v(xcore.xrow7.xc11.q) v(xcore.xrow7.xc12.q)
+ v(xcore.xrow7.xc13.q) v(xcore.xrow7.xc14.q) v(xcore.xrow7.xc15.q) v(xcore.xrow8.xc0.q)
+ v(xcore.xrow8.xc1.q) v(xcore.xrow8.xc2.q) v(xcore.xrow8.xc3.q) v(xcore.xrow8.xc4.q)
+ v(xcore.xrow8.xc5.q) v(xcore.xrow8.xc6.q) v(xcore.xrow8.xc7.q) v(xcore.xrow8.xc8.q)
+ v(xcore.xrow8.xc9.q) v(xcore.xrow8.xc10.q) v(xcore.xrow8.xc11.q) v(xcore.xrow8.xc12.q)
+ v(xcore.xrow8.xc13.q) v(xcore.xrow8.xc14.q) v(xcore.xrow8.xc15.q) v(xcore.xrow9.xc0.q)
+ v(xcore.xrow9.xc1.q) v(xcore.xrow9.xc2.q) v(xcore.xrow9.xc3.q) v(xcore.xrow9.xc4.q)
+ v(xcore.xrow9.xc5.q) v(xcore.xrow9.xc6.q) v(xcore.xrow9.xc7.q) v(xcore.xrow9.xc8.q)
+ v(xcore.xrow9.xc9.q) v(xcore.xrow9.xc10.q) v(xcore.xrow9.xc11.q) v(xcore.xrow9.xc12.q)
+ v(xcore.xrow9.xc13.q) v(xcore.xrow9.xc14.q) v(xcore.xrow9.xc15.q) v(xcore.xrow10.xc0.q)
+ v(xcore.xrow10.xc1.q) v(xcore.xrow10.xc2.q) v(xcore.xrow10.xc3.q) v(xcore.xrow10.xc4.q)
+ v(xcore.xrow10.xc5.q) v(xcore.xrow10.xc6.q) v(xcore.xrow10.xc7.q) v(xcore.xrow10.xc8.q)
+ v(xcore.xrow10.xc9.q) v(xcore.xrow10.xc10.q) v(xcore.xrow10.xc11.q) v(xcore.xrow10.xc12.q)
+ v(xcore.xrow10.xc13.q) v(xcore.xrow10.xc14.q) v(xcore.xrow10.xc15.q) v(xcore.xrow11.xc0.q)
+ v(xcore.xrow11.xc1.q) v(xcore.xrow11.xc2.q) v(xcore.xrow11.xc3.q) v(xcore.xrow11.xc4.q)
+ v(xcore.xrow11.xc5.q) v(xcore.xrow11.xc6.q) v(xcore.xrow11.xc7.q) v(xcore.xrow11.xc8.q)
+ v(xcore.xrow11.xc9.q) v(xcore.xrow11.xc10.q) v(xcore.xrow11.xc11.q) v(xcore.xrow11.xc12.q)
+ v(xcore.xrow11.xc13.q) v(xcore.xrow11.xc14.q) v(xcore.xrow11.xc15.q) v(xcore.xrow12.xc0.q)
+ v(xcore.xrow12.xc1.q) v(xcore.xrow12.xc2.q) v(xcore.xrow12.xc3.q) v(xcore.xrow12.xc4.q)
+ v(xcore.xrow12.xc5.q) v(xcore.xrow12.xc6.q) v(xcore.xrow12.xc7.q) v(xcore.xrow12.xc8.q)
+ v(xcore.xrow12.xc9.q) v(xcore.xrow12.xc10.q) v(xcore.xrow12.xc11.q) v(xcore.xrow12.xc12.q)
+ v(xcore.xrow12.xc13.q) v(xcore.xrow12.xc14.q) v(xcore.xrow12.xc15.q) v(xcore.xrow13.xc0.q)
+ v(xcore.xrow13.xc1.q) v(xcore.xrow13.xc2.q) v(xcore.xrow13.xc3.q) v(xcore.xrow13.xc4.q)
+ v(xcore.xrow13.xc5.q) v(xcore.xrow13.xc6.q) v(xcore.xrow13.xc7.q) v(xcore.xrow13.xc8.q)
+ v(xcore.xrow13.xc9.q) v(xcore.xrow13.xc10.q) v(xcore.xrow13.xc11.q) v(xcore.xrow13.xc12.q)
+ v(xcore.xrow13.xc13.q) v(xcore.xrow13.xc14.q) v(xcore.xrow13.xc15.q) v(xcore.xrow14.xc0.q)
+ v(xcore.xrow14.xc1.q) v(xcore.xrow14.xc2.q) v(xcore.xrow14.xc3.q) v(xcore.xrow14.xc4.q)
+ v(xcore.xrow14.xc5.q) v(xcore.xrow14.xc6.q) v(xcore.xrow14.xc7.q) v(xcore.xrow14.xc8.q)
+ v(xcore.xrow14.xc9.q) v(xcore.xrow14.xc10.q) v(xcore.xrow14.xc11.q) v(xcore.xrow14.xc12.q)
+ v(xcore.xrow14.xc13.q) v(xcore.xrow14.xc14.q) v(xcore.xrow14.xc15.q) v(xcore.xrow15.xc0.q)
+ v(xcore.xrow15.xc1.q) v(xcore.xrow15.xc2.q) v(xcore.xrow15.xc3.q) v(xcore.xrow15.xc4.q)
+ v(xcore.xrow15.xc5.q) v(xcore.xrow15.xc6.q) v(xcore.xrow15.xc7.q) v(xcore.xrow15.xc8.q)
+ v(xcore.xrow15.xc9.q) v(xcore.xrow15.xc10.q) v(xcore.xrow15.xc11.q) v(xcore.xrow15.xc12.q)
+ v(xcore.xrow15.xc13.q) v(xcore.xrow15.xc14.q) v(xcore.xrow15.xc15.q)
.tran 10p 40n

.control
set num_threads=1
run
let vh = v(vdd)[0]/2

* start check: every stored bit as loaded, or the .ic was dropped
compose basebits values 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1
let wrong = 0
let w = 0
while w < 16
  set wname = "$&w"
  let b = 0
  while b < 16
    set bname = "$&b"
    let want = basebits[b]
    if b = w
      let want = 1 - want
    end
    let q0 = v(xcore.xrow{$wname}.xc{$bname}.q)[0]
    if want > 0.5 and q0 < vh
      let wrong = wrong + 1
    end
    if want < 0.5 and q0 > vh
      let wrong = wrong + 1
    end
    let b = b + 1
  end
  let w = w + 1
end
if wrong > 0
  echo "error: $&wrong cells do not hold the loaded pattern at the start"
  quit 1
end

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

* the latches' powered window in the third search
let tsen = -1
let tsae = -1
meas tran tsen when v(xcore.saen)=$&vh rise=3
meas tran tsae when v(xcore.sae)=$&vh rise=3
if tsen < 0 or tsae < tsen
  echo "error: SAEN or SAE of the third search is missing"
  quit 1
end
let eq_window_ns = (tsae - tsen)*1e9
echo "eq_window_ns = $&eq_window_ns"
.endc
.end
