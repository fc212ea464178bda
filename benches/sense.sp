apacam sense: the sense amplifier on its line loads, two searches, the second judged
* ----------------------------------------------------------------------------
* sense.sp  sense amplifier decisions, line steps and delay
* ----------------------------------------------------------------------------
.include $ROOT/benches/common.inc

* search timing: SE at tse, one search a 10 ns cycle
.param tse=1n tcyc=10n thigh=5n
.param tpre={tse+0.2n} wpre=0.3n tsae={tse+1.0n} trel={tsae-0.1n}

* levels at SAE, relative to the corner's supply
.param vheld={vdd-0.03} vref={vdd-0.33} vmiss={vdd-0.65}

* line loads: cells' drains, wire, precharge; each amplifier adds its own input
.param cml=40f cref={16*cml}

* a miss line falls on at 0.4 V/ns after release
.param imiss={cml*0.4/1n}

VDD   vdd   0 {vdd}
VSUA  vsua  0 {vdd}
VSUB  vsub  0 {vdd}

* timing lines through real buffers, 100 ps edges; one buffer pair for each group
VPR   prs   0 PULSE(0 {vdd} {tpre} 100p 100p {wpre-100p} {tcyc})
VSE   ses   0 PULSE(0 {vdd} {tsae} 100p 100p {tse+thigh-tsae-100p} {tcyc})
XBPA  prs   prea  vdd 0 drv_buf
XBSA  ses   saea  vdd 0 drv_buf
XBPB  prs   preb  vdd 0 drv_buf
XBSB  ses   saeb  vdd 0 drv_buf

* line drive: closed until just before SAE and again from SE's fall
VSW   swc   0 PULSE(1 0 {trel} 1p 1p {tse+thigh-trel} {tcyc})
VFL   fl    0 PULSE(0 1 {trel} 1p 1p {tse+thigh-trel} {tcyc})
.model drive sw vt=0.5 vh=0.1 ron=100 roff=1e12

* level sources: search 1, then search 2; levels settle 0.3 ns before release, back at VDD
* from SE's fall
.param tl1={tse+0.3n} tl0={trel-0.3n} tl2={tse+thigh} tl3={tse+thigh+0.3n}
VHM   shm   0 PWL(0 {vdd} {tl1} {vdd} {tl0} {vmiss} {tl2} {vmiss} {tl3} {vdd}
+                 {tcyc+tl1} {vdd} {tcyc+trel} {vheld} {tcyc+tl2} {vheld} {tcyc+tl3} {vdd})
VMH   smh   0 PWL(0 {vdd} {tl1} {vdd} {tl0} {vheld} {tl2} {vheld} {tl3} {vdd}
+                 {tcyc+tl1} {vdd} {tcyc+trel} {vmiss} {tcyc+tl2} {vmiss} {tcyc+tl3} {vdd})
VMM   smm   0 PWL(0 {vdd} {tl1} {vdd} {tl0} {vmiss} {tl2} {vmiss} {tl3} {vdd}
+                 {tcyc+tl1} {vdd} {tcyc+trel} {vmiss} {tcyc+tl2} {vmiss} {tcyc+tl3} {vdd})
VRF   srf   0 PWL(0 {vdd} {tl1} {vdd} {tl0} {vref}  {tl2} {vref}  {tl3} {vdd}
+                 {tcyc+tl1} {vdd} {tcyc+trel} {vref}  {tcyc+tl2} {vref}  {tcyc+tl3} {vdd})

* ============================================================================
* group A: the line under test held in search 2, fifteen misses beside it
* ============================================================================
SMLA  shm   mla   swc 0 drive
CMLA  mla   0     {cml}
BMLA  mla   0     I = {imiss}*v(fl)*(1 - v(vhm_on))*(1 - exp(-max(v(mla),0)/0.1))
SMOA  smm   mloa  swc 0 drive
CMOA  mloa  0     {15*cml}
BMOA  mloa  0     I = {15*imiss}*v(fl)*(1 - exp(-max(v(mloa),0)/0.1))
SRFA  srf   refa  swc 0 drive
CRFA  refa  0     {cref}

* ============================================================================
* group B: the line under test a one-bit miss in search 2, all sixteen missing
* ============================================================================
SMLB  smh   mlb   swc 0 drive
CMLB  mlb   0     {cml}
BMLB  mlb   0     I = {imiss}*v(fl)*v(vhm_on)*(1 - exp(-max(v(mlb),0)/0.1))
SMOB  smm   mlob  swc 0 drive
CMOB  mlob  0     {15*cml}
BMOB  mlob  0     I = {15*imiss}*v(fl)*(1 - exp(-max(v(mlob),0)/0.1))
SRFB  srf   refb  swc 0 drive
CRFB  refb  0     {cref}

* the held line's sink: on in search 1 for A's line, in search 2 for B's
VHON  vhm_on 0 PWL(0 0 {tcyc} 0 {tcyc+1p} 1)

* amplifiers under test on supplies of their own
XSA0  mla   refa  saea prea matcha vsua 0 sense_amp
XSB0  mlb   refb  saeb preb matchb vsub 0 sense_amp
CMA0  matcha 0 10f
CMB0  matchb 0 10f

* the fifteen others of each group
XSA1  mloa refa saea prea ma1  vdd 0 sense_amp
XSA2  mloa refa saea prea ma2  vdd 0 sense_amp
XSA3  mloa refa saea prea ma3  vdd 0 sense_amp
XSA4  mloa refa saea prea ma4  vdd 0 sense_amp
XSA5  mloa refa saea prea ma5  vdd 0 sense_amp
XSA6  mloa refa saea prea ma6  vdd 0 sense_amp
XSA7  mloa refa saea prea ma7  vdd 0 sense_amp
XSA8  mloa refa saea prea ma8  vdd 0 sense_amp
XSA9  mloa refa saea prea ma9  vdd 0 sense_amp
XSA10 mloa refa saea prea ma10 vdd 0 sense_amp
XSA11 mloa refa saea prea ma11 vdd 0 sense_amp
XSA12 mloa refa saea prea ma12 vdd 0 sense_amp
XSA13 mloa refa saea prea ma13 vdd 0 sense_amp
XSA14 mloa refa saea prea ma14 vdd 0 sense_amp
XSA15 mloa refa saea prea ma15 vdd 0 sense_amp
XSB1  mlob refb saeb preb mb1  vdd 0 sense_amp
XSB2  mlob refb saeb preb mb2  vdd 0 sense_amp
XSB3  mlob refb saeb preb mb3  vdd 0 sense_amp
XSB4  mlob refb saeb preb mb4  vdd 0 sense_amp
XSB5  mlob refb saeb preb mb5  vdd 0 sense_amp
XSB6  mlob refb saeb preb mb6  vdd 0 sense_amp
XSB7  mlob refb saeb preb mb7  vdd 0 sense_amp
XSB8  mlob refb saeb preb mb8  vdd 0 sense_amp
XSB9  mlob refb saeb preb mb9  vdd 0 sense_amp
XSB10 mlob refb saeb preb mb10 vdd 0 sense_amp
XSB11 mlob refb saeb preb mb11 vdd 0 sense_amp
XSB12 mlob refb saeb preb mb12 vdd 0 sense_amp
XSB13 mlob refb saeb preb mb13 vdd 0 sense_amp
XSB14 mlob refb saeb preb mb14 vdd 0 sense_amp
XSB15 mlob refb saeb preb mb15 vdd 0 sense_amp
CMA1  ma1  0 10f
CMA2  ma2  0 10f
CMA3  ma3  0 10f
CMA4  ma4  0 10f
CMA5  ma5  0 10f
CMA6  ma6  0 10f
CMA7  ma7  0 10f
CMA8  ma8  0 10f
CMA9  ma9  0 10f
CMA10 ma10 0 10f
CMA11 ma11 0 10f
CMA12 ma12 0 10f
CMA13 ma13 0 10f
CMA14 ma14 0 10f
CMA15 ma15 0 10f
CMB1  mb1  0 10f
CMB2  mb2  0 10f
CMB3  mb3  0 10f
CMB4  mb4  0 10f
CMB5  mb5  0 10f
CMB6  mb6  0 10f
CMB7  mb7  0 10f
CMB8  mb8  0 10f
CMB9  mb9  0 10f
CMB10 mb10 0 10f
CMB11 mb11 0 10f
CMB12 mb12 0 10f
CMB13 mb13 0 10f
CMB14 mb14 0 10f
CMB15 mb15 0 10f

.save v(matcha) v(matchb) v(mla) v(mlb) v(refa) v(refb) v(saea) v(saeb) v(vdd) i(vsua) i(vsub)
+ v(xsa0.oa) v(xsa0.ob) v(xsb0.oa) v(xsb0.ob) v(xsa0.miss) v(xsb0.miss) v(mloa) v(mlob)
.tran 5p 21n

.control
set num_threads=1
let fails = 0
run
let vh = v(vdd)[0]/2

* SAE of search 2, both groups
let tsa = -1
let tsb = -1
meas tran tsa when v(saea)=$&vh rise=2
meas tran tsb when v(saeb)=$&vh rise=2
if tsa < 0 or tsb < 0
  echo "error: SAE of search 2 is missing"
  quit 1
end

* decisions: the held line's hit output, the miss's miss output
let tda = -1
let tdb = -1
meas tran tda when v(xsa0.oa)=$&vh fall=1 td=$&tsa
meas tran tdb when v(xsb0.ob)=$&vh fall=1 td=$&tsb
if tda < 0 or tdb < 0
  echo "error: a decision of search 2 is missing"
  let fails = fails + 1
end

* MATCH through search 2 and its precharge
let mamin = -10
let mbpre = -10
let mbend = 2
meas tran mamin min v(matcha) from=$&tsa to=20.9n
meas tran mbpre find v(matchb) at=$&tsb
meas tran mbend find v(matchb) at=20.9n
let keep_match = 0
let clear_miss = 0
if mamin > vh
  let keep_match = 1
end
if mbpre > vh and mbend < vh
  let clear_miss = 1
end
echo "keep_match = $&keep_match"
echo "clear_miss = $&clear_miss"
let match_droop_mv = (v(vdd)[0] - mamin)*1000
echo "match_droop_mv = $&match_droop_mv"
if keep_match = 0
  echo "error: the held line cleared MATCH"
  let fails = fails + 1
end
if clear_miss = 0
  echo "error: the one-bit miss left MATCH set"
  let fails = fails + 1
end

* SAE to MATCH on the miss
let tmb = -1
meas tran tmb when v(matchb)=$&vh fall=1 td=$&tsb
if tmb < 0
  echo "error: MATCH of the miss did not fall"
  let fails = fails + 1
else
  let sae_to_match_ns = (tmb - tsb)*1e9
  echo "sae_to_match_ns = $&sae_to_match_ns"
end

* line steps over the decision window
if tda > 0 and tdb > 0
  let m0 = -10
  let m1 = -10
  let r0 = -10
  let r1 = -10
  meas tran m0 find v(mlb)  at=$&tsb
  meas tran m1 find v(mlb)  at=$&tdb
  meas tran r0 find v(refb) at=$&tsb
  meas tran r1 find v(refb) at=$&tdb
  let h0 = -10
  let h1 = -10
  let g0 = -10
  let g1 = -10
  meas tran h0 find v(mla)  at=$&tsa
  meas tran h1 find v(mla)  at=$&tda
  meas tran g0 find v(refa) at=$&tsa
  meas tran g1 find v(refa) at=$&tda
  if m0 < -5 or m1 < -5 or r0 < -5 or r1 < -5 or h0 < -5 or h1 < -5 or g0 < -5 or g1 < -5
    echo "error: a line step was not measured"
    let fails = fails + 1
  else
    let ml_step_miss_mv = (m1 - m0)*1000
    let ref_step_miss_mv = (r1 - r0)*1000
    let ml_step_held_mv = (h1 - h0)*1000
    let ref_step_held_mv = (g1 - g0)*1000
    echo "ml_step_miss_mv = $&ml_step_miss_mv"
    echo "ref_step_miss_mv = $&ref_step_miss_mv"
    echo "ml_step_held_mv = $&ml_step_held_mv"
    echo "ref_step_held_mv = $&ref_step_held_mv"
    let held_margin_mv = (h1 - g1)*1000
    echo "held_margin_mv = $&held_margin_mv"
  end
end

* energy of one amplifier over search 2, from its own supply
let qa = -1
let qb = -1
let ia = -i(vsua)
let ib = -i(vsub)
meas tran qa integ ia from=11n to=21n
meas tran qb integ ib from=11n to=21n
if qa <= 0 or qb <= 0
  echo "error: an amplifier's charge was not measured"
  let fails = fails + 1
else
  let sa_energy_held_fj = qa*v(vdd)[0]*1e15
  let sa_energy_miss_fj = qb*v(vdd)[0]*1e15
  echo "sa_energy_held_fj = $&sa_energy_held_fj"
  echo "sa_energy_miss_fj = $&sa_energy_miss_fj"
end

if fails > 0
  echo "error: $&fails checks of the sense bench failed"
  quit 1
end
.endc
.end
