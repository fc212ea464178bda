apacam offset: sense amplifier input offset, one mismatch sample, signed
* ----------------------------------------------------------------------------
* offset.sp  sense amplifier input offset by bisection, one sample
* ----------------------------------------------------------------------------
.include $ROOT/benches/common.inc

* the level the inputs hold at SAE: REF at SAE in the drawn unit, 0.725 V (word_unit
* tt, extracted, 2026-12-25: REF now falls half as far as a one-bit miss); the window
* (SAEN 0.645 ns before SAE) from a copy of the access deck at tt, schematic, 2026-12-25
.param vcm=0.725
.param tse=1n tpre=1.25n tsaen=1.405n tsae=2.05n tcyc=10n thigh=5n

VDD   vdd   0 {vdd}

* timing lines through real buffers, 100 ps edges
VPR   prs   0 PULSE(0 {vdd} {tpre}  100p 100p 0.2n {tcyc})
VSN   sns   0 PULSE(0 {vdd} {tsaen} 100p 100p {tse+thigh-tsaen} {tcyc})
VSE   ses   0 PULSE(0 {vdd} {tsae}  100p 100p {tse+thigh-tsae} {tcyc})
XBP   prs   pre   vdd 0 drv_buf
XBN   sns   saen  vdd 0 drv_buf
XBA   ses   sae   vdd 0 drv_buf

* both lines fall to the common level; ML sits dv above REF (the bisected source)
VRFS  rfs   0 PWL(0 {vdd} {tse+0.3n} {vdd} {tsae-0.4n} {vcm})
VDV   mls   rfs   DC 0
RML   mls   ml    1k
XLDM  ml    vdd   0     ml_load
CCML  ml    0     25f
CWML  ml    0     4.8f

* REF floats from 0.1 ns before SAE with the 16 live inputs on it
VRFC  rfc   0 PULSE(1 0 {tsae-0.1n} 1p 1p 10n 20n)
SRF   rfs   ref   rfc 0 hold
.model hold sw vt=0.5 vh=0.1 ron=100 roff=1e12
CCRF  ref   0     25f
CWRF  ref   0     4.8f

XSA0  ml  ref saen sae pre match vdd 0 sense_amp
CM    match 0 10f
XSA1  rfs ref saen sae pre m1  vdd 0 sense_amp
XSA2  rfs ref saen sae pre m2  vdd 0 sense_amp
XSA3  rfs ref saen sae pre m3  vdd 0 sense_amp
XSA4  rfs ref saen sae pre m4  vdd 0 sense_amp
XSA5  rfs ref saen sae pre m5  vdd 0 sense_amp
XSA6  rfs ref saen sae pre m6  vdd 0 sense_amp
XSA7  rfs ref saen sae pre m7  vdd 0 sense_amp
XSA8  rfs ref saen sae pre m8  vdd 0 sense_amp
XSA9  rfs ref saen sae pre m9  vdd 0 sense_amp
XSA10 rfs ref saen sae pre m10 vdd 0 sense_amp
XSA11 rfs ref saen sae pre m11 vdd 0 sense_amp
XSA12 rfs ref saen sae pre m12 vdd 0 sense_amp
XSA13 rfs ref saen sae pre m13 vdd 0 sense_amp
XSA14 rfs ref saen sae pre m14 vdd 0 sense_amp
XSA15 rfs ref saen sae pre m15 vdd 0 sense_amp

.save v(match) v(vdd)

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
  let mend = -1
  meas tran mend find v(match) at=3.5n
  let vh = v(vdd)[0]/2
  if mend < 0
    echo "error: MATCH not measured at dv = $&dv"
    let ok = 0
  end
  let miss = 0
  if mend < vh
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
  * a failed end point gives no figure: the bisection is not run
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
