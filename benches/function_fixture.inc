* ----------------------------------------------------------------------------
* function_fixture.inc  analog side of the function bench
* ----------------------------------------------------------------------------

* supplies
VDD    vdd    0 {vdd}
VBENCH vbench 0 {vdd}
VDDS   vdds   vdda 0

* array supply bounce: 60 mV peak to peak, its step on the sense edge itself
* The step follows SAE's own edge in every search at every corner, so it lands on the
* decision whatever the corner's SE-to-SAE time; it steps back when SAE falls.
BBNC vdda vdd V = 0.03 - 0.06*(0.5 + 0.5*tanh((v(xcore.sae) - 0.5*v(vdd))/0.03))

* bench clock: 100 MHz, first rising edge at 10 ns
VCLK clks 0 PULSE(0 {vdd} 10n 100p 100p 4.9n 10n)
XCLK clks clkb vbench 0 drv_buf
CCLK clkb 0 5f

* controller outputs through real buffers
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

* core
XCORE key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wa0 wa1 wa2 wa3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ se wstb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vdd vdda vdds 0 apacam_core

* MATCH loads: flag register inputs and ~100 um of wire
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
