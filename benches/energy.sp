apacam energy: search energy, every word missing, every key bit toggling
* Words loaded by .ic: word i = 0xA5C3 with bit i flipped. Four searches at 100 MHz
* (SE high in the low half of each cycle), the key alternating between 0xA5C3 (16
* one-bit misses) and its complement (16 fifteen-bit misses), so every key bit
* toggles and every word misses in every search. energy_pj = mean over the last two
* searches of the charge drawn from the core's supplies (VDD and VDDA) times VDD, over
* whole cycles (precharge included). The bench's own drivers have their own supply.
* Also prints eq_window_ns: SAEN's rise to SAE's rise in the third search, the time the
* 17 latches are powered at their metastable point (DR5).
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
.save v(se) v(m0) v(m15) i(vdd) i(vdda) i(vdds) v(vdd) v(xcore.saen) v(xcore.sae)
.tran 10p 40n
.control
set num_threads=1
run
let vh = v(vdd)[0]/2
* every word must miss in every search: MATCH0 and MATCH15 fall in the last two searches
meas tran tm0a when v(m0)=$&vh fall=1 td=25n
meas tran tm0b when v(m0)=$&vh fall=1 td=35n
meas tran tm15a when v(m15)=$&vh fall=1 td=25n
meas tran tm15b when v(m15)=$&vh fall=1 td=35n
if tm0a > 30n or tm0b > 40n or tm15a > 30n or tm15b > 40n
  echo "error: a word did not miss"
  quit 1
end
let isup = -(i(vdd) + i(vdda) + i(vdds))
meas tran qsup integ isup from=20n to=40n
let energy_pj = qsup*v(vdd)[0]/2*1e12
echo "energy_pj = $&energy_pj"
* the sense amplifiers' powered window in the third search (DR5): SAEN rise to SAE rise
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
