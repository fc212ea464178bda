# apacam sense path: notes on the two-stage amplifier

Figures for the design notes. Each names its run: bench, corner, netlist kind, commit and
date. Every figure is from the schematic (hand-written SPICE with estimated wire loads); nothing
here is drawn or extracted. "Scratch" means the bench's own deck run by plain ngspice on the kit's
corner models without mismatch (same header as signoff's, options `method=gear reltol=1e-4`);
"access copy" means benches/access.sp with three lines added that save and measure ML0, REF,
MLR and row 0's gate nodes, run at the corner's models with `method=gear reltol=1e-3 klu
noopiter` as the copies of design notes 8 were.

## 1. The amplifier as built

One block, spice/sense_amp.sp (port list unchanged), with its second stage as an inner
subcircuit `sense_latch` so that the equaliser can be swept alone.

- Input isolation: complementary pairs 0.60/0.13 from ML to `gm` and REF to `gr`, on while SAE
  is low.
- First stage: input pair 0.70/0.36 (0.25 um^2), sources at VSS; drain switches on a local
  SAE delayed by two inverters; D1, D2 precharged to VDD while that delayed SAE is low.
- Release: `rel` = NAND(D1, D2) with strong P and weak series N; `relb` its inverse.
- Second stage: cross-coupled pair (P 0.80/0.15, N 0.40/0.30); a weak header 0.15/0.50 on SAEN
  and two strong headers 0.60/0.13 gated by D1 and D2; NMOS 0.40/0.13 from each latch node to
  VSS gated by D1 and D2 (the side whose D falls first lets go first); equaliser N 1.50/0.13 on
  `relb` and P 1.00/0.13 on `rel`; reset to VSS while SAEN is low.
- Decision: identical skewed inverters on both latch nodes; MISSB clears the MATCH latch by a
  PMOS on LMB; HITB drives an equal dummy gate. MATCH = not LMB.
- ml_load (every ML and MLR): what a line sees of 15 amplifiers before SAE: their isolation gates
  (on) and behind them input devices in inversion, one device a kind at 15 times the width.

## 2. Sense bench at five corners

`signoff sim signoff/apacam.toml sense --corner C`, schematic, commit 3bc7054, 2026-12-25:

| corner | keep_match | clear_miss | eq_hysteresis_mv | ref_step_mv | sae_to_match_ps | sa_energy_fj |
|---|---|---|---|---|---|---|
| tt | 1 | 1 | 0.015 | -32.0 | 545 | 88.1 |
| slow | 1 | 1 | 0.030 | -17.2 | 886 | 64.0 |
| fast | 1 | 1 | 0.008 | -54.2 | 381 | 114.8 |
| sf | 1 | 1 | 0.019 | -16.0 | 664 | 67.3 |
| fs | 1 | 1 | 0.012 | -25.1 | 680 | 70.8 |

The hysteresis figures are the residue of the DC solutions (tens of uV): each curve is single
valued. SAE to the latch's release in the same runs: 235, 383, 165, 294, 279 ps. Not met here:
SAE to MATCH <= 850 ps at slow (886), and <= 60 fJ an amplifier at tt (88) and fast (115).

The equaliser sweep drives the second stage alone from D1 and D2 (the only path by which ML - REF
reaches the latch), with the equaliser on and the weak header powered, at eleven common levels
of D1 and D2 from 0.25 VDD to VDD, up and down over +-300 mV; in the core the release comes at
D1, D2 = 0.15-0.42 V (0.13-0.35 VDD) for a balanced input (scratch, tt and sf).
ref_step_mv is REF's move from 0.1 ns before SAE, when the bench leaves REF floating with its 16
inputs, to 1 ns after SAE: it includes the isolation gates' own injection, after which REF no
longer reaches any amplifier.

## 3. Core figures

Access copy, schematic, commit 3bc7054, 2026-12-25 (the tt figures of commit f8d2ee2, before the
clear of 4.5, in brackets where they differ):

| figure | tt | slow |
|---|---|---|
| access_ns (SE at the pin to the last MATCH) | 1.966 (2.228) | 3.254 (3.380) |
| SE to SAE, ns | 1.389 | 2.440 |
| SAE to MATCH0, ns | 0.576 (0.821) | 0.815 (0.940) |
| SAEN to SAE, ns | 0.645 | 1.404 |
| SAE to release (row 0), ns | 0.191 | 0.317 |
| F, a one-bit miss's fall at SAE, V | 0.631 | 0.650 |
| REF's fall over F at SAE | 0.40 | 0.40 |
| the same from row 0's gates gr, gm at SAE | 0.44 | 0.47 |
| REF's fall over F at the release | 0.75 | 0.71 |
| REF at SAE (gr), V | 0.947 (0.945) | 0.821 (0.822) |

Every one-bit miss was flagged at both corners. Not met: access <= 3.0 ns at slow (3.254), SE
to SAE <= 1.4 ns at slow (2.44), REF's ratio 0.45-0.55 at SAE (0.40; 0.44-0.47 on the gates).
`signoff sim signoff/apacam.toml access --corner tt` on commit d34cc6e (ml_load without the
isolation gates, 2026-12-25): access_ns 1.905, sae_ns 1.209.

## 4a. Offset

benches/offset.sp holds both inputs at 0.945 V (row 0's gr at SAE in the access copy at tt
above) with the core's window (SAEN 0.645 ns before SAE), REF floating from 0.1 ns before SAE
with 16 live amplifiers on it, and bisects ML - REF by `alter` of one source in one run.
Scratch, tt, no mismatch, commit 3bc7054, 2026-12-25: **offset_mv = +62.9** (ML must sit 63 mV
above REF to read as a match); both +-100 mV end points read right. The cause is 4.6: the latch
is released after the first stage has run down and decides largely on its own imbalance. The
40-sample row was not run (each sample takes ~80 s of CPU: ~30 min on two processes).
`signoff sim signoff/apacam.toml offset --corner tt --samples 4` (commit 3bc7054, 2026-12-25):
all 4 samples fail the bench's end points (three read ML 100 mV above REF as a miss, one read
ML 100 mV below REF as a match), so no sigma can be taken: the offset row is far from met.

A scratch trial, not committed (tt and slow, 2026-12-25): the equaliser's NMOS replaced by two
1.50/0.13 in series gated by D1 and D2, so that it lets go as the first stage falls with no
gate delay: nominal offset_mv +25.4 (against +62.9); the sense bench at slow still keeps the
match and clears the miss, SAE to MATCH 883 ps, 61 fJ. Its equaliser sweep must then stop at
the level where D1, D2 open the equaliser (below it the sweep reads 668 mV, the latch being
released there by design); that and the five corners were not done.

## 5. Energy

A copy of benches/energy.sp run with `method=gear reltol=1e-3 klu noopiter` (tt, schematic,
commit 3bc7054, 2026-12-25; the bench's start check and all 32 flag checks passed):
**energy_pj = 5.537** (limit 5.0: not met), sa_share_pj 1.797 (17 amplifiers, ~106 fJ each with
their MATCH output), lines_share_pj 3.740, eq_window_ns 0.625. The run of the same bench through
`signoff sim` (configuration options) had not ended after 35 min and was stopped to free its
process. With the first cut: 3.68 pJ (0.15 um^2 inputs); the lines' share rose with the 0.25 um^2
inputs and their isolation gates (4.7), the amplifiers' with their reset and decision (4.4).

## 4. Failures on the way (seen, cause, fix)

### 4.1 The inputs' lag behind the lines at slow
- **Seen.** Sense bench, scratch, slow, first version (isolation pairs 0.30/0.13): with the lines
  still falling into SAE, gm sat 140 mV above ML at SAE; with the lines held flat for 0.4 ns
  before SAE, gr sat 19 mV above REF.
- **Cause.** At 1.08 V and -20 C the isolation NMOS is off at REF's level and the 0.30 um PMOS
  has ~0.2 V of overdrive: ~50 kOhm on ~5 fF of input gate.
- **Fix.** 0.60/0.13 pairs: gr within 2 mV of REF (scratch, slow). The sense bench holds its
  lines flat from 0.4 ns before SAE, so it judges the decision at the stated levels; the lag in
  the core is judged by the access copy (row 0's gr equals REF within 2 mV at SAE, tt and slow).

### 4.2 A bistable equalised latch
- **Seen.** Equaliser sweep, scratch, slow: 120 mV between the up and down sweeps at a D level
  of 0.4 V (latch 0.60/0.20, equaliser 0.80/0.13, one header 0.40/0.13 on SAEN); at sf 105 mV at
  0.5 VDD with the D-gated headers and a 0.60 um equaliser; 68 mV at 0.4 VDD with 1.0 um.
- **Cause.** At 1.08 V the equaliser's devices have little overdrive at mid-rail, while the
  loop's gain grows as the headers turn on.
- **Fix.** Weak header on SAEN, the strong headers only as D1, D2 fall, equaliser N 1.50 / P
  1.00: single-valued from 0.25 VDD to VDD at every corner (table in 2).

### 4.3 Slow decision at slow
- **Seen.** Sense bench, scratch, slow: SAE to MATCH 1.12 ns (first version); 1.39 ns when the
  clear first became a two-PMOS stack against a 0.15/0.40 latch.
- **Cause.** The long-L latch PMOS with a header 0.40/0.13 in series, and a MATCH latch whose
  weak devices fought the clear.
- **Fix.** Latch PMOS 0.80/0.15, strong headers gated by D1 and D2 (no gate delay after the first
  stage), clear by one PMOS 0.60/0.13 on LMB, MATCH latch N 0.15/0.60: 0.89 ns (scratch, slow;
  the row's limit is 0.85 ns: not met).

### 4.4 The window's crowbar
- **Seen.** Sense bench, scratch, tt: 106 fJ for one amplifier and one search, ~60 uA through
  the equalised latch from SAEN.
- **Cause.** The latch's header sized for its decision also fed it through the whole window.
- **Fix.** A weak header 0.15/0.50 for the window (4 fJ of it now), the strong headers from the
  first stage's fall: 88 fJ at tt, 64 fJ at slow, 115 fJ at fast (limit 60 fJ: not met). What
  is left: the reset at SE's fall (~33 fJ: the strong headers stay on until D1, D2 are
  precharged, against the reset devices) and the decision (~45 fJ).

### 4.5 The clear's gate biased the latch toward a match
- **Seen.** Scratch, tt, the offset deck's circuit at REF = 0.945 V: ML 30 mV below REF read as a
  match.
- **Cause.** The clear stack's PMOS had its gate on HIT, with a dummy PMOS on MISS whose channel
  was formed; the stack's channel was not (its source floated low), so HIT carried ~1.7 fF less
  and rose first when both latch nodes left VSS together.
- **Fix.** The clear from MISSB alone; the dummy on HITB. Then both +-30 mV read as a miss: see
  4.6.

### 4.6 The release comes after the first stage has run down (open)
- **Seen.** Scratch, tt, offset deck at REF = 0.945 V: D1, D2 fall from 0.8 V to 0.05 V in
  80 ps; `rel` crosses VDD/2 when both are at 0.05-0.3 V; both latch nodes then rise together and
  the latch decides on its own imbalance. ML 100 mV below REF was read as a match (the offset
  bench's end point) with the clear of 4.5 unfixed, +-30 mV both as a miss after it.
- **Cause.** At the core's common level (REF ~0.95 V at tt, 0.82 V at slow: REF falls 0.40 as
  far as a one-bit miss) the input pair has ~0.5 V of overdrive and empties D1, D2 faster than
  the NAND and its inverter can follow; its gain is spent before the release.
- **Fix.** Not made. Levers: the equaliser's NMOS gated by D1 and D2 in series (no gate delay),
  a lower common level (REF re-centred to fall half as far as a miss), or a slower first stage
  (more capacitance on D1, D2, which costs energy).

### 4.7 Lines heavier than the budget
- **Seen.** Access copy, tt, ml_load of 15 input devices only: REF had fallen 0.24 as far as a
  one-bit miss at SAE (0.54 at the release); REF then fell fast once the amplifiers isolated
  their inputs.
- **Cause.** REF carries 16 isolation pairs (~1.2 um of diffusion each) and their gates; an ML
  carried one and 15 bare gates.
- **Fix.** ml_load includes the isolation gates: ratio 0.40 at SAE at tt and slow. The cost:
  every line ~20 fF over the ~90 fF budget: SE to SAE 1.21 -> 1.39 ns (tt), 2.08 -> 2.44 ns
  (slow), access 3.38 ns at slow against the 3.0 ns limit. An isolation pair of N 0.15 / P 0.50
  left gr 60 mV above REF at SAE at slow (16 PMOS-only kicks on REF) and was not kept.

### 4.8 Energy bench: the start check's names
- **Seen.** `signoff sim ... energy --corner tt` stopped with "&w.xc: no such variable".
- **Cause.** `$&w.xc...` reads the dot as part of the variable's name.
- **Fix.** The row and cell indices go through `set` and `{$name}`.
