apacam function bench, the state at rest
* ----------------------------------------------------------------------------
* function_rest.sp  state at rest, start of every part
* ----------------------------------------------------------------------------
* The core and its fixture with every chip-side pin at 0, as the bridges start. Solved
* once a corner by scripts/function_run.py and written out whole: each part takes it as a
* .nodeset, with its own stored words as a .ic.

.include $ROOT/benches/common.inc
.include $ROOT/spice/apacam_core.sp
.include $ROOT/benches/function_fixture.inc

* chip-side pins at rest
VSE  ses  0 0
VWS  wsts 0 0
VK0  k0s  0 0
VK1  k1s  0 0
VK2  k2s  0 0
VK3  k3s  0 0
VK4  k4s  0 0
VK5  k5s  0 0
VK6  k6s  0 0
VK7  k7s  0 0
VK8  k8s  0 0
VK9  k9s  0 0
VK10 k10s 0 0
VK11 k11s 0 0
VK12 k12s 0 0
VK13 k13s 0 0
VK14 k14s 0 0
VK15 k15s 0 0
VWA0 wa0s 0 0
VWA1 wa1s 0 0
VWA2 wa2s 0 0
VWA3 wa3s 0 0
VWD0 wd0s 0 0
VWD1 wd1s 0 0
VWD2 wd2s 0 0
VWD3 wd3s 0 0
VWD4 wd4s 0 0
VWD5 wd5s 0 0
VWD6 wd6s 0 0
VWD7 wd7s 0 0
VWD8 wd8s 0 0
VWD9 wd9s 0 0
VWD10 wd10s 0 0
VWD11 wd11s 0 0
VWD12 wd12s 0 0
VWD13 wd13s 0 0
VWD14 wd14s 0 0
VWD15 wd15s 0 0

* every cell at 0 (the runner writes the .ic)
.include guess.inc

.control
set num_threads=1
* The state at rest settles for 3 ns from every node at 0 and every cell at 0, supplies on,
* and the runner takes its last point. An operating point of the 272 bistables (cells and
* MATCH latches) with the amplifiers' latch supply off was still in gmin stepping after 2 to
* 17 CPU-minutes at one supply or another, whatever the start (from nothing, from the cells as
* a .nodeset, with and without noopiter); this settling ran in about a minute at 1.08, 1.2
* and 1.32 V.
* This state is only the parts' .nodeset: each part solves its own operating point on the
* corner's devices and temperature from it, and checks every cell at its first time point.
* 1 TOhm from every node to ground, as the parts have none. Sparse, not KLU: on the extracted
* rows KLU met a singular matrix at tt. Typical devices at 27 C (the runner's header): on the
* extracted rows at -20 C nothing solved. Output every 0.5 ns.
option rshunt=1e12 temp=27 interp
tran 0.5n 3n uic
set filetype=ascii
write rest.raw
.endc
.end
