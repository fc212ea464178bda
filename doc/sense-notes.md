# apacam sense path: notes on the two-stage amplifier

Figures of the sense path's second and third passes, for the design notes. Each names its
run: bench, corner, netlist kind, commit and date. Every figure is from the schematic (hand-written SPICE with estimated wire loads); nothing
here is drawn or extracted. "Scratch" means the bench's own deck run by plain ngspice on the kit's
corner models without mismatch (same header as signoff's, options `method=gear reltol=1e-4`);
"access copy" means benches/access.sp with three lines added that save and measure ML0, REF,
MLR and row 0's gate nodes, run at the corner's models with `method=gear reltol=1e-3 klu
noopiter` as the copies of design notes 8 were.

## 1-5. The first pass

Sections 1 to 5 held the first pass's figures; they stand in doc/design-notes.md section 16
(16.1 to 16.6), and are not repeated here.

## 6. Second pass: access at slow, REF, offset

### 6.1 How these runs were made

Scratch decks, schematic, 2026-12-25, no mismatch: the committed bench with the kit's corner
library sections as signoff writes them (ss/wcs at slow, ff/bcs at fast, typical resistors and
capacitors at sf and fs) and `method=gear reltol=1e-4` in the header; the access deck keeps its
own `option noopiter klu reltol=1e-3`. The access copy adds measures at SAE's 50 % crossing:
F (ML0's fall), REF's fall over F on the line and on row 0's gates, `lag_gm` (gm above ML0),
MLR's fall when the detector output DET crosses VDD/2, and SAE to row 0's release and MATCH0.
"Gates at release" is REF's fall over a one-bit miss's on row 0's gr and gm when `rel` crosses
VDD/2, the quantity the function bench's ref_ratio takes as a mean over the words.

### 6.2 Where the time went at slow

The access copy on the first cut (slow) splits the 3.257 ns as follows.

| step | ns |
|---|---|
| SE at the pin to SLRFAR 50 % | 0.351 |
| SLRFAR to DET at VDD/2 (MLR has fallen 0.61 V there) | 1.735 |
| DET to SAE | 0.355 |
| SAE to row 0's release | 0.318 |
| release to MATCH0 | 0.498 |

The detector trips late because its PMOS needs ~|Vtp| of fall and the line falls slowly
(~0.31 V/ns on ~110 fF). F at SAE over corners on the first cut: tt 0.631 (design notes 16.3), slow
0.650, fast 0.594, sf 0.595. F's floor of 0.55 V therefore leaves 0.045 V at fast and sf, about
0.14 ns at slow: the detector alone cannot buy the 0.26 ns that was missing.

### 6.3 Attempts on access and REF

Each row is the access copy at the corner named, schematic, 2026-12-25; every one-bit miss was
flagged in every run. A row's change adds to the row named in its first column.

| attempt | change | corner | SE to SAE, ns | SAE to MATCH0, ns | access, ns | F, V | lag_gm, mV | gates at release |
|---|---|---|---|---|---|---|---|---|
| first cut | - | slow | 2.441 | 0.816 | 3.257 | 0.650 | - | 0.494 |
| first cut | - | fast | 0.923 | 0.431 | 1.355 | 0.594 | - | 0.435 |
| first cut | - | sf | 1.899 | 0.631 | 2.532 | 0.595 | - | 0.469 |
| A1 (first cut) | drain switches and D1, D2 precharge on SAE, not on SAE delayed by two inverters; tree NAND N 2.00 / P 0.50, SAE inverter 3.50/7.00 for the heavier SAE | slow | 2.452 | 0.686 | 3.138 | 0.652 | - | 0.474 |
| A1 | | fast | 0.921 | 0.378 | 1.300 | 0.592 | - | 0.433 |
| A2 (A1) | detector N 0.15/2.00 (was 0.15/1.00) | slow | 2.493 | 0.687 | 3.180 | 0.661 | 90 | 0.462 |
| A3 (A2) | isolation pairs and ml_load 0.50 (was 0.60) | slow | 2.379 | 0.687 | 3.066 | 0.660 | 112 | 0.497 |
| A4 (A1) | isolation pairs and ml_load 0.50 | slow | 2.338 | 0.689 | 3.027 | 0.651 | 121 | 0.509 |
| A4 | | fast | 0.888 | 0.381 | 1.270 | 0.597 | 84 | 0.447 |
| A5 (A4) | isolation pairs 0.40, reference stack 0.25 | slow | 2.214 | 0.770 | 2.993 | 0.647 | 142 | 0.565 |
| A5 | | fast | 0.854 | 0.384 | 1.239 | 0.603 | 89 | 0.479 |
| A6 (A4) | clear PMOS 1.00 (was 0.60), MATCH inverter 1.20/1.50 (was 0.80/1.00), reference stack 0.25 | slow | 2.338 | 0.655 | 2.993 | 0.651 | 121 | 0.523 |
| A7 (A6) | equaliser N gated by D1 and D2 in series; `relb` and its inverter removed | slow | 2.338 | 0.636 | 2.974 | 0.651 | 121 | 0.501 |
| A7 | | fast | 0.888 | 0.272 | 1.160 | 0.597 | 84 | 0.434 |
| A7 | | tt | 1.339 | 0.391 | 1.729 | 0.636 | 73 | 0.485 |
| A7 | | sf | 1.817 | 0.487 | 2.304 | 0.599 | 102 | 0.465 |

What the rows show:

- A1: the first stage now starts on SAE itself. The isolation PMOS is off once SAE passes
  ~0.35 V and the switch turns on above ~Vtn, so the gates are still isolated first. It took
  0.13 ns off SAE to MATCH at slow; it raised the nominal offset (6.5).
- A2, not kept: a weaker detector pull-down made SAE later (+41 ps at slow). DET rises on the
  PMOS's current into its own load, and the longer gate only added load to MLR.
- A4, kept: every line carries 16 isolation pairs, so 0.60 to 0.50 took 0.11 ns off SE to SAE
  at slow. The cost is gm's lag behind a falling ML: 121 mV at slow, 84 mV at fast.
- A5, not kept: 0.40 pairs took another 0.12 ns off SE to SAE, but the gates then saw 142 mV
  less of ML's fall at slow. SAE to MATCH grew by 0.08 ns and REF's ratio on the gates rose to
  0.565, above the 0.55 limit.
- A6, A7, kept: a stronger clear and output took 34 ps; the D-gated equaliser took 19 ps more.

### 6.4 The equaliser's sweep with the D-gated NMOS

With the equaliser's N half gated by D1 and D2, the latch is let go as the first stage falls.
Below that level the latch is released on purpose, so the old sweep (equaliser forced on at
every level, REL tied low) no longer describes the circuit. Judged point by point wherever REL
stayed low, the sweep still read 478 mV of hysteresis at 0.6 VDD (A7, scratch, slow). The bench now drives REL from a copy of the amplifier's own release
NAND, which is now an inner subcircuit `sense_release`; the node `rel` keeps its name in
`sense_amp`. The bench judges each level whose whole +-150 mV sweep keeps REL low in both
directions. It prints the lowest level so judged (`eq_lowest_held_v`) and fails when no level is
held. At 0.6 VDD the P half alone, still on REL, does not hold the latch: the N half has released
it there, before the NAND trips. This redefines
the row "single-valued DC sweep" as "single-valued wherever the amplifier still holds the
latch". That is the reading the first pass proposed (section 4a); a design review should
confirm it.

### 6.5 Offset at REF's level, nominal

benches/offset.sp, scratch, tt, no mismatch, 2026-12-25:

| design | offset_mv |
|---|---|
| first cut (section 4a) | +62.9 |
| A1: first stage on SAE | +90.2 |
| A1 with the D-gated equaliser (isolation 0.60) | +41.8 |
| A7 | +34.8 |

Starting the first stage on SAE added 27 mV of systematic offset. The D-gated equaliser took
most of it back, and more. The systematic part is still far above the 5 mV that the latch may
add. The 40-sample row was not run in this pass.

### 6.6 REF's centring

The reference stack's three devices went from 0.24 to 0.25 (A6) and then to 0.27 (A8, on A7).
In the access copy on A8 (2026-12-25), REF's fall over a one-bit miss's is as follows.

| corner | on the line at SAE | on row 0's gates at the release | access, ns | F, V |
|---|---|---|---|---|
| tt | 0.481 | 0.516 | 1.731 | 0.636 |
| slow | 0.478 | 0.531 | 2.979 | 0.651 |
| fast | 0.447 | 0.468 | 1.161 | 0.597 |
| sf | 0.407 | 0.495 | 2.306 | 0.599 |
| fs | 0.517 | 0.510 | 2.243 | 0.615 |

On the gates at the release, which is what the amplifier decides on, the ratio is 0.47-0.53 at
all five corners, inside 0.45-0.55. On the line at SAE it is 0.41-0.52: the sf corner is still
low there. The function bench's ref_ratio (mean over the words) was not run.

### 6.7 Sense bench on the final amplifier

`sense` deck, scratch, the amplifier of A7 and A8 (the same block; the reference stack is not
in this bench), 2026-12-25, with the sweep as in 6.4:

| corner | keep_match | clear_miss | ref_step_mv | sae_to_release_ps | sae_to_match_ps | sa_energy_fj | eq_hysteresis_mv | eq_lowest_held_v |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | -26.1 | 211 | 459 | 74.2 | 0.0003 | 0.840 |
| slow | 1 | 1 | -13.3 | 341 | 733 | 52.9 | 0.0069 | 0.756 |
| fast | 1 | 1 | -32.3 | 149 | 335 | 108.2 | 0.0002 | 0.924 |
| sf | 1 | 1 | -13.8 | 260 | 559 | 56.0 | 0.0038 | 0.756 |
| fs | 1 | 1 | -21.1 | 244 | 562 | 63.4 | 0.0003 | 0.756 |

The lowest held level is 0.7 VDD at every corner. SAE to MATCH is now within 850 ps at slow.
The amplifier's energy fell from 88 to 74 fJ at tt, mostly because the two inverters and the
`relb` inverter are gone; it is still above the 60 fJ budget at tt and fast. The same bench on
A1 (2026-12-25, old sweep) gave keep 1 and clear 1 at all five corners, with SAE to MATCH 475,
779, 331, 577 and 598 ps (tt, slow, fast, sf, fs).

### 6.8 Access through signoff

`signoff sim signoff/apacam.toml access --corner slow -j 1`, commit 9204c7d, schematic,
2026-12-25: access_ns 2.979 (limit 3.0, met on the schematic, 21 ps to spare), sae_ns 2.338.
The scratch copy on the same netlist agrees to 1 ps. The aim of 2.6 ns on the schematic, which
leaves room for ~15 % from extraction, is not met.

### 6.9 Offset with mismatch

`signoff sim signoff/apacam.toml offset --corner tt --samples 8 -j 1`, commit 9204c7d,
schematic, 2026-12-25. Its per-sample results are below.

| sample | result |
|---|---|
| 1 | ML 100 mV above REF read as a miss (offset above +100 mV) |
| 2 | ML 100 mV below REF read as a match (offset below -100 mV) |
| 3 | ML 100 mV below REF read as a match |
| 4 | +93.4 mV |
| 5 | +54.3 mV |
| 6 | ML 100 mV below REF read as a match |
| 7 | +0.4 mV |
| 8 | ML 100 mV above REF read as a miss |

Samples fall outside +-100 mV in both directions. The sigma is many times the 15 mV row and
many times the input pair's 10.6 mV. The input pair cannot account for it, so the second
stage decides on its own mismatch. The likely devices are the XMB pair (0.40/0.13) and the
cross-coupled N (0.40/0.30); no run has isolated them. The D-gated equaliser lowered the
nominal offset but not this spread. The 40-sample row was not run.

### 6.10 Energy

A copy of benches/energy.sp with `method=gear reltol=1e-3 klu noopiter`, tt, schematic, commit
9204c7d, 2026-12-25 (the start check and all flag checks passed): **energy_pj = 5.296** (limit
5.0: not met; 5.537 on the first cut), sa_share_pj 1.598 (1.797), lines_share_pj 3.699
(3.740), eq_window_ns 0.574. The amplifiers saved 0.20 pJ and the lines 0.04 pJ.

### 6.11 Standby

`signoff sim signoff/apacam.toml standby --corner fast -j 1`, commit 99e8f67, schematic,
2026-12-25: idd_ua 2.241 (limit 2.0: not met). The same deck, scratch at fast on this pass's
starting commit 4f10374, reads 2.257. This pass did not add leakage; it took off 16 nA. The
1.978 uA of an earlier run is not what the tree this pass started from gives.

### 6.12 Still open after this pass

- Access at slow: 2.979 ns on the schematic meets 3.0 ns but misses the 2.6 ns aim. What is
  left on the schematic: the detector needs ~0.61 V of MLR's fall at slow (1.99 ns after SE),
  and gm lags ML by 121 mV at SAE (73 mV at tt). Lighter isolation (0.40) traded the lag for
  time one for one (A5). F is 0.597-0.651 V over the corners: F's 0.55 V floor leaves only
  ~0.14 ns at slow for an earlier SAE, and no detector change in this pass bought it (A2).
- Offset (6.9): the row is far from met; the second stage must decide on the first stage's
  gain, for example with the latch driven from D1, D2 through larger, longer devices or with
  the first stage slowed.
- The equaliser row as read in 6.4 needs a review's agreement.
- Energy: 5.296 pJ at tt against 5.0 pJ; the amplifier alone is 74 fJ against 60 fJ.
- Standby (6.11): 2.241 uA at fast against 2.0 uA, as it was (2.257) before this pass.
- Not run in this pass: the function bench (errors, margin, ref_ratio), mismatch, energy
  through signoff, and the 40-sample offset row.

## 7. Third pass: offset, standby, energy, access

### 7.1 How these runs were made

Scratch decks as in 6.1 (schematic, 2026-12-25, `method=gear reltol=1e-4`, the kit's corner
sections as signoff writes them). Three scratch decks were added beside the committed benches:

- Gain deck: benches/offset.sp's circuit with ML 10 mV above REF in one run. It reports the
  first stage's gain at the release, (D2 - D1) over (gm - gr) when `rel` crosses VDD/2, and the
  levels of D1, D2 and the gates there. On A7, gm - gr at the release is -8 to -10 mV, 18-20 mV
  below the +10 mV applied. REF floats with 16 inputs on it and keeps their isolation kick,
  while ML is driven through 1 kOhm; that shift has the sign of the bench's nominal offset.
- Kick deck: the gain deck with the lines settled 0.25 ns after SE and REF left floating from
  0.1 ns before SAEN. It reports REF's move from then to 50 ps before SAE.
- Standby deck: one amplifier at fast (ff, 1.32 V, 85 C) with SE, SAEN, SAE and PRE low and ML =
  REF = VDD. It solves the operating point with the MATCH latch set either way and reports the
  current from the amplifier's own supply.

Mismatch in scratch uses the kit's `mos_tt_mismatch` section with `.option seed=N`, one sample a
run, as signoff does.

### 7.2 The first stage's gain at the release

The gain deck on the amplifier of A7, which is unchanged in its first stage by this pass:

| corner | gain at release | D1, D2 at release, V | gm, gr at release, V | SAE to release, ps |
|---|---|---|---|---|
| tt | 1.40 | 0.395, 0.381 | 0.982, 0.992 | 154 |
| slow | 1.48 | 0.247, 0.234 | 0.962, 0.970 | 254 |

These runs confirm the cause given in design notes 16.6.6. The release comes once D1 and D2 are at 0.23-0.40 V,
with a gain of 1.4-1.5 there.

### 7.3 Where the latch's offset comes from

Each device's gate was moved by a source in series (`dvt`), one device a run. The runs used
benches/offset.sp at tt, without mismatch; the rows marked "+-150 mV copy" used a copy with
end points at +-150 mV and nine runs. The shift is offset_mv with the source less offset_mv
without it.

| amplifier | device | gate moved, mV | offset shift, mV |
|---|---|---|---|
| A7 (nominal +34.8) | input XMN1 | +20 | -21.1 |
| A7 | latch pull-down XMB1 | +20 | -10.2 |
| A7 | latch N XMA3 | +20 | +10.2 |
| A7 | latch P XMA1 | -20 | beyond -135 (end point failed) |
| A7 | equaliser N XME1 | +20 | beyond +65 (end point failed) |
| S1 (nominal +37.9) | XMA1 | -20 | -31.3 |
| S1 | XME1 | +20 | +28.9 |
| S1 (nominal +38.7, +-150 mV copy) | XMA1 | +15 | +25.8 |
| S1 | header on D1, XMH2 | +15 | +23.4 |
| S1 | XMA3 | +15 | +7.0 |
| S1 | XMB1, release N XMR1, decision P XMO1 | +15 | 0 |
| S1 | release P XMR3 | +15 | -2.3 |

S1 splits the latch's supply into two halves: D1's header feeds the HIT side and D2's the MISS
side, so that the first stage reaches the P half directly. On A7, the P pair XMA1/2 (0.12 um^2,
~15 mV each) and the equaliser (0.195 um^2, ~12 mV) move the offset six and three times over.
The latch therefore decides after D1 and D2 have run down, on its own P half and equaliser;
the XMB pull-downs no longer conduct by then (XMB1's shift is 0 on S1). S1 cuts those factors
to 1.5-1.7, but the input still reaches the latch with a gain below 1.

### 7.4 Attempts on the first stage (not kept)

Gain deck at tt unless named; all runs 2026-12-25, schematic, scratch.

| attempt | change from A7 | gain at release | SAE to release, ps | gates at release, V | other |
|---|---|---|---|---|---|
| T1 | tail 0.30/0.13 on SAE delayed (two inverters) at the pair's common source; drain switches removed | 9.9 | 545 | 0.50 | tail 0.30/0.50: 10.5, 661 ps |
| T2 | tail on SAEN; drain switches on SAE delayed; tail 0.30/0.13 | 1.64 | 258 | 1.15 | |
| T2 | tail 0.30/0.60 | 2.01 | 329 | 1.22 | |
| T2 | tail 0.30/1.00 | (gm - gr reversed) | 389 | 1.26 | |
| T3 | T1 with tail 0.50/0.13 and S1 | 8.4 | 519 | 0.49 | slow: 11.1, 796 ps |
| T4 | T3 with a 0.15/1.00 pull-down on the common source from SAEN | 7.8 | 271 | 0.63 | slow: 11.1, 390 ps; REF kick -68.0 mV (A7: +3.8) |
| T5 | T2 with S1 and PMOS drain switches on SAEB | 0.70 | 409 | 0.98 | MATCH undecided (0.34 V); no release at slow |
| F1 | S1 with the drain switches cut when `rel` rises (NOR of SAEB, REL) | 1.75 | 235 | 0.99 | slow: 1.53, 376 ps |

The input gates float once SAE has isolated them, so the common source node drags them along
through C_gs (about half the gate's capacitance). A tail lowers the overdrive only by the part
of the source's move that the gate does not follow:

- In T2 the node starts at VSS and rises, and the gates rise with it to 1.15-1.26 V. The pair
  keeps ~0.3 V of overdrive, and the gain stays at 1.6-2.0.
- In T1 and T3 the node starts where leakage left it (~0.71 V at tt) and falls, and the gates
  fall to ~0.5 V. The gain is high, but the release takes 0.52 ns at tt and 0.80 ns at slow.
  The start level is set by leakage, not by the inputs: on the sense bench T3 left MATCH set
  for ML 0.36 V against REF 0.635 V at tt, and found no release at slow.
- T4 sets the node's level during the SAEN window, while the gates still hang on the lines.
  Sixteen such moves pull REF down by 68 mV and ML by one sixteenth of that. That asymmetry is
  far larger than the margin allows.

So a tail-limited pair behind isolated gates either kicks the lines or rests on a leakage-set
start level. Neither is acceptable as it stands.

T6 starts the common source node at a level that follows the inputs. A small current (a
0.15/0.13 switch over a long 0.15 NMOS) flows through the pair from PRE, when the lines are
still near VDD, until SAE. A latch of two 0.15 inverters, set by PRE and reset by SAE, holds
the switch on, and the T3 tail then takes over. The node thus moves little while the gates
hang on the lines. On the kick deck REF moved -2.1 mV (A7: +3.8, T4: -68.0).

| T6 follower | corner | gain at release | SAE to release, ps (gain deck) | sense bench at tt: release, SAE to MATCH, energy |
|---|---|---|---|---|
| 0.15/3.00 | tt | 8.4 | 346 | 841 ps, 1349 ps, 118.8 fJ |
| 0.15/3.00 | slow | 11.5 | 506 | - |
| 0.15/0.60 | tt | 7.6 | 259 | 529 ps, 899 ps, 109.2 fJ |
| 0.15/0.60 | slow | 10.9 | 390 | - |

T6 keeps the match and clears the miss on the sense bench at tt, with a gain near 10. At the
sense bench's low levels (REF 0.635-0.666 V) the pair starts with little overdrive, so T6 is
slow there, and the follower's current costs energy. Its mismatch, the other corners and the
core were not run. A follower also bootstraps each input's C_gs while the lines fall, so REF
(16 live inputs) would become lighter than an ML. REF's centring and ml_load would have to
follow. T6 was the most promising of these attempts; it is not in the committed amplifier.

Mismatch on the attempts, benches/offset.sp at tt, scratch, one run a seed:

| design | nominal offset_mv | seed 1 | seed 2 | seed 3 |
|---|---|---|---|---|
| S1 | +38.7 | ML 100 mV above REF read as a miss | - | - |
| T2 (0.30/0.30) with S1 | +36.3 | -98.8 | -52.7 | ML 100 mV above REF read as a miss |
| T3 | +45.7 | +62.1 | +31.6 | +58.2 |
| F1 | +24.6 | +69.1 | ML 100 mV below REF read as a match | - |

Only T3 kept its samples within the end points. Its spread (~15 mV from three samples) is the
one sign in this pass that the offset row can be met with a gain near 10. It cannot be kept
because of its speed and its failure at low common levels. No change to the first stage or the
latch was kept for the offset. The 40-sample row was not run: the amplifier's offset path is
that of section 6.9, where most samples fail the bench's end points.

`signoff sim signoff/apacam.toml offset --corner C --samples 0 -j 1`, schematic, commit e63d034,
2026-12-25 (the inputs at 0.945 V at every corner): **offset_mv = +1.95** at slow and **+39.45**
at fs. A run at fs left with its default samples was stopped after its first sample, which
read ML 100 mV above REF as a miss.

### 7.5 Standby

The standby deck (7.1) splits the amplifier's standby current by device: one device is removed
a run, and the current it took away is noted. On the amplifier of A7 at fast, 30.4 nA flows
with MATCH set and 31.5 nA with MATCH clear. With MATCH set and the latch supply of this pass
already in place, the largest shares were these:

| device | off as | nA |
|---|---|---|
| XML1, MATCH latch N 0.15/0.40 | LM high | 4.8 |
| XMC2, clear P 1.00/0.13 | LMB low | 4.3 |
| XMG, latch supply P 3.00/0.13 (in series with the latch) | - | 2.4 |
| XMQ1, output N 1.20/0.13 | MATCH high | 2.3 |
| XMO2, XMO4, decision N 0.15/0.20 | HIT, MISS low | 1.6 each |

The kit's NMOS leaks more as its length grows, because of its halo doping. The PMOS leaks less
as its length grows. The off currents below are for one device with 1.32 V across it at fast
(ff, 85 C, scratch operating point, 2026-12-25):

| device | 0.15/0.13 | 0.15/0.20 | 0.15/0.40 | 0.30/0.13 | 1.00/0.13 | 1.00/0.20 | 1.00/0.30 |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos, nA | 0.53 | 1.57 | 4.78 | 0.53 | 1.88 | - | 9.91 |
| sg13_lv_pmos, nA | 0.71 | - | 0.16 | - | 4.26 | 1.01 | 0.55 |

Changes kept (spice/sense_amp.sp):

- A header XMG 3.00/0.13 on SAENB supplies the latch and the release NAND. In standby it is
  off, and the latch's headers and the NAND's PMOS sit in series with it. It saves 7.5 nA an
  amplifier (23.5 to 15.9 nA with MATCH set). Its node rests at 1.26 V and feeds no gate;
  D1, D2 stay at VDD, HIT and MISS at VSS, REL at VSS. With XMG at 2.00, SAE to MATCH at slow
  was 12 ps longer.
- Every NMOS that is off in standby is at L = 0.13. This covers the decision inverters'
  0.15/0.20 NMOS and the MATCH latch's LM pull-down (was 0.15/0.40). The latch's hold of LMB low
  (was 0.15/0.60) is now four 0.15/0.13 in series.
- The MATCH output's PMOS is 1.00/0.20 (was 1.50/0.13): it only pulls MATCH up at the
  preset. At 1.50/0.20 its gate loaded LMB and cost 13 ps of the clear at slow.

The clear PMOS stays 1.00/0.13 on VDD. Moving its source behind XMG, or making it 1.20/0.18,
took 3.5-4.5 nA off but added 35-80 ps of SAE to MATCH at slow (table in 7.7).

Result, standby deck at fast: 15.8 nA with MATCH set, 10.7 nA with MATCH clear (was 30.4 and
31.5).

`signoff sim signoff/apacam.toml standby --corner fast -j 1`, schematic, commit e63d034,
2026-12-25: **idd_ua = 1.886** (limit 2.0: met; 2.241 before this pass). With the output PMOS at
1.50/0.20 the same run read 1.892. At that run's operating point the branch currents were VDDS
0.170 uA, VDDA 0.878 uA and VDD 0.574 uA; the amplifiers' VDDS share had been 0.558 uA.

Fault check: tests/faults/sa_powered_in_standby.patch ties XMG's gate and the latch's SAENB
input to VSS. In standby the latch is then powered and equalised, and its weak header feeds
the pull-downs that D1 and D2 hold on. The patch was applied with `patch -p1` to copies of the
tree outside the project, and `signoff sim signoff/apacam.toml standby --corner fast -j 1` was
run there: idd_ua = 213.7 on a copy of commit e63d034 (and on the tree before the output
PMOS change), the row missed, as intended. The entry proposed for
signoff/apacam.toml (not edited here):

    [[fault]]
    name = "sa_powered_in_standby"
    patch = "tests/faults/sa_powered_in_standby.patch"
    fails = "spec:standby"

### 7.6 Sense bench on the amplifier of this pass

`signoff sim signoff/apacam.toml sense --corner C -j 1`, schematic, commit e63d034, 2026-12-25:

| corner | keep_match | clear_miss | ref_step_mv | sae_to_release_ps | sae_to_match_ps | sa_energy_fj | eq_hysteresis_mv | eq_lowest_held_v |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | -26.0 | 216 | 460 | 72.5 | 0.0003 | 0.840 |
| slow | 1 | 1 | -13.3 | 348 | 736 | 50.5 | 0.0069 | 0.756 |
| fast | 1 | 1 | -32.2 | 153 | 333 | 103.3 | 0.0002 | 0.924 |
| sf | 1 | 1 | -13.8 | 266 | 559 | 53.8 | 0.0038 | 0.756 |
| fs | 1 | 1 | -21.1 | 250 | 567 | 60.6 | 0.0003 | 0.756 |

The header adds 7 ps to the release at slow; SAE to MATCH is within 3 ps of section 6.7 at
every corner, and within 850 ps at slow. The gain deck on this amplifier gives 1.40 at tt (D1,
D2 at 0.333, 0.319 V, 159 ps after SAE) and 1.42 at slow (0.199, 0.187 V, 261 ps).

### 7.7 What the standby changes cost in time

Sense bench at slow (scratch, SAE to MATCH) and the standby deck at fast (MATCH set / clear),
2026-12-25. XMG is the latch supply header and "hold" is the MATCH latch's LMB pull-down; the
rows are the variants tried on the way to the committed amplifier.

| variant | SAE to MATCH, ps | standby, nA |
|---|---|---|
| A7 | 733.0 | 30.4 / 31.5 |
| XMG 2.00; clear from XMG's node; hold two in series; output P 1.50/0.20 | 855.7 | 11.0 / 11.4 |
| the same with the clear on VDD | 775.4 | - |
| hold three in series, clear from XMG's node | 829.9 | 11.0 / 11.4 |
| the same with XMG 3.00 | 796.0 | - |
| hold three in series, clear on VDD, XMG 2.00 | 765.1 | 15.1 / 10.3 |
| the same with XMG 3.00 | 753.4 | 15.9 / 11.1 |
| clear 1.20/0.18 (XMG 2.00) | 799.4 | 12.4 / - |
| hold four in series, XMG 3.00 | 748.3 | 15.9 / 11.1 |
| the same with output P 1.00/0.20 (committed) | 735.7 | 15.8 / 10.7 |
| the same with clear 1.20/0.13 (not kept) | 732.5 | - |

The standby bench starts every MATCH latch clear (LM low), the 10.7 nA case.

### 7.8 Access and energy through signoff

`signoff sim signoff/apacam.toml access --corner slow -j 1`, schematic, 2026-12-25: **access_ns
= 2.986** on commit e63d034 (limit 3.0: met by 14 ps; 2.979 in 6.8), sae_ns 2.338. With the
output PMOS at 1.50/0.20 it read 2.998. The aim of 2.4 ns on the schematic is not met.

`signoff sim signoff/apacam.toml energy --corner tt -j 1`, schematic, commit e63d034,
2026-12-25: **energy_pj = 5.316** (limit 5.0: not met; 5.296 in 6.10), sa_share_pj 1.631,
lines_share_pj 3.685, eq_window_ns 0.560. The amplifiers' share rose by 0.033 pJ, about 2 fJ
each, for XMG.

The sense bench's miss search at tt (scratch) splits the amplifier's 72.5 fJ as follows:

| span | fJ |
|---|---|
| to 0.75 ns before SAE | 0.8 |
| the last 0.75 ns before SAE (the SAEN window) | 11.6 |
| SAE to 0.6 ns after it (decision, clear) | 31.2 |
| then to SE's fall | 1.3 |
| SE's fall to the end of the cycle (reset, D1 and D2 recharged) | 27.6 |

Even with no amplifier energy at all the core would need 0.32 pJ less to meet 5.0 pJ. 17
amplifiers at 60 fJ would save 0.21 pJ, so the lines' share (3.69 pJ) has to fall as well.

### 7.9 Still open after this pass

- Offset: unchanged and far from the row (6.9). The first stage's gain at the release is 1.4
  at tt and slow. The latch decides on its P pair and equaliser (7.3). A tail behind isolated
  gates either kicks the lines or rests on a leakage-set level (7.4). T6, a follower started by
  PRE, reaches a gain of 8-11 with a -2 mV kick. It is too slow at the sense bench's low levels
  and costs 35-45 fJ, and it needs REF and ml_load to follow the bootstrapped inputs. Neither
  its mismatch nor the core was run. The 40-sample row was not run.
- Energy: 72.5 fJ an amplifier at tt (60), 5.316 pJ for the core (5.0).
- Access at slow: 2.986 ns against 3.0 ns; the 2.4 ns aim is not met.
- Met: standby 1.886 uA at fast; SAE to MATCH 736 ps at slow; the sense bench at five
  corners.
- Not run in this pass: the function bench (it ran in the core pass of design notes 20), the offset bench's 40 samples, the
  mismatch bench.

## 8. The replica's detector on the drawn unit

Unlike sections 1 to 7, the figures here are from the extracted word unit (layout-notes 11):
`signoff sim signoff/word_unit.toml word_unit --corner C -j 1`, 2026-12-25, and scratch copies
of those decks with measures added or device widths edited in their extracted netlist.

### 8.1 Why SAE came late

On the drawing of b7777df a one-bit miss had fallen 0.71-0.74 V when SAE rose, where 0.55 V
suffices. At slow MLR stood at about 0.40 V when DET crossed VDD/2, and the NAND and the SAE
driver then took another 0.52 ns. The detector's P (2.00/0.13) conducts only once MLR has
fallen by its threshold, about 0.5 V at -20 C, and then charges DET's 8.6 fF of drawn wire
and the NAND's 2.5 um of gate slowly. No inverter on MLR can trip before that fall; widening
the P only shortens the slow rise after it.

### 8.2 Widths tried

Scratch copies of the extracted unit's deck at slow, on the first cut of the redrawn amplifier
(not committed), the detector's P fingers multiplied in the extracted netlist:

| detector P | SE to SAE (ns) | SAE to MATCH (ns) | access (ns) | MLR at DET's trip (V) | ML at SAE (V) |
|---|---|---|---|---|---|
| 2.00/0.13 | 2.683 | 1.748 | 4.432 | 0.399 | 0.378 |
| 4.00/0.13 | 2.505 | 1.805 | 4.310 | 0.427 | 0.416 |
| 8.00/0.13 | 2.394 | 1.944 | 4.338 | 0.454 | 0.433 |

8.00 gained another 0.11 ns to SAE but lost more in the decision; 4.00 is kept
(spice/replica_full.sp XMD1, drawn in five fingers of 0.80).

The same holds on the committed drawing. A scratch copy of the slow run at 54db719 with DET's
wire capacitors scaled to 0.3 (as if the NAND sat beside the detector) brought SAE 0.17 ns
sooner (2.349 ns, ML 0.438 V at SAE) but SAE to MATCH rose from 1.418 to 1.685 ns, the latch
(REL to MISS) from 0.28 to 0.42 ns and MISSB from 0.28 to 0.41 ns: access 4.034 ns against
3.936 ns. At slow the amplifier decides more slowly as the miss's fall at SAE shrinks below
about 0.66 V; presumably GM then starts higher and D1 runs down closer to D2, as read at fast
in 8.4 (not read from this run's waveforms). An earlier SAE would pay only with more gain in
the first stage. Moving the NAND was therefore not drawn.

### 8.3 On the committed drawing

With 4.00, on the drawing of 54db719, the unit bench gives (extracted):

| corner | SE to SAE (ns) | ML / REF at SAE (V) | ML fallen at SAE (V) | MLR at DET's trip (V) |
|---|---|---|---|---|
| tt | 1.538 | 0.514 / 1.030 | 0.686 | not measured |
| slow | 2.518 | 0.415 / 0.926 | 0.665 | 0.425 |
| fast | 1.023 | 0.674 / 1.181 | 0.646 | 0.767 |

The fall at SAE is above 0.55 V at each corner, 0.05-0.07 V less than before; the aim of a
little over 0.55 V is not reached with an inverter on MLR (8.1).

### 8.4 A failure met: the miss read as a hit at fast

- **Seen.** The 4.00 detector on two intermediate drawings of the amplifier (not committed):
  clear_miss 0 at fast, keep and clear 1 at tt and slow. The second of them (the header at the
  first stage's left end, D1 9.1 fF, D2 7.4 fF) failed at fast with the 2.00 detector as well;
  the first passed at fast with 2.00 (scratch), and the schematic with 4.00 passed at fast
  (SAE to MATCH 0.276 ns).
- **Cause.** Read from the waveforms of a scratch copy: SAE kicked GM up and X1, on 5.3 fF
  against X2's 1.9 fF, took more of D1's charge when the drain switches closed, so D1 fell
  ahead of D2 for the first 0.15 ns although GM was 0.28 V below GR. D2 overtook D1 by only
  0.01-0.04 V when REL rose, and the latch went to HIT.
- **Fix.** The drawing of 10cb886: D1 and D2 within 0.1 fF, GM's coupling to SAE 0.5 fF (2.0
  before), X1/X2 4.4/2.3 fF; with it the 4.00 detector flags the miss at fast (SAE to MATCH
  0.626 ns). The margin behind it was not measured; SAE still couples 1.4 fF to D2 and 0.2 fF
  to D1, which works against a miss.

### 8.5 Standby and energy

The detector's P is off in standby with MLR precharged; twice as wide it leaks twice as much.
`signoff sim signoff/apacam.toml standby --corner fast -j 1` at 54db719 (extracted rows),
2026-12-25: 1.927 uA against 2.0 uA (1.919 uA before this change and the redrawing), so the
margin fell from 81 nA to 73 nA.
