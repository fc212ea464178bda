apacam offset: sense amplifier input offset, one mismatch sample, signed
* ----------------------------------------------------------------------------
* offset.sp  sense amplifier input offset by bisection, one sample
* ----------------------------------------------------------------------------
.include $ROOT/benches/common.inc

* common level of both inputs at SAE: REF's in the core at tt, 0.864 V on the extracted rows
* (access bench, second search, design notes 24.1)
.param vcm=0.864
.param vmiss={vdd-0.65}
.param tse=1n tpre={tse+0.2n} wpre=0.3n tsae={tse+1.0n} trel={tsae-0.1n} tlev={trel-0.3n}
.param cml=40f cref={16*cml}

VDD   vdd   0 {vdd}

* timing lines through real buffers, 100 ps edges
VPR   prs   0 PULSE(0 {vdd} {tpre} 100p 100p {wpre-100p} 20n)
VSE   ses   0 PULSE(0 {vdd} {tsae} 100p 100p 10n 20n)
XBP   prs   pre   vdd 0 drv_buf
XBA   ses   sae   vdd 0 drv_buf

* lines driven to their levels, left floating from just before SAE
VSW   swc   0 PULSE(1 0 {trel} 1p 1p 10n 20n)
.model drive sw vt=0.5 vh=0.1 ron=100 roff=1e12

* REF and the line under test at the common level; ML sits dv above REF (the bisected source)
VRF   srf   0 PWL(0 {vdd} {tse+0.3n} {vdd} {tlev} {vcm})
VDV   sml   srf   DC 0
SML   sml   ml    swc 0 drive
CML   ml    0     {cml}
SRF   srf   ref   swc 0 drive
CRF   ref   0     {cref}

* the fifteen other lines miss and their amplifiers decide at the same instant
VMO   smo   0 PWL(0 {vdd} {tse+0.3n} {vdd} {tlev} {vmiss})
SMO   smo   mlo   swc 0 drive
CMO   mlo   0     {15*cml}

XSA0  ml  ref sae pre match vdd 0 sense_amp
CM0   match 0 10f
XSA1  mlo ref sae pre m1  vdd 0 sense_amp
XSA2  mlo ref sae pre m2  vdd 0 sense_amp
XSA3  mlo ref sae pre m3  vdd 0 sense_amp
XSA4  mlo ref sae pre m4  vdd 0 sense_amp
XSA5  mlo ref sae pre m5  vdd 0 sense_amp
XSA6  mlo ref sae pre m6  vdd 0 sense_amp
XSA7  mlo ref sae pre m7  vdd 0 sense_amp
XSA8  mlo ref sae pre m8  vdd 0 sense_amp
XSA9  mlo ref sae pre m9  vdd 0 sense_amp
XSA10 mlo ref sae pre m10 vdd 0 sense_amp
XSA11 mlo ref sae pre m11 vdd 0 sense_amp
XSA12 mlo ref sae pre m12 vdd 0 sense_amp
XSA13 mlo ref sae pre m13 vdd 0 sense_amp
XSA14 mlo ref sae pre m14 vdd 0 sense_amp
XSA15 mlo ref sae pre m15 vdd 0 sense_amp
CM1   m1  0 10f
CM2   m2  0 10f
CM3   m3  0 10f
CM4   m4  0 10f
CM5   m5  0 10f
CM6   m6  0 10f
CM7   m7  0 10f
CM8   m8  0 10f
CM9   m9  0 10f
CM10  m10 0 10f
CM11  m11 0 10f
CM12  m12 0 10f
CM13  m13 0 10f
CM14  m14 0 10f
CM15  m15 0 10f

.save v(match) v(vdd) v(xsa0.oa) v(xsa0.ob)

.control
set num_threads=1
let lo = -0.1
let hi = 0.1
let ok = 1
let it = 0

* end points first: 100 mV below REF must miss, 100 mV above must match
while it < 10
  let dv = (lo + hi)/2
  if it = 0
    let dv = lo
  end
  if it = 1
    let dv = hi
  end
  alter VDV dc = $&dv
  * steps up to 10 ps: within one bisection step (0.78 mV) of a 5 ps cap, in 63 % of its time
  tran 5p 3.6n 0 10p
  let vdc = v(vdd)[0]
  let mend = -10
  let oaend = -10
  let obend = -10
  meas tran mend find v(match) at=3.5n
  meas tran oaend find v(xsa0.oa) at=3.5n
  meas tran obend find v(xsa0.ob) at=3.5n
  if mend < -5 or oaend < -5 or obend < -5
    echo "error: MATCH or an output not measured at dv = $&dv"
    let ok = 0
  end
  * decided: one output at a rail, MATCH at a rail. Undecided 1.5 ns after SAE inside the
  * bisection, the stage sits at its balance point: that dv is the offset. An undecided end
  * point is an error.
  if abs(oaend - obend) < 0.8*vdc or (mend > 0.2*vdc and mend < 0.8*vdc)
    if it < 2
      echo "error: the amplifier did not decide at dv = $&dv"
      let ok = 0
    else
      echo "balance point: undecided at dv = $&dv"
      let lo = dv
      let hi = dv
      destroy all
      break
    end
  end
  let miss = 0
  if mend < vdc/2
    let miss = 1
  end
  if it = 0 and miss = 0
    echo "error: ML 100 mV below REF was not read as a miss"
    let ok = 0
  end
  if it = 1 and miss = 1
    echo "error: ML 100 mV above REF was not read as a match"
    let ok = 0
  end
  if it > 1
    if miss = 1
      let lo = dv
    else
      let hi = dv
    end
  end
  let it = it + 1
  destroy all
  * a failed or undecided end point gives no figure
  if ok = 0
    break
  end
end
if ok = 0
  quit 1
end
let offset_mv = (lo + hi)/2*1000
echo "offset_mv = $&offset_mv"
.endc
.end
