apacam offset: sense amplifier input offset, one mismatch sample, signed
* The SA of one word row with its real loads: ML carries the row's ml_load (15 MOS
* capacitors) and its cells and wire (named, ~30 fF); REF carries the other 15 SA
* inputs (an ml_load stands for them) and the reference's cells and wire. Both
* lines fall from the precharge level to a common level VCM (REF's level at SAE in
* the core, ~0.95 V at tt) through 2 kOhm sources, then the SA fires as in the core:
* PRE presets MATCH, SAEN powers and equalises the latch, SAE releases it.
* ML = VCM + dv. A miss (MATCH cleared) means the SA read ML below REF.
* Bisection on dv (alter of the ML source, one run, this sample's mismatch kept):
* offset_mv is the dv at which the decision flips (positive: ML must sit that far
* above REF to read as a match). Prints offset_mv.
.param vcm={vdd-0.25}
VDD vdd 0 {vdd}
VRF rfs 0 PWL(0 {vdd} 1n {vdd} 1.5n {vcm})
* ML's source is REF's plus dv (the bisected input)
VDV mls rfs DC 0
RML mls ml 2k
RRF rfs ref 2k
XLDM ml 0 ml_load
XLDR ref 0 ml_load
CML ml 0 30f
CRF ref 0 30f
* timing lines through real buffers with 100 ps edges, as the replica's tree
VPR prs 0 PULSE(0 {vdd} 0.5n 100p 100p 0.4n 20n)
VSN sns 0 PULSE(0 {vdd} 2.5n 100p 100p 3n 20n)
VSA sas 0 PULSE(0 {vdd} 2.8n 100p 100p 2.7n 20n)
XBP prs pre vdd 0 drv_buf
XBN sns saen vdd 0 drv_buf
XBA sas sae vdd 0 drv_buf
XSA ml ref saen sae pre match vdd 0 sense_amp
CM match 0 10f
.include $ROOT/benches/common.inc
.save v(match) v(ml) v(ref) v(vdd)
.control
set num_threads=1
let lo = -0.1
let hi = 0.1
let it = 0
* end points first: -100 mV must read as a miss and +100 mV as a match
let ok = 1
while it < 14
  let dv = (lo + hi)/2
  if it = 0
    let dv = lo
  end
  if it = 1
    let dv = hi
  end
  alter VDV dc = $&dv
  tran 5p 6n
  let mend = v(match)[length(v(match)) - 1]
  let vh = v(vdd)[0]/2
  let miss = 0
  if mend < vh
    let miss = 1
  end
  if it = 0
    if miss = 0
      echo "error: ML 100 mV below REF was not read as a miss"
      let ok = 0
    end
  end
  if it = 1
    if miss = 1
      echo "error: ML 100 mV above REF was not read as a match"
      let ok = 0
    end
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
end
if ok = 0
  quit 1
end
let offset_mv = (lo + hi)/2*1000
echo "offset_mv = $&offset_mv"
.endc
.end
