apacam sense: the sense amplifier alone with its line loads
* ----------------------------------------------------------------------------
* sense.sp  sense amplifier decisions, equaliser sweep, REF step, energy
* ----------------------------------------------------------------------------
.include $ROOT/benches/common.inc

* search timing of the core at tt, one search a 10 ns cycle
.param tse=1n tpre=1.25n tsaen=1.55n tsae=2.05n tcyc=10n thigh=5n
.param slope=1p

* levels at SAE: a held word, then a one-bit miss
.param mlkeep=1.076 refkeep=0.666
.param mlclear=0.36 refclear=0.635

VDD   vdd   0 {vdd}
VSA   vsa   0 {vdd}

* timing lines through real buffers, 100 ps edges
VPR   prs   0 PULSE(0 {vdd} {tpre}  100p 100p 0.2n {tcyc})
VSN   sns   0 PULSE(0 {vdd} {tsaen} 100p 100p {tse+thigh-tsaen} {tcyc})
VSE   ses   0 PULSE(0 {vdd} {tsae}  100p 100p {tse+thigh-tsae} {tcyc})
XBP   prs   pre   vdd 0 drv_buf
XBN   sns   saen  vdd 0 drv_buf
XBA   ses   sae   vdd 0 drv_buf

* match line of the word under test: falls from SE + 0.3 ns and keeps falling after SAE
VMLS  mls   0 PWL(0 {vdd} {tse+0.3n} {vdd} {tsae-0.4n} {mlkeep} {tse+thigh} {mlkeep} {tse+thigh+0.3n} {vdd}
+                 {tcyc+tse+0.3n} {vdd} {tcyc+tsae-0.4n} {mlclear} {tcyc+tsae+0.3n} {mlclear}
+                 {tcyc+tsae+0.66n} 0 {tcyc+tse+thigh} 0 {tcyc+tse+thigh+0.5n} {vdd})
RML   mls   ml    1k
XLDM  ml    vdd   0     ml_load
* cells (~25 fF of drains) and ~48 um of wire
CCML  ml    0     25f
CWML  ml    0     4.8f

* the other 15 words' lines, at the same levels, so that all 16 kick REF together
VMLO  mlo   0 PWL(0 {vdd} {tse+0.3n} {vdd} {tsae-0.4n} {mlkeep} {tse+thigh} {mlkeep} {tse+thigh+0.3n} {vdd}
+                 {tcyc+tse+0.3n} {vdd} {tcyc+tsae-0.4n} {mlclear} {tcyc+tsae+0.3n} {mlclear}
+                 {tcyc+tsae+0.66n} 0 {tcyc+tse+thigh} 0 {tcyc+tse+thigh+0.5n} {vdd})

* reference line: driven to its level at SAE, then left floating with its 16 inputs
VRFS  rfs   0 PWL(0 {vdd} {tse+0.3n} {vdd} {tsae-0.4n} {refkeep} {tse+thigh} {refkeep} {tse+thigh+0.3n} {vdd}
+                 {tcyc+tse+0.3n} {vdd} {tcyc+tsae-0.4n} {refclear} {tcyc+tse+thigh} {refclear}
+                 {tcyc+tse+thigh+0.3n} {vdd})
VRFC  rfc   0 PULSE(1 0 {tsae-0.1n} {slope} {slope} {tse+thigh-tsae+0.1n} {tcyc})
SRF   rfs   ref   rfc 0 hold
.model hold sw vt=0.5 vh=0.1 ron=100 roff=1e12
CCRF  ref   0     25f
CWRF  ref   0     4.8f

* amplifier under test on a supply of its own; 15 more on REF
XSA0  ml  ref saen sae pre match vsa 0 sense_amp
CM    match 0 10f
XSA1  mlo ref saen sae pre m1  vdd 0 sense_amp
XSA2  mlo ref saen sae pre m2  vdd 0 sense_amp
XSA3  mlo ref saen sae pre m3  vdd 0 sense_amp
XSA4  mlo ref saen sae pre m4  vdd 0 sense_amp
XSA5  mlo ref saen sae pre m5  vdd 0 sense_amp
XSA6  mlo ref saen sae pre m6  vdd 0 sense_amp
XSA7  mlo ref saen sae pre m7  vdd 0 sense_amp
XSA8  mlo ref saen sae pre m8  vdd 0 sense_amp
XSA9  mlo ref saen sae pre m9  vdd 0 sense_amp
XSA10 mlo ref saen sae pre m10 vdd 0 sense_amp
XSA11 mlo ref saen sae pre m11 vdd 0 sense_amp
XSA12 mlo ref saen sae pre m12 vdd 0 sense_amp
XSA13 mlo ref saen sae pre m13 vdd 0 sense_amp
XSA14 mlo ref saen sae pre m14 vdd 0 sense_amp
XSA15 mlo ref saen sae pre m15 vdd 0 sense_amp

* second stage alone for the equaliser sweep: powered and driven from D1, D2, with
* its release from them as in the amplifier
.param vdcm=0.6
VDCM  dcm   0 {vdcm}
VDIF  dif   0 0
EDP   dp    dcm   dif 0 0.5
EDN   dn    dcm   dif 0 -0.5
VSNB  snb   0 0
XRLT  dp dn rl vdd 0 sense_release
XLT   dp dn rl snb lthit ltmiss vdd 0 sense_latch

.save v(match) v(ml) v(ref) v(sae) v(saen) v(vdd) i(vsa) v(xsa0.rel) v(xsa0.hit) v(xsa0.miss)
+ v(xsa0.d1) v(xsa0.d2) v(xsa0.gm) v(xsa0.gr) v(lthit) v(rl)
.tran 5p 20n

.control
set num_threads=1
let fails = 0

* decisions and REF step
run
let vh = v(vdd)[0]/2
let tsae1 = -1
let tsae2 = -1
let trel1 = -1
let trel2 = -1
meas tran tsae1 when v(sae)=$&vh rise=1
meas tran tsae2 when v(sae)=$&vh rise=2
meas tran trel1 when v(xsa0.rel)=$&vh rise=1
meas tran trel2 when v(xsa0.rel)=$&vh rise=2
if tsae1 < 0 or tsae2 < 0 or trel1 < 0 or trel2 < 0
  echo "error: SAE or the latch's release is missing"
  let fails = fails + 1
end
let mkeep = -1
let mclear = -1
meas tran mkeep find v(match) at=5.8n
meas tran mclear find v(match) at=15.8n
let keep_match = 0
let clear_miss = 0
if mkeep > vh
  let keep_match = 1
end
if mclear >= 0 and mclear < vh
  let clear_miss = 1
end
echo "keep_match = $&keep_match"
echo "clear_miss = $&clear_miss"
if keep_match = 0
  echo "error: ML 1.076 V against REF 0.666 V cleared MATCH"
  let fails = fails + 1
end
if clear_miss = 0
  echo "error: ML 0.36 V against REF 0.635 V left MATCH set"
  let fails = fails + 1
end
let ra = -1
let rb = -1
let rc = -1
let rd = -1
* REF floats from 0.1 ns before the sense edge
let tfloat1 = 1.96n
let tfloat2 = 11.96n
let tend1 = tsae1 + 1n
let tend2 = tsae2 + 1n
meas tran ra find v(ref) at=$&tfloat1
meas tran rb find v(ref) at=$&tend1
meas tran rc find v(ref) at=$&tfloat2
meas tran rd find v(ref) at=$&tend2
if ra < 0 or rb < 0 or rc < 0 or rd < 0
  echo "error: REF not measured over a decision window"
  let fails = fails + 1
end
let step1 = (rb - ra)*1000
let step2 = (rd - rc)*1000
let ref_step_mv = step1
if abs(step2) > abs(step1)
  let ref_step_mv = step2
end
echo "ref_step_mv = $&ref_step_mv"
let sae_to_release_ps = (trel2 - tsae2)*1e12
echo "sae_to_release_ps = $&sae_to_release_ps"
let tmf = -1
meas tran tmf when v(match)=$&vh fall=1 td=10n
if tmf < 0
  let fails = fails + 1
else
  let sae_to_match_ps = (tmf - tsae2)*1e12
  echo "sae_to_match_ps = $&sae_to_match_ps"
end

* one amplifier, one search (the miss): charge from its own supply over the cycle
let qsa = -1
let isa = -i(vsa)
meas tran qsa integ isa from=10.5n to=20n
if qsa <= 0
  echo "error: the amplifier's charge was not measured"
  let fails = fails + 1
end
let sa_energy_fj = qsa*v(vdd)[0]*1e15
echo "sa_energy_fj = $&sa_energy_fj"
destroy all

* equaliser against the loop, from D1 = D2 = VDD down to the release: each level
* whose whole sweep keeps REL low must give one curve in both directions. Below,
* the first stage lets the latch go by design: the N half, gated by D1 and D2,
* opens before the NAND's trip
op
let vddop = v(vdd)
set vddnow = "$&vddop"
destroy all
let hyst = 0
let swept = 0
let held = 0
let lowest_held = 2
foreach level 0.25 0.3 0.35 0.4 0.45 0.5 0.6 0.7 0.8 0.9 1.0
  let vlevel = $level*$vddnow
  alter VDCM dc = $&vlevel
  dc vdif -0.3 0.3 0.005
  set upplot = $curplot
  dc vdif 0.3 -0.3 -0.005
  let up = {$upplot}.v(lthit)
  let uprel = {$upplot}.v(rl)
  let down = v(lthit)
  let downrel = v(rl)
  let n = length(up)
  if n = 121 and length(down) = 121
    let swept = swept + 1
    let relmax = vecmax(uprel)
    if vecmax(downrel) > relmax
      let relmax = vecmax(downrel)
    end
    if relmax < $vddnow/2
      let held = held + 1
      if vlevel < lowest_held
        let lowest_held = vlevel
      end
      let i = 0
      while i < n
        let d = abs(up[i] - down[n - 1 - i])
        if d > hyst
          let hyst = d
        end
        let i = i + 1
      end
    end
  end
  destroy all
end
if swept = 11 and held > 0
  let eq_hysteresis_mv = hyst*1000
  echo "eq_hysteresis_mv = $&eq_hysteresis_mv"
  let eq_lowest_held_v = lowest_held
  echo "eq_lowest_held_v = $&eq_lowest_held_v"
else
  echo "error: $&swept of 11 equaliser sweeps ran, $&held levels held"
  let fails = fails + 1
end

if fails > 0
  echo "error: $&fails checks of the sense bench failed"
  quit 1
end
.endc
.end
