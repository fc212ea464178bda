# apacam design notes

Each design failure met on the way: what was seen, its cause, its fix. Each figure names the run
that made it (bench, corner, netlist kind, date). "Schematic" means the hand-written SPICE with
estimated wire loads; "extracted" means the core with the drawn word unit's capacitance
extraction in place of its three blocks (layout notes).

## 1. Run time of whole-core transients (DR8)

- **Seen.** `signoff sim signoff/apacam.toml access --corner tt` (schematic, 2026-12-24): 6 min
  13 s of wall time for a 6 ns transient of the whole core (~4,000 PSP devices), with the
  configuration's options (gear, reltol 1e-4, Sparse 1.3, time step at most 5 ps). At that rate the
  function pattern (83 cycles, 855 ns) would take hours.
- **Cause.** Read from `rusage` on copies of that deck (2026-12-24, tt): the operating point
  takes most of a short run (dynamic gmin stepping, ~230 s with Sparse 1.3, ~70 s with KLU,
  ~55 s with KLU and `noopiter`); device evaluation (PSP through OSDI) is ~90 % of every solve; a
  time point costs ~0.1 s.
- **Fix.** In the function bench only: `option reltol=1e-3 klu noopiter` and time steps of at
  most 50 ps. The access deck with the same options gave access_ns 1.6486 against 1.6487 (reltol
  1e-4, Sparse), sae_ns 1.017 against 0.993, in 91 s against 373 s. A 100 ps step limit moved
  access_ns to 1.600 (interpolation between coarse points), so 50 ps stays. The pattern is split
  into six parts that run side by side inside the bench's command (scripts/function_run.py): each
  part resets the controller, starts from the array as the pattern left it (.ic written by the
  chip side itself) and keeps every run of 16 back-to-back writes whole.

## 2. d_cosim: the chip side's output vectors

- **Seen.** (a) The function bench's first run at tt (2026-12-24) warned "mismatched
  XSPICE/co-simulator output counts: 22/38" and "inout counts: 16/0". (b) With the chip side's
  outputs joined into one 38-bit vector, every part stalled at its first time step (0.8 ps of
  simulated time after 20 min); a copy of the deck without the core stalled the same way, and a
  38-bit counter stub did not.
- **Cause.** (a) d_cosim reads its port lists as inputs, outputs and inouts: the deck's third list
  (the key) was taken as inouts. (b) Found by cutting the chip side down: the stall comes with an
  output vector wider than 32 bits whose upper word is not zero (the key, 0xA5C3, sits in bits
  22-37); the Icarus bridge then never lets the first step finish.
- **Fix.** Two output vectors of 22 and 16 bits, and one output list in the deck with dout_a's
  nodes, then dout_b's, most significant bit first (order checked with a three-bit stub:
  dout_a[21], dout_a[0] and dout_b[14] reached the nodes named for them). d_cosim's output delay
  is set to 100 ps (`delay=100p`), not left at its default.

## 3. Sense amplifier offset under mismatch

- **Seen.** `signoff sim signoff/apacam.toml offset --corner tt` (schematic, 2026-12-24): 7.1 mV
  nominal; with `--samples 40`, 36 of 40 samples read ML 100 mV above REF as a miss (the bench's
  end-point check), so no sigma could be taken.
- **Cause.** A probe of sample 1 at +100 mV: the input pair (0.60/0.25, sources at VSS, gates on
  ML and REF near 1 V) sits in deep triode under the latch's NMOS, with its drains at 12-14 mV.
  100 mV of input moves those drains by ~2 mV, so the latch devices' own mismatch (~14 mV sigma on
  0.60/0.13) refers to the input as hundreds of mV. The nominal 7.1 mV is the imbalance of the
  detector and its dummy.
- **Attempt 1 (2026-12-24/25): a double-tail amplifier; offset met, energy lost; not merged.**
  First stage: input pair 0.70/0.50 (W*L = 0.35 um^2, sources at VSS, channels formed all
  cycle), 3.0/0.13 switches on SAE from the input drains to D1/D2, which are precharged to VDD
  while SAE is low and integrate down with the inputs in saturation. Second stage: a latch
  (PMOS 1.5/0.3 under a 2.0 um header on while SAE is high, NMOS 0.30/0.13) held at VSS by
  2.0/0.50 devices on D2/D1 until their node falls; a local SAE buffer; the skewed miss detector
  on one output with a dummy on the other; MATCH latch as before, buffered. ml_load followed the
  input (15 x 0.70/0.50). Eleven sizings were tried on a scratch copy; the last ones:
  `signoff sim signoff/apacam.toml offset --corner tt` (40 samples, schematic, 2026-12-25): sigma
  14.74 mV, mean 0.35 mV, no end-point failure (limit 15 mV; stretch 8 mV missed); with a
  smaller second stage 16.2 mV (40 samples) or 20.6 mV (20 samples). The input pair dominates
  (its threshold mismatch alone ~9 mV at 0.35 um^2). But one amplifier took 177 fJ a search
  (tt, 225 mV miss; 152 fJ on a match) against ~40 fJ in the plan, and each input adds 2.5 fF to
  every line (16 inputs a line): `signoff sim signoff/apacam.toml energy --corner tt` with it
  gave **7.12 pJ** against the 5.0 pJ limit (3.67 pJ with the present amplifier). The energy row
  would be lost to win the offset row, so the present amplifier stays and the offset row stays
  open. SAE to MATCH was 569 ps at tt (ss 1.08 V -20 C: 846 ps).
- **Next.** The two rows pull against each other through the input area: sigma falls as
  1/sqrt(W*L) and every line's capacitance rises with 16 x W*L. Levers not yet tried: end the
  lines' evaluation once the sense edge has fired (less ML and REF swing, the plan's 4.3 lever),
  which pays for larger inputs; a second stage and local buffer of a few fJ.

## 4. Function bench: the transient stalled in its first nanosecond with KLU

- **Seen.** `signoff sim signoff/apacam.toml function --corner tt` (schematic, 2026-12-24, with
  `option reltol=1e-3 klu noopiter`): part 0 stopped after 12 min with "Timestep too small;
  time = 0.77 ns ... trouble with node key0"; the other parts had not passed their first
  nanoseconds.
- **Cause.** Found by copies of part 0 cut to 4 ns (tt, 2026-12-24), changing one option at a
  time: with KLU (with or without `noopiter`) the run had not reached 4 ns after several minutes;
  with the Sparse 1.3 solver it reached 4 ns in 34 s (reltol 1e-3) and in 22 s (reltol 1e-3 and
  `noopiter`). KLU with the XSPICE bridges (d_cosim, dac/adc) is what stalls; the access deck,
  without bridges, ran with KLU.
- **Fix.** The function bench uses the Sparse solver: `option reltol=1e-3 noopiter`. Part 0
  (16 writes and the base-key search, 225 ns) then ran in 12 min 54 s on one core.

## 5. Function bench: a discharged match line read as a missing measurement

- **Seen.** The same part 0 (tt, 2026-12-24) printed errors = 0, searches = 1, then stopped with
  "xcore.xrow0.ml not found at sense edge 1".
- **Cause.** The deck's guard took any value below 0 as a failed measure; ML of a miss that has
  fully discharged reads -24 uV. (That every ML was fully discharged at SAE in this search was
  itself a fault of the bench: the key was 0x0000, not the base key; see 7.)
- **Fix.** Each measure starts from -100 and only a value below -10 counts as not found.

## 6. Function bench: a write that failed inside a part was not counted

- **Seen.** Reading the split bench (2026-12-24): each part starts from the array that the
  pattern should have left (.ic from the chip side), and part 0's only search is the base key,
  which every word misses whatever it holds. A write that failed in part 0 would have given
  errors = 0.
- **Cause.** Splitting the pattern cut the chain by which a wrong stored bit shows up in a
  later search.
- **Fix.** The chip side also writes the state each part must leave (+endfile); the part runner
  measures every written cell's Q at the part's end and adds the cells on the wrong side of VDD/2
  to errors (printed as stored_errors too). A short test checks that each part's end state is
  the next part's start state.

## 7. Function bench: the base-key search ran with key 0x0000

- **Seen.** Part 0 at tt (`signoff sim signoff/apacam.toml function --corner tt`, schematic,
  2026-12-24) printed errors = 0, ref_ratio = 0.479 and margin_mv = 641, with every ML at 0 V at
  SAE. The access deck, which holds the same 16 one-bit misses with static key sources, gave ML at
  0.39 V at SAE and REF at 0.65 V (ratio 0.68). A copy of part 0 that wrote its waveforms
  (2026-12-25) showed KEY0..KEY15 at 0 V through the whole part: with key 0x0000 every word misses
  in 6 to 9 bits and its ML falls in 0.2 ns.
- **Cause.** d_cosim passes an output of the Icarus side to its bridge only when it changes. The
  chip side started the key at BASE and the base-key search did not change it, so the core's pins
  stayed at the bridges' starting 0. The chip side's check could not see it: the base-key search
  expects every flag 0, and a wrong key also misses every word. Parts 1 to 5 change the key before
  each search and were not hit (part 3's waveforms show the key at ~BASE).
- **Fix.** The chip side starts every pin at 0, as the bridges do, so the first search's key is an
  event. The deck now measures the 16 key pins at the base-key search's SAE and stops with an
  error unless they read 0xA5C3 (checked on a small deck with one pin wrong: it stops with code 1).
  The ref_ratio and margin_mv of that run are void; the figures in 8 replace them.

## 8. Waveforms of one write and one search at tt; REF fell too far at SAE

Read from a copy of the function bench's part 3 that wrote its waveforms (tt, schematic,
2026-12-25; the deck as of 7's finding, before 7's fix, which part 3 does not need: its key
changes before each search, and its key pins read ~BASE).
- **Write** (word 7, bit 3 from 1 to 0, in a run of writes at 100 MHz): WSTB rises at 215.39 ns
  (the clock's falling edge through the bench's buffer), WL7 reaches 50 % 0.40 ns later, BL3 has
  sat at 0 V since the cycle began (bit lines at the rails, fed from the latched WD). Q falls from
  1.23 V to 0 within 0.2 ns of WL7's rise and QB rises; WL7 falls 0.44 ns after WSTB falls, and
  WA/WD change only after that. The store's level moves 1.23/1.17 V with the array supply's bounce.
- **Search** (key ~BASE, word 7 one bit off, 15 words held): SE 50 % at 225.39 ns; PREB and SL3 at
  50 % 0.30 ns later; PRE presets every MATCH (MATCH7, low from the search before, is back at 1 V
  by 225.8 ns); SAEN rises 0.6 ns before SAE. ML7 falls at ~1.4 V/ns, MLR with it (10 % slower),
  REF at ~0.6 of that rate; a held ML (ML0) stays at 1.213 V, 17 mV under its precharge level.
  SAE reaches 50 % at 226.43 ns (1.04 ns after SE): then ML7 = 0.36 V, REF = 0.635 V, ML0 =
  1.213 V, MLR = 0.47 V. MATCH7 falls to 50 % 0.67 ns after SAE; MATCH0 stays high. ML7 and REF
  fall on to 0 V after SAE (evaluation is not ended; the energy bench counts it). The reverse
  search (key word 7's value: word 7 held, 15 one-bit misses) gave the mirror image.
- **What it showed.** The detector trips when MLR has fallen ~0.45 V, but the SAE tree adds
  ~0.4 ns, so at SAE a one-bit miss has fallen ~0.85 V, not the plan's 0.45 V. There its stack has
  left saturation, while REF, higher, keeps its current: REF's fall over the miss's was 0.68 at SAE
  (margin 275 mV on the miss side, 580 mV on the held side), outside the ref_ratio row's 0.45 to
  0.55. Narrowing the half-width pair to 0.15 um made it worse (0.70: the kit's narrow devices are
  not weaker); a longer pair centres tt but does not track the cell's short devices over corners.
- **Fix.** REF's miss stack is three 0.24/0.13 devices in series (spice/replica_ref.sp). Copies of
  the access deck with the function bench's solver options, schematic, 2026-12-25, REF's fall over
  the 16 one-bit misses' mean fall at SAE, and the worst miss-side margin:

  | REF stack | tt | slow | fast | sf | fs |
  |---|---|---|---|---|---|
  | 2 x 0.20/0.13 (plan) | 0.68, 256 mV | | | | |
  | 2 x 0.20/0.32 | 0.50, 401 mV | 0.57, 356 mV | 0.42, 444 mV | 0.58, 301 mV | 0.51, 395 mV |
  | 3 x 0.20/0.13 | 0.48, 421 mV | 0.45, 461 mV | 0.46, 410 mV | | |
  | 3 x 0.24/0.13 (chosen) | 0.52, 389 mV | 0.49, 429 mV | 0.50, 379 mV | 0.49, 365 mV | 0.52, 381 mV |

  Access in the same runs: 1.64 ns tt, 2.86 ns slow, 1.22 ns fast, 2.02 ns sf, 2.20 ns fs (limit
  3.0 ns).

## 9. CI: bench time-outs under the function bench's load (DR8)

- **Seen.** `.ci/run` on a clean clone of 8ba73d0 (started 01:25, 2026-12-25): signoff started the
  function bench at three corners (18 ngspice processes) beside the access deck at five corners
  and the offset samples, 33 processes on 8 cores. Every access run stopped at signoff's default
  time-out of 15 min, still in its operating point (the same deck takes 6 min 13 s alone). After
  55 min no function part had finished: each had had ~16 min of CPU, and each part's operating
  point alone had taken ~36 min of wall time. At that rate the run would have ended near 03:15
  with every whole-core deck timed out, so it was stopped at 02:22.
- **Cause.** The plan's CI estimate (4.5: 30 min on 8 cores) took the function parts' time alone
  (~3.4 s of CPU per simulated ns). Run side by side, 30 parts of the function bench at five
  corners are ~320 min of CPU, and the 15-min default time-out of the other benches is shorter
  than their wait behind them.
- **Fix (this landing).** Time-outs of 60 min for the whole-core decks and 30 min for an offset
  sample (signoff/apacam.toml). The CI wall time of the run after the fix is in the review table
  (DR8).
- **Still open.** CI takes far longer than the plan's 30 min. Levers not yet tried: no 50 ps
  step cap in the function bench (most of each 10 ns cycle is quiet), a cheaper operating point
  for each part (it starts from a known state), fewer parts at the corners other than tt.

## 10. At the slow corner the sense amplifier reads every match as a miss

- **Seen.** CI's run on a clean clone of 07d3ae1 (2026-12-25, schematic): part 5 of the function
  bench at slow (ss, 1.08 V, -20 C) gave errors = 35: in all six pair searches no word matched,
  although the matching rows' ML sat at 1.076 V and REF at 0.666 V at SAE (margin_mv 407). Part 0
  at slow, whose search expects every word to miss, gave errors = 0 and ref_ratio 0.491. A scratch
  copy of the offset deck with the slow header and ML held 200 mV above REF (2026-12-25): PRE
  presets MATCH, SAE releases the latch, and OP (the ML side) rises to VDD in ~1.2 ns and the
  detector clears MATCH: a clear match read as a miss.
- **Cause.** The one found in 3: the input pair works in deep triode under the latch, so ML - REF
  hardly moves the latch; at ss, 1.08 V and -20 C the latch's own imbalance (detector against its
  dummy) wins over 200 mV of input. The tt figures hid it: the offset row is run at tt only.
- **Fix.** Not made in this landing (found at its end). The amplifier has to be replaced by one
  whose inputs integrate in saturation, e.g. the double-tail of 3, attempt 1, which read a 225 mV
  match and miss right at ss, 1.08 V, -20 C, made cheaper so that the energy row holds. The
  function row is on signoff/pending with this figure until then. The same run at sf (also 1.08
  V, -20 C) gave errors 28 and 35 in parts 1 and 5 before this landed.

## 11. The access deck's operating point at slow

- **Seen.** CI's run on 07d3ae1 (2026-12-25): the access deck at slow (configuration options:
  gear, reltol 1e-4, Sparse) printed "Dynamic gmin stepping failed" 59 min after it started,
  beside ~30 other ngspice processes, and was stopped by its 60-min time-out in true gmin
  stepping. The same deck with `option reltol=1e-3 noopiter` (a copy, design notes 8) reached its
  transient at slow and gave access_ns 2.86.
- **Cause.** Not found yet: whether the tighter reltol alone stops dynamic gmin stepping at ss,
  1.08 V, -20 C, or only the load on the machine made it slow, was not separated.
- **Fix.** Not made in that landing. Later: `option noopiter klu reltol=1e-3` in the deck
  converges at every corner and agrees with the configuration's options within 0.02 ps at tt
  (14.4).

## 12. The write bench at slow

- **Seen.** CI's run on 07d3ae1 (2026-12-25, schematic): write_errors = 240 at slow (ss, 1.08 V,
  -20 C); 0 at tt, fast, sf and fs. Found when that run was stopped at the end of the landing;
  its waveforms were not read.
- **Cause.** Not found yet. The cell's pull-up ratio was sized for sf (the plan's hardest write),
  which passes; slow also slows the word-line decoder and the write latches, so the word line may
  be too short or the latched data too late within WSTB's half cycle.
- **Fix.** Found later (14.2): a failed operating point had dropped every .ic, so every cell
  started at Q = 1. The write path needed no change; the deck now checks its start.

## 13. Function bench: where its CPU time went, and the levers taken

- **Seen.** CI's run on 07d3ae1 (2026-12-25) spent ~80 CPU-minutes a corner on the function
  bench at tt (six parts of 697-915 s). Part 0 alone (16 writes and the base-key search, 225 ns)
  ran 725 s of analysis here with the deck as it was (`option reltol=1e-3 noopiter`, `tran 10p
  tstop 0 50p`, operating point from .ic; tt, schematic, 2026-12-25).
- **Cause.** Read from copies of part 0 that changed one thing at a time: the operating point
  was not the cost (a copy started by uic from a solved rest state took 724 s, the same). Two
  things were: ngspice cuts trtol from 7 to 1 for the whole circuit when XSPICE 'A' devices are
  present ("Reducing trtol to 1 for xspice 'A' devices"), so the d_cosim bridges made every
  analog step seven times stricter; and the 50 ps step cap. Without any cap the run was slower,
  because `tran 10p` then caps steps at its own 10 ps.
- **Levers**, part 0 at tt, schematic, 2026-12-25, all against a reference copy at reltol 1e-4
  (the configuration's), trtol 1 and a 50 ps cap: margin_mv and ref_ratio of the deck of that
  date (|ML - REF| at SAE), and analysis seconds.

  | copy | margin_mv | ref_ratio | analysis s |
  |---|---|---|---|
  | reference: reltol 1e-4, trtol 1, cap 50 ps, uic | 414.07 | 0.5155 | 1123 |
  | deck as it was: reltol 1e-3, trtol 1, cap 50 ps, operating point | 407.10 | 0.5190 | 726 |
  | reltol 1e-3, trtol 1, cap 50 ps, uic from rest | 415.01 | 0.5152 | 724 |
  | reltol 1e-3, trtol 1, cap 500 ps, uic | 414.75 | 0.5158 | 579 |
  | reltol 1e-3, trtol 1, cap 2 ns, uic | 414.74 | 0.5158 | 586 |
  | reltol 1e-3, trtol 7, cap 500 ps, uic | 423.41 | 0.5084 | 354 |
  | reltol 1e-3, trtol 7, cap 200 ps, uic | 423.82 | 0.5086 | 348 |
  | reltol 1e-3, trtol 3, cap 500 ps, uic | 417.73 | 0.5135 | 389 |
  | **reltol 5e-4, trtol 7, cap 500 ps, uic (options taken)** | 413.22 | 0.5143 | 383 |

  These copies started by uic; the deck as taken starts each part from an operating point
  (see Fix below), whose part 0 was not rerun with this amplifier. The deck as it was sat 7 mV
  from the reference itself; trtol 7 at reltol 1e-3 moved margin by
  9 mV and the ratio by 0.007, outside the 5 mV and 0.005 that a lever may move them; at reltol
  5e-4 it is within 0.9 mV and 0.0012, at a third of the reference's time.
- **Fix.** benches/function.sp: `set xtrtol=7` (the control variable that overrides the cut),
  `option reltol=5e-4`, `tran 100p tstop 0 500p`. scripts/function_run.py solves the state at
  rest once a corner (benches/function_rest.sp: the fixture with every chip-side pin at 0, KLU,
  no bridges; 20 s at tt) and gives it to every part as a .nodeset, with the part's stored words
  as a .ic: the part's operating point then converges by Newton in a few steps (part 1 at tt:
  27 s for the deck, its operating point and 2 ns, against ~230 s of gmin stepping without the
  guess). Each part begins with one reset cycle instead of two resets and an idle cycle (88
  cycles for the parts in all, from 98).
- **Tried and dropped: uic.** Started by uic from the rest state, every part ran, but the first
  time point is not the .ic: the kit's PSP devices have internal nodes (#gp, #si, #noi) that uic
  starts at 0, and a lone cell loaded Q = 1.2 V read 1.70 V at t = 0, QB 0.33 V (scratch deck,
  tt, 2026-12-25); in the whole core half the cells read 0.56 V at t = 0 and recovered only
  because the latch regenerated. A start that the check at the first time point cannot confirm
  is not taken.

### 13.1 A second look: the run is bound by device evaluation

Copies of part 5 (105 ns, the pair searches; the deck of commit 0a350d2 at tt with the cells of
that landing's CI run, schematic, 2026-12-25), run alone with `rusage`:

- A 30 ns copy: analysis 67.4 s, of which matrix load (the devices' evaluation) 58.5 s, factor
  5.6 s, solve 1.2 s. A 1 ns copy: 32.8 s of CPU, the fixed cost of a part (reading the deck and
  the kit's models for ~4,000 PSP devices, and the operating point: 31 Newton iterations).
- The whole part: 1,343 accepted and 392 rejected time points, 6,710 Newton iterations, 271 s of
  CPU: ~40 ms an iteration, ~85 % of it in the devices.

| copy of part 5 | max change of gm - gr at a release | CPU s |
|---|---|---|
| the deck (reltol 5e-4, xtrtol 7, gear, sparse) | reference | 271 |
| + vntol 1e-5, abstol 1e-10 | 0.63 mV | 259 |
| + vntol 1e-4, abstol 1e-9 | 4.42 mV | 281 (another run's load) |
| + vntol 1e-5, abstol 1e-10, method trap | 78.8 mV | 210 |
| + KLU | (stopped after 8.5 CPU-min, before the first sense edge) | > 510 |

None is taken: trap rings at the sense edges (79 mV on the margin), KLU cannot help a run whose
factor and solve are 10 % of its time and again did not get through the start with the bridges,
and the tolerances give 4 %. The function bench costs what ~4,000 PSP devices cost over ~13
accepted points a ns; its 25 CPU-minute budget would need about half of them gone, and every
device in it is one that the specification asks to be simulated (the whole array, the drivers,
the 17 amplifiers, the two replica lines). It stays over budget (signoff/pending ci_time).

## 14. Loaded decks that cannot pass on a wrong start; the write bench at slow

Figures below come from `signoff sim signoff/apacam.toml BENCH --corner C -j 1` on the schematic
netlists (hand-written SPICE, estimated wire loads; nothing is drawn), run on 2026-12-25 in the
`wr` worktree, unless a line says otherwise. CPU seconds are `/usr/bin/time` user time of the
whole `signoff sim` call, one ngspice process, on a machine shared with other work. Access and
standby use the present sense amplifier (spice/sense_amp.sp as of b6cd0c1), which another
worker is changing: its access figures are that amplifier's.

### 14.1 Starting from the loaded state

Every deck that loads cell state by `.ic` (write, access, standby) now:

- sets `option noopiter` in its control section, so the operating point goes straight to
  dynamic gmin stepping. That converged at all five corners in every deck (the logs show
  "Dynamic gmin stepping completed" and no transient operating point).
- pauses after its first time step (`stop when time > 1p`), includes a generated check file,
  and resumes only if the check passes. The check compares every loaded Q and QB at the first
  time point with the pattern (within 10 % of its rail) and stops with `error: start state: ...`
  and `quit 1` on any mismatch. A node that is not saved, or a missing v(vdd), keeps a preset
  value that fails. A wrong start therefore costs only the operating point.

The check files are typed out by the generator of the start state:

| start state | check file | generator | used by |
|---|---|---|---|
| benches/ic_onebit_a5c3.inc | benches/check_onebit_a5c3.inc | scripts/gen_ic.py A5C3 one-bit | access (energy next) |
| benches/ic_allequal_a5c3.inc | benches/check_allequal_a5c3.inc | scripts/gen_ic.py A5C3 all-equal | standby |
| benches/write_stim.inc | benches/write_check.inc | scripts/gen_write.py benches | write |

The core's start state also presets the 17 MATCH latches (16 rows and the replica), and the
check covers them: 546 nodes. The access deck's latches start high (LM high, LMB low, as PRE
leaves them before a search); the standby deck's start low, every flag a miss, the state that
leaks most (section 5). Left to the operating point, an exactly balanced latch can come out at
either rail or at its metastable point.

Each ic file also holds the `.save` lines of the loaded nodes and v(vdd), which the check needs,
and the base key's bits as parameters base0..base15; the access and standby decks take their key
pins (and standby its write-data pins, the complement) from those parameters, so 0xA5C3 is
written once, on the generator's command line. ngspice 45 accepts `.include` inside `.control`,
and signoff reads such an include in as it reads the others.

A deck that loads ic_onebit_a5c3.inc takes the check in its control section so:

    option noopiter
    stop when time > 1p
    tran ...
    .include $ROOT/benches/check_onebit_a5c3.inc
    delete all
    resume

### 14.2 Write bench

The 32 writes, their pins, the start state (every cell Q = 0) and the sequence vectors come from
scripts/gen_write.py. Every address pin and both data pins change; every word is written twice,
the second time with the complement, so each of the 32 cells flips (32 rises, 16 falls). Each
flip is timed inside its own cycle: WSTB's rise after the cycle's start, then the cell's Q
crossing 50 % in the expected direction, both before the cycle's end; a flip that does not end
inside its cycle counts as a write error. Contents are checked after each write, 4.5 ns into
the next cycle, for all 32 cells.

Results at the five corners:

| corner | write_errors | flips | t_write_ns | CPU s |
|---|---|---|---|---|
| tt (1.2 V, 27 C) | 0 | 48 | 0.4126 | 83 |
| slow (ss, 1.08 V, -20 C) | 0 | 48 | 0.6586 | 86 |
| fast (ff, 1.32 V, 85 C) | 0 | 48 | 0.2908 | 80 |
| sf (1.08 V, -20 C) | 0 | 48 | 0.5202 | 82 |
| fs (1.08 V, 85 C) | 0 | 48 | 0.5295 | 74 |

**The slow failure.** The deck as committed in b6cd0c1, rerun at slow (ss, 1.08 V, -20 C),
gave write_errors 240 and t_write 210.6 ns again. Its operating point failed ("Dynamic gmin
stepping failed", "True gmin stepping failed", "source stepping failed") and ngspice fell back to
a transient operating point, which dropped every .ic: the initial solution in its log has all 32
cells at Q = 1.08 V, against an .ic of 0.
After write n of pass 1, the 15 - n words not yet written held 1 where 0 was expected, two cells
each: 2 x (15 + 14 + ... + 0) = 240. The old t_write took the first crossing after WSTB at any
later time; 210 ns fits word 0, bit 0, which was to rise at write 0 but was already high, and
first crossed when write 21 cleared it. With noopiter the operating point converges, the start check
passes and slow reads 0 errors, t_write 0.659 ns. The write path itself needed no change.

### 14.3 Fault test

`make test-faults` runs tests/faults/run_write_start.sh: it copies the project, applies
tests/faults/write_start_inverted.patch (word 5, bit 1 loaded with Q high) to the copy, runs the
write bench there at tt and passes only if the log has the start check's error and neither
write_errors nor t_write_ns. It printed:

    PASS: the start check stopped the write bench:
    error: start state: xc5_1.q is 1.2 V, not low
    error: start state: xc5_1.qb is 0 V, not high
    error: start state: 2 stored nodes differ from the pattern

in 6.6 s of CPU (the operating point and one step).

### 14.4 Access and standby

The access deck runs with `option noopiter klu reltol=1e-3` and 10 ps steps; the standby deck
with `option noopiter klu`, the configuration's reltol (1e-4) and steps up to 1 ns. At tt the
access deck gave, with the configuration's options alone (gear, reltol 1e-4, Sparse) and with
the deck's (the first two lines are copies of the deck with SE at 2 ns, 5 ps steps and the start
state of cells only; the last two have the 17 MATCH latches preset too):

| options | access_ns | sae_ns | CPU s |
|---|---|---|---|
| configuration's (gear, reltol 1e-4, Sparse), SE at 2 ns, 5 ps | 1.639022 | 0.993628 | 311 |
| deck's (+ noopiter, KLU, reltol 1e-3), SE at 2 ns, 5 ps | 1.639004 | 0.993626 | 142 |
| deck's, SE at 1 ns, 5 ps | 1.639004 | 0.993626 | 119 |
| deck's, SE at 1 ns, 10 ps (committed) | 1.63959 | 0.99570 | 106 |

The two option sets agree within 0.02 ps; in the first run too the plain Newton start failed
and gmin stepping found the operating point. The 10 ps steps move access_ns by +0.57 ps at tt
and sae_ns by +2.1 ps against the configuration's options; at the other corners access_ns moved
by +0.27 (slow), +1.40 (fast), +0.33 (sf) and +0.39 ps (fs) from the 5 ps runs.

Access and standby at the five corners, as committed, with the present sense amplifier
(access_ns is the latest of the 16 MATCH falls after SE; idd_ua the mean current of VDD, VDDA
and VDDS over 40-50 ns, every word holding 0xA5C3, the bit lines opposing it, every MATCH flag
low):

| corner | access_ns | sae_ns | access CPU s | idd_ua | standby CPU s |
|---|---|---|---|---|---|
| tt | 1.6396 | 0.9957 | 106 | 0.0422 | 79 |
| slow | 2.8618 | 1.6996 | 127 | 0.0027 | 72 |
| fast | 1.2240 | 0.6800 | 70 | 1.9776 | 37 |
| sf | 2.0189 | 1.3196 | 145 | 0.0084 | 95 |
| fs | 2.2029 | 1.3001 | 149 | 0.4145 | 122 |

Every run converged its operating point by dynamic gmin stepping (no transient operating point
in any log) and passed the start check (546 stored nodes). The whole-core decks stay under 3
CPU-minutes a corner, access at fs with the least room (149 s), of which the operating point
takes about 105 s. Standby at fast is 1.978 uA against 2.0, 1 % of margin, as before.
access_ns at slow, 2.86 ns, is the present amplifier's: it meets the 3.0 ns row on the
schematic with 0.14 ns to spare, before any wiring from a drawn row.

### 14.5 Failures on the way

- **A missing node passed the start check.** Seen: the unit test with an unsaved node reached
  the end of its deck. Cause: ngspice's `let x = v(node)[0]` on a missing vector leaves x as it
  was. Fix: each node's value is preset to one that fails (-1 V where high is expected, 99 V
  where low is), and so are the thresholds taken from v(vdd).
- **`stop when time > 0` warned** "would set breakpoint in the past, ignored!" and yet paused
  the run. Fix: `time > 1p`, which neither warns nor moves a figure (write at tt: 0.41256 ns
  both ways).
- **The write bench took 124 CPU s at tt** with a 50 ps step cap (9059 points for 325 ns).
  Fix: no cap and KLU, 83 s, t_write 0.41256 against 0.4129 ns (reltol 1e-3 as well would
  give 72 s but moved t_write by 9 ps, so reltol stays 1e-4). The contents checks moved from
  4.8 ns to 4.5 ns into the next cycle, on the 0.5 ns grid that linearize now uses.
- **The access deck at sf took 179 CPU s**, at the 3-minute budget, with SE at 2 ns and a 6 ns
  run (1221 points at 5 ps). Fix: SE at 1 ns and a 5 ns run.
- **Source stepping left the MATCH latches metastable.** Seen: to shorten the operating point
  (107 of the 171 CPU s of the access deck at fs), `option gminsteps=0` sent it straight to
  source stepping: 39 s at fs, access_ns the same, but standby at fs read 83.98 uA against
  0.414 uA. Cause: the 17 MATCH latches (LM, LMB of each sense amplifier and the replica's) came
  out at their metastable point, 0.38 V on both sides, and each fed the output inverter ~5 uA
  from VDDS; the latch has no reset in standby, and no noise tips it in a simulation. Fix: the
  start state presets the MATCH latches and the start check covers them. Source stepping was
  then still left out: with the latches preset it failed at slow (standby: "Transient op
  failed, timestep too small", a failed run) and read 0.4165 uA at fs against 0.4137 uA from
  gmin stepping, a difference not explained yet. Both decks stay on gmin stepping.
- **Standby depended on the flags the operating point chose.** Seen: with the MATCH latches
  preset high, standby at fast read 1.9104 uA, against 1.9776 uA before the preset. Cause: gmin
  stepping had left the latches low at fast; with every flag low the output inverter's PMOS
  (1.0/0.13) is off and leaks more than its NMOS. A copy with the latches preset low read
  1.97764 uA. Fix: the standby deck starts every flag low, its worst state, on purpose.
- **The access deck at fs took 176 CPU s** after the latch preset, against 180. Fix: steps of
  10 ps instead of 5 ps: 149 s in a copy at fs, access_ns 2.20286 against 2.20247 ns.
- **A scratch run ended early.** The copy with the configuration's options stopped after its
  operating point without a time line or exit status, cause not found; it was rerun alone and
  ended (the figures above).

## 15. Function bench: the bounce on the sense edge, the margin at the release

- **Seen.** The bounce of the first cut was a PULSE placed 0.5 ns after SE, 0.9 ns before SAE at
  tt and further from it at slow; the margin was |ML - REF| at SAE, unsigned, so a held line
  drooped below REF counted as margin; the base key was typed in the deck a second time.
- **Cause.** A fixed-time source cannot follow each corner's SE-to-SAE time, and the deck did
  not know which words should match.
- **Fix.** The array supply is VDD + 30 mV - 60 mV x (a tanh step of SAE itself), so its step
  lands on every sense edge at every corner; the deck prints each step's time beside SAE's and
  the runner prints the worst offset (own row bounce_offset, at most 100 ps; 10.8 ps at tt with
  the two-stage amplifier, schematic, 2026-12-25). The chip side prints, for each search of a
  part, its key and the flags it must give; the deck prints each amplifier's isolated inputs
  (gm, gr) at its own release and the key pins at SAE; scripts/function_run.py signs each
  word's gm - gr by the expected flag and takes the worst (tests/scripts/test_function_run.py:
  a held line drooped to 0.30 V against REF at 0.635 V gives -335 mV), and stops the part with
  an error on a key pin that is not the chip side's key. The ratio is REF's fall from SE to the
  release over the mean fall of the 16 lines in the base-key search.
- **Found with it.** With the two-stage amplifier of commit f8d2ee2 the function bench at tt gave
  errors 36: the base-key search read all 16 one-bit misses as matches (cycle 19 of part 0) and
  so did the searches after the all-equal rewrite, though each amplifier held gm 0.65 V against
  gr 0.93 V at its release. The clear stack's gate loaded one latch node more than the other
  (16.6.5); after that fix (commit 3bc7054) the same bench gave errors 0 at tt, margin
  274 mV, ratio 0.511 (`signoff sim signoff/apacam.toml function --corner tt`, schematic,
  2026-12-25).

## 16. The two-stage sense amplifier (replaced)

From the second cut to the landing of 3a31d4c the amplifier had two stages: complementary
isolation pairs from ML and REF onto its input gates (open at SAE), an input pair 0.70/0.36
integrating on precharged nodes D1 and D2 through drain switches, and a latch equalised at its
metastable point from SAEN until the first stage's common-mode fall released it. Every ML and
MLR carried `ml_load`, fifteen amplifiers' inputs as a dummy load, so that it equalled REF with
its sixteen live inputs. It was replaced by the one-stage amplifier of section 24. Its failures,
each with the run that showed it (2026-12-25 unless named):

| failure | seen | cause | fix |
|---|---|---|---|
| the latch decided on its own mismatch | offset, tt, 40 samples (schematic): 36, then 24, 25 and 5 of 40 samples past the bench's +-100 mV end points in four passes; the last 35 that decided read sigma 43.6 mV; a 4-sample whole-core mismatch run flipped 11-14 of 32 decisions with 225-255 mV at the inputs | at the core's common level the input pair had ~0.5 V of overdrive and ran D1, D2 down in ~80 ps, so the first stage reached the latch with a gain of 1.4-1.5 at its release; the latch's P pair and equaliser moved the offset six and three times over (device-by-device gate shifts) | none kept in this amplifier: a double-tail (14.7 mV, 7.12 pJ), a D-gated equaliser, a split latch supply, tail-limited first stages T1-T5 and a follower bias T6 were tried; a tail behind isolated gates either kicks the lines or rests on a leakage-set level |
| the drawn first stage ran in triode | unit bench at fast, extracted: D1 and D2 fell within ~100 mV of each other with gr 170 mV above gm, the latch resolving on the drawing's asymmetries (SAE coupled 1.71 fF to D2, 0.45 fF to D1) | with REF re-centred the pair sat far above threshold with X at 0.1-0.3 V, each side discharging as fast as its drain switch let it | mirrored halves kept keep/clear right at tt, slow, fast; the cause is removed only by a pair in saturation on a shared tail |
| lines heavier than their budget | access at slow: 3.257 ns schematic, 4.186 ns extracted; SE to SAE 2.52 ns, MLR's fall to the detector's trip 1.68 ns of it; energy 5.52 pJ schematic, 8.27 pJ extracted (lines 5.07) | every line carried sixteen isolation pairs and fifteen dummy inputs; drawn, ML had 35.1 fF of wire, 18.2 fF of it to the load's inner node | removed: each ML carries its own amplifier only, REF is sixteen MLs' capacitance (section 24) |
| SAE to MATCH too slow | sense bench, slow: 1.12, 0.89, 0.74 ns schematic over three passes; 1.95 ns extracted | a release and a latch behind the first stage, inner nodes of 13-17 fF once drawn | one regenerative stage on the lines |
| a bistable equalised latch | equaliser sweep at slow: 120 mV between up and down sweeps | at 1.08 V the equaliser had little overdrive at mid-rail while the loop's gain grew with its headers | a weak header for the window and the strong headers from the first stage's fall: single-valued at five corners; the sweep went with the powered latch |
| REF fell a quarter as far as a miss on the drawn rows | function, extracted: ref_ratio 0.27-0.28, margin 65-102 mV | REF's drawn wire past all sixteen amplifiers (~82 fF) against one row's on an ML | reference stack 0.27 -> 0.60 um: 0.49-0.51 at SAE; at the release 0.4499 at sf (first stage pulling both isolated gates) |
| standby over its row | standby at fast, schematic: 2.257 uA | the latch's supply and the two-stage path's periphery PMOS off at L = 0.13 um | a header on the latch supply off in standby, the MATCH hold as a short stack: 1.886 uA schematic, 1.927 extracted |
| REF not restored between searches | section 23 | the replica search line on for the whole search, one precharge device on REF | section 23 |

Figures of the last landing with this amplifier (CI of 9e02857, extracted rows): access tt
2.437, slow 4.186, fast 1.625, sf 3.175, fs 3.170 ns; function errors 0 at tt, fast, sf, fs,
parts stopping at slow; margin 237-296 mV at those four; energy 8.268 pJ; standby 1.927 uA.

## 17. Standby with the two-stage amplifier

Its failure and fix are a row of section 16's table.

## 18. CPU time of each bench

CPU seconds of one run at each corner, schematic, 2026-12-25, on 8 cores shared with other runs
(user time; runs side by side take longer than alone). Function: the runner's own sum over its
rest state and six parts in `signoff run` on commit f586e5a. Access, standby and write:
`/usr/bin/time` of `signoff sim` with the first cut's amplifier (note 14.4). Energy: `signoff
sim` on commit 17e9d32. Offset: one sample at tt, ~80 s, from the amplifier's own runs (16.4).

| bench | tt | slow | fast | sf | fs | runs in CI |
|---|---|---|---|---|---|---|
| function (rest state and 6 parts) | 2798 | 2863 | 2485 | 2827 | 2549 | 5 |
| function, in .ci/run on d10e76e | 3296 | 3360 | 2900 | 3212 | 3056 | |
| access | 106 | 127 | 70 | 145 | 149 | 5 |
| standby | | | 37 | | | 1 |
| write | 83 | 86 | 80 | 82 | 74 | 5 |
| energy | 197 | | | | | 1 |
| offset (one sample) | ~80 | | | | | 40 |

The function bench is over its budget of 25 CPU-minutes a corner (41-56 minutes here, under a
load of ~30 processes on 8 cores; part 0 alone ran 383 s in the lever table of note 13 with
the first cut's amplifier on a quieter machine). `.ci/run` on a clean clone of d10e76e with an
empty HOME (started 10:15, 2026-12-25, nothing else running on the 8 cores): `make check` took
2841 s (47.4 min) and ended SIGNOFF OPEN. That is under the landing's 120 minutes and over the
45-minute mark; the function bench's five corners, ~260 CPU-minutes of the run, are the lever
left (the replicas' held cells as their compare devices alone, fewer device-internal nodes).

`.ci/run` on a clean clone of f9780aa with an empty HOME (started 15:47, 2026-12-25, the
extracted rows in every core bench, the drawn unit's configuration after it): exit 0, both
configurations SIGNOFF OPEN, `make check` 3394 s (56.6 min): under 120, over the 45-minute mark.
The function bench's parts at the five corners ran from ~15:52 to ~16:39 side by side with the
offset bench's 40 samples.

### 18.1 CPU time with the one-stage sense path

CPU seconds of one run, extracted rows, 2026-12-26. Function: the runner's own sum in `signoff
run` of 0af71bc (its five corners side by side with every other bench on 8 cores). Access and
energy: `/usr/bin/time` of `signoff sim` on scratch copies of the same blocks (design notes
24.1), several side by side. Write, standby and sense: `/usr/bin/time` of `signoff sim` on 0af71bc
(write and standby extracted, sense schematic). Offset: 4 samples in 107 s (schematic amplifier).

| bench | tt | slow | fast | sf | fs | runs in CI |
|---|---|---|---|---|---|---|
| function (rest state and 6 parts) | 3,372 | 3,449 | 4,849 | 3,231 | 3,140 | 5 |
| access | 171-182 | 168-209 | 134-137 | 190 | 167 | 5 |
| energy | 153-169 | | | | | 1 |
| standby | | | 51 | | | 1 (and the fault's rerun) |
| write | 86 | | | | | 5 |
| sense | ~50 | | | | | 5 |
| offset (one sample) | ~27 | | | | | 40 |

The function bench is still over its budget of 25 CPU-minutes a corner (52-81 minutes here); it
is ~85 % of the sign-off's 21,180 CPU s. The one-stage amplifier cut the five corners from 20,419
to 18,041 CPU s (12 %). Two levers were tried on it:

| lever | run | result |
|---|---|---|
| xtrtol 7 in place of 3 | function at sf, extracted, scratch copy of 0af71bc, 2026-12-26 | refused: part 4 stopped at 36.2 ns, timestep too small (a write, as in 22.2) |
| largest step 2 ns in place of 0.5 ns | function at tt, sf and fast, extracted, scratch copies of 0af71bc, 2026-12-26 | taken: tt 3,101 CPU s (3,372), sf 2,981 (3,231), fast 3,943 (4,849); margin 408.00, 287.38 and 477.30 mV (407.99, 287.49, 477.28), ratio 0.4309, 0.3660 and 0.4838 (0.4308, 0.3660, 0.4838), errors 0 |

`.ci/run` on a clean clone of cd51560 with an empty HOME (started 04:19, 2026-12-26, nothing
else running on the 8 cores): exit 0, apacam SIGNOFF OPEN (energy and ref_ratio open, the model,
logic and flow rows not built), word_unit SIGNOFF PASS; `make check` 3,087 s (51.5 min), under
the landing's 120 minutes and over the 45-minute mark. The apacam spec checks took 2,830 s, the
function bench's five corners 2,209-2,827 s each side by side, 18,621 CPU s together (tt 3,441,
slow 3,510, fast 5,072, sf 3,313, fs 3,285: more than the same decks alone, 18.1, since thirty
processes share eight cores). Its figures equal the sign-off run's of 0af71bc (24.2) within 0.11 mV of margin and 0.0001 of ratio,
the change of the 2 ns largest step.

## 19. Crossings and a first mismatch run

`make crossings` (`signoff run signoff/crossings/apacam_crossings.toml`, commit e1655b4 with the
work tree of this landing, schematic, 2026-12-25) ran each block's shortest bench once at ss with
res and cap at their fast ends (1.08 V, -20 C), ff at 1.08 V and 85 C, and ff with res and cap at
their slow ends (1.32 V, 85 C):

| bench | ss, passives fast | ff, 1.08 V, 85 C | ff, passives slow |
|---|---|---|---|
| sense: keep_match / clear_miss | 1 / 1 | 1 / 1 | 1 / 1 |
| sense: SAE to MATCH, ps | 886 | 512 | 381 |
| write: write_errors / t_write_ns | 0 / 0.659 | 0 / 0.414 | 0 / 0.291 |
| access_ns | **3.257** | 1.979 | 1.355 |
| standby idd_ua | 0.005 | 1.732 | **2.257** |

Every block works at the three crossings. The two misses are the slow and fast corners' own
(access and standby, on signoff/pending): the figures equal those corners' to the last digit,
because the schematic has no kit resistor or capacitor for the passive corners to move (the
wire loads are plain capacitors until the row is drawn). The crossing of passives against
transistors is therefore not tested yet. The run also showed that signoff reads a figure named
_mv below 1 as a unit slip: the sense bench's hysteresis (0.03 mV of solver residue) is now
declared as printed.

`signoff sim signoff/apacam.toml mismatch --corner tt --samples 4` (same tree, schematic,
2026-12-25; words 0-14 the base key and word 15 one bit off, searched with the base key and
with word 15's value): errors 11 to 14 of the 32 decisions in every sample, while the worst
signed margin at the release stayed 225 to 255 mV; the same deck without mismatch gave errors 0
and 271 mV. The amplifier's mismatch flips decisions
with 225 mV at its inputs: the offset row's failure seen on the whole core. The 20 seeds at tt
and at slow of `make mismatch` were not run.

## 20. Bench notes of the third sense pass

### 20.2 The state at rest failed to solve at slow

- **Seen.** `function --corner slow` on 58e5b15: the rest deck's operating point failed gmin
  stepping and source stepping and ran a transient operating point for 16 CPU-minutes before it
  was stopped.
- **Cause.** With the latch supply's header off while SAEN is low, nodes of every amplifier hang
  between off devices; at ss, 1.08 V, -20 C their leakage leaves Newton no slope to follow.
- **Fix.** The rest deck adds 1 TOhm from every node to ground (`rshunt`); solved in 21 CPU s at
  slow (scratch copy of the run's deck). The state at rest is only the parts' .nodeset; each part
  solves its own operating point without the shunts and checks every cell at its first time
  point, as before.

### 20.3 The offset bench's steps

One sample (seed 14, tt, the present amplifier, scratch copy of the signoff run's deck): with
steps capped at 5 ps, offset_mv 48.05 in 88 CPU s; capped at 10 ps, 48.83 mV in 56 s (one
bisection step apart, 0.78 mV); capped at 25 ps, 51.17 mV in 46 s. The bench now caps at 10 ps.

## 21. The drawn rows in the core

The word row and the two replica lines are drawn (layout/word_row.py; doc/layout-notes.md records
the drawing, its sizes, its sign-off and every failure met on the way). signoff/apacam.toml lists
word_row, replica_full and replica_ref as drawn cells with capacitance extraction, so every core
bench (access, function, energy, standby, mismatch) now runs all 16 rows and both replica lines
as extracted; the write bench's slice and the amplifier's own benches (sense, offset) stay on the
schematic blocks. The estimated wire capacitors left the three drawn blocks and the core's column
wires; the periphery's estimates (SE, SLEN, PREB, WSTB) stay, since the periphery is not drawn.
signoff/word_unit.toml (kind analog) holds the unit alone: DRC, LVS and its bench.

### 21.1 What changed in the benches

- **Names.** The extraction is flat: an inner node x1/n of a drawn block is x1_n. The probes
  (the amplifiers' gm, gr, rel), the loaded nodes and their start checks (the cells' Q and QB,
  the MATCH latches' LM and LMB) and the chip side's start files use these names; the
  generators write them.
- **Includes.** The decks no longer include word_row.sp and the replica files: the configuration
  gives each bench the drawn blocks' extraction (with `--schematic`, their schematics).
- **The state at rest by sparse.** On the extracted rows KLU met a singular matrix in the rest
  deck at tt (xcore.sl0, the latch supply's node); sparse with the 1 TOhm shunts solved it
  (scratch copy, tt, 2026-12-25).
- **The rule measure.** layout/rules.py runs in `make check` (target `rules`) on the unit:
  0 LU.b and 0 wide-metal spacing violations. signoff takes only simulations as benches (a
  command bench must read $SIGNOFF_NETLIST), so the measure is not a signoff row; the planted
  substrate-tie fault is a [[fault]] of signoff/word_unit.toml whose command is `make rules`.

### 21.2 Figures on the extracted rows

`signoff run signoff/apacam.toml` on the tree of this section before the rest deck's 27 C
(2026-12-25; its function runs at slow and sf stopped in the state at rest, 20.2 and 21.3), and
`signoff sim signoff/apacam.toml function --corner slow` and `--corner sf` after it. Extracted
means the three drawn blocks' capacitance extraction in every row, the periphery schematic.

| figure | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| function errors / searches | 0 / 28 | **93 wrong flags** / 28 | 0 / 28 | **no figure** (21.4) | 0 / 28 |
| margin_mv | 94.29 | 98.02 | 64.79 | no figure | 101.87 |
| ref_ratio | 0.2779 | 0.2654 | 0.2701 | no figure | 0.2834 |
| bounce_offset_ps | 18.4 | 38.7 | 14.0 | no figure | 38.6 |
| access_ns | 2.777 | no MATCH fell in the window | 1.843 | 3.596 | 3.613 |

Energy at tt 9.044 pJ (schematic 5.316); standby at fast 1.919 uA (schematic 1.886); write_errors
0 at five corners and the amplifier's own rows met (both on schematic blocks); offset: 25 of 40
samples past the end points. signoff/word_unit.toml: DRC 0, LVS matched and extraction on the
five cells, unit_keep_match and unit_clear_miss 1 at tt, slow and fast, unit_access 2.748 /
4.616 / 1.837 ns (layout notes), the substrate-tie fault caught.

Read from these and from the layout notes' extraction: REF now carries its wire past all 16
amplifiers (~5.1 fF a row, ~82 fF) against ML's one row, so it falls a quarter as far as a
one-bit miss instead of half, and the held lines' margin drops to 65-102 mV; SE to SAE grows by
0.34 ns at tt (the replica line 38.5 fF, SAE ~10.5 fF a row); the amplifier's inner nodes carry
13-17 fF of channel wiring, so SAE to MATCH grows from 0.40 to 1.10 ns at tt and 0.66 to 1.89 ns
at slow (unit bench). The lines' energy follows their capacitance. What they ask for: REF's
stack and load re-centred on the drawn lines, SAE and the replica's timing for the heavier
lines, and an amplifier drawn with its inner nodes local (shared diffusion, Metal1).

### 21.3 The state at rest at -20 C

- **Seen.** On the extracted rows the rest deck's operating point ran dynamic gmin stepping for
  over 30 CPU-minutes at slow and at sf without an end (stopped); at tt it took 209 s under load.
  A copy with a .nodeset of every cell and MATCH latch, one with an .ic and a 2 ps transient, one
  without noopiter, and a 30 ns settling transient from uic did no better in 2-9 CPU-minutes each.
- **Cause.** Not found. The schematic rows solved at slow in 21 s with the same shunts.
- **Fix.** The rest deck solves at 27 C on the typical devices at the corner's supply (the
  runner writes the corner's header with its MOS sections at mos_tt): at slow the corner's own
  devices at 27 C solved in 31 CPU s, at sf they did not (still in gmin stepping after 4.5
  CPU-minutes, KLU, Newton first and a 1 GOhm shunt no better), the typical devices at sf's
  1.08 V in 47 s. The state at rest is only the parts' .nodeset: each part solves its own
  operating point on the corner's devices and temperature and checks every cell at its first
  time point (at slow every part passed its operating point without stepping).

### 21.4 The function bench at slow and sf on the extracted rows

- **Slow.** `signoff sim signoff/apacam.toml function --corner slow` (extracted rows, the rest
  deck at 27 C on the corner's devices, 2026-12-25): every part passed its start check and ran;
  93 flags wrong over the 28 searches, stored_errors 0. The amplifiers decide after the
  controller has registered the flags: the access bench finds no MATCH fall within its window at
  slow, and the unit's bench reads 4.616 ns against the 3.0 ns that the controller's timing
  allows.
- **Sf.** The same at sf with the rest on the typical devices: parts 0, 1, 2 and 5 ran; the
  transients of parts 3 and 4 stopped with "timestep too small" (at 26.2 ns and 136.2 ns), so the
  deck found their sense edges missing and the runner stopped with an error: no figure at sf.
  Not yet looked into beyond the logs.

## 22. The function bench at sf, CPU levers, the state at rest

### 22.2 Function at sf: timestep too small in a write

- **Seen.** Parts 3 and 4 at sf on the extracted rows stopped with "timestep too small"
  (21.4). A copy of part 3 that saved every node stopped at 26.2049 ns in a write of row 0:
  the written cells' Q fell from 0.96 to 0.22 V in one accepted step of 116 ps, and the next
  step's Newton iterations never converged (no trouble node recorded). With a 1 TOhm shunt on
  every node part 4 stopped at 76.2 ns instead of 136.2 ns; itl4 = 100 and gmin = 1e-10 stopped
  at the same time as before.
- **Cause.** The local truncation error allowed a step across a flipping cell: the deck sets
  xtrtol 7, which the bridges would otherwise cut to 1.
- **Fix.** xtrtol 3 (reltol 3e-4 or 1e-4 also ran past 26.2 ns). Parts 3 and 4 at sf then ran
  to their end (copies of the CI run's decks, 2026-12-25). Cost: 29 % more iterations on a
  30 ns slice at tt (1,236 against 958); reltol 3e-4 cost 20 %.

### 22.3 CPU levers tried on the function bench

A 30 ns slice of part 5 at tt (extracted rows, CI's deck of f9780aa, alone on the machine,
`option acct`, 2026-12-25): 19,311 equations, 220 accepted and 45 rejected time points, 958
iterations (4.4 a point), transient 44.1 s of which device load 30.3 s and factoring 10.4 s;
parsing and subcircuit expansion 15 s and the operating point ~14 s a part. Each lever against
that slice, and on the whole part 0 where it looked worth it:

| lever | iterations | transient (s) | part 0 against the present run |
|---|---|---|---|
| present (reltol 5e-4, gear, xtrtol 7) | 958 | 44.1 | 543 s |
| abstol 1e-10, vntol 1e-5 | 937 | 44.9 | not run |
| 1 TOhm shunt on every node | 959 | 39.7 | not run |
| reltol 1e-3 | 766 | 40.1 | 469 s; sampled gates up to 18.6 mV off: refused (5 mV) |
| method trap | 752 | 38.7 | not run |
| trap and reltol 1e-3 | 620 | 29.3 | 370 s; sampled gates at -0.13 V instead of +0.21 V (trap ringing): refused |
| xtrtol 3 (the fix of 22.2) | 1,236 | 54.5 | not run |

None is taken but xtrtol 3, which the sf runs need. Eight copies of the slice side by side
took 1.3 times the CPU of one alone. The CI run of f9780aa spent 19,623 CPU s on the function
bench over five corners (3,371-4,295 a corner), ~80 % of the spec checks' CPU, against the
25 CPU-minute budget a corner (13.1): out of reach on these devices without fewer of them.

The offset bench now stops a sample at a failed end point: such a sample runs 2 transients in
place of 10 (`signoff sim signoff/apacam.toml offset --corner tt --samples 2`, schematic,
2026-12-25; both samples failed their upper end point there).

### 22.4 The state at rest after the reference stack grew

- **Seen.** With the reference stack at 0.60 the rest deck at sf (typical devices, 1.08 V,
  27 C) ran gmin stepping for 17 CPU-minutes without an end (`signoff sim ... function
  --corner sf`, stopped); before the change it had solved in 102 s in CI.
- **Cause.** The rest deck started from nothing (noopiter, straight into gmin stepping) on a
  circuit of 272 bistables (256 cells and 16 MATCH latches), whose stepping path any change can
  lengthen.
- **Fix.** The runner writes a .nodeset of every cell at 0 (guess.inc: nothing has written
  them yet at rest) and the deck lets Newton start from it (no noopiter). The same deck then
  solved sf in 87 s (scratch copy), and in the runner 92 s at sf (2026-12-25).

### 22.5 The state at rest as a settling transient

- **Seen.** After the amplifier's drawing changed, the rest's operating point was still in gmin
  stepping after 6 CPU-minutes at tt with the cells' .nodeset (22.4), while without it tt
  solved in 36-87 s; at 1.08 V both starts were still stepping after 4 minutes (copies of the
  rest deck, extracted rows of the merged drawing, 2026-12-25). Without noopiter and from
  nothing, tt was still stepping after 2.5 minutes.
- **Cause.** The same as 22.4: a DC solve of 272 bistables with the amplifiers' latch supply
  off and high-impedance inner nodes, whose stepping path each change moves.
- **Fix.** No operating point: the rest deck settles for 3 ns from every node at 0 and every
  cell at 0 (uic, a .ic that the runner writes), and the runner takes the raw file's last
  point. It ran in 52-65 s at 1.08, 1.2 and 1.32 V (10 ps steps) and in 31 s at 1.08 V as
  committed (0.5 ns output). At 3 ns the slowest nodes (the isolated gates gr, REF's line)
  still moved ~60 mV in the last 0.5 ns: the state is only the parts' .nodeset, and each part
  solves its own operating point and checks every cell at its first time point.

### 22.7 Figures of the landing's CI run

`.ci/run` on a clean clone of 9e02857 with an empty HOME (started 21:08, 2026-12-25; extracted
rows with the mirrored amplifier and REF re-centred). The function bench:

| figure | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| errors / searches | 0 / 28 | **parts 1, 2, 4 stop** (no figure) | 0 / 28 | 0 / 28 | 0 / 28 |
| margin_mv | 296.22 | no figure | 292.73 | 252.61 | 237.21 |
| ref_ratio | 0.4698 | no figure | 0.5101 | **0.4499** | 0.4796 |
| bounce_offset_ps | 8.7 | no figure | 6.0 | 9.0 | 11.0 |
| access_ns (access bench) | 2.437 | **4.186** | 1.625 | **3.175** | **3.170** |
| function CPU s (runner) | 4,270 | 4,138 | 4,063 | 4,059 | 3,889 |

At slow parts 1, 2 and 4 stopped with word 0's amplifier not released within the deck's
window at a sense edge (the parts had counted 117, 143 and 97 wrong flags by then; parts 0 and
3 ended with 0 and part 5 with 15): the amplifiers decide after the controller's flags are
taken (access 4.186 ns). Energy at tt 8.268 pJ (lines 5.073, amplifiers 3.195), standby at fast
1.927 uA (met), write_errors 0 and the amplifier's own rows met at five corners (schematic
blocks), offset: 5 of 40 samples past the end points, the 35 others -78.5 to +96.5 mV. The standby
fault was caught. With REF re-centred the held lines' margin is met at the four corners that
give a figure, and the ratio at three of them (sf 0.4499 misses 0.45 by 0.0001).

The landing's `.ci/run` (22.7): `make check` 3297 s (55.0 min), exit 0, both configurations
SIGNOFF OPEN; the function bench's five corners took 2,617-2,923 s each side by side and
20,419 CPU s together (3,889-4,270 a corner), the offset bench's 40 samples ran beside them.
A first run of 62f2473 was stopped at 50 minutes, when its function bench at slow had shown
two rows leaving the pending list too early (function_searches and bounce_offset, put back).

## 23. REF not restored between searches (a search after a search)

The access bench ran one search from a precharged start, so it could not see the state that a
search leaves for the next one. It now runs two searches back to back (SE at 100 MHz, each held
5 ns) and judges the second, printing the first beside it. Run on the design of 3a31d4c before the
sense path changed (`signoff sim signoff/apacam.toml access --corner slow`, extracted rows,
2026-12-26, 211 CPU s):

| search | misses flagged | latest MATCH fall (ns) | SE to SAE (ns) | REF at SE (V) | word 0's ML at SE (V) |
|---|---|---|---|---|---|
| first (from a precharged start) | 16 of 16 | 4.186 | 2.703 | 1.080 | 1.080 |
| second | 0 of 16 | none | 2.520 | 0.864 | 1.047 |

In the second search every one-bit miss read as a match. The replica search line stayed on for
the whole search, so REF's stack pulled against its precharge for 5 ns, and REF's only precharge
was one ML's device: in the 5 ns precharge half REF came back to 0.864 V of 1.08 V, 216 mV short,
which left the amplifiers no miss to see. The fix is in the circuit: the search lines (the
replica's too) end once SAE has risen, REF's stacks are cut off at the sense edge, and REF has a
precharge device in each of the sixteen rows' shares, so it recharges like sixteen MLs (section
24).

## 24. The one-stage sense path in the core

The amplifier, the reference and the sense edge are described in the sense notes. This section
keeps what the core showed on the way, on the drawn rows.

### 24.1 Passes on the extracted rows

Each pass ran copies of the access bench that also saved the sense nodes (`signoff sim
signoff/apacam.toml access --corner C`, extracted rows, 2026-12-26, second search). F is how far
word 0's one-bit miss has fallen at SAE's 50 % crossing; REF is read at the same instant, after
the SAE edge has lifted it.

| pass | corner | SE to SL (ns) | SE to SAE (ns) | access (ns) | F (V) | REF at SAE (V) | PRE high (ns after SE) |
|---|---|---|---|---|---|---|---|
| 1: detector N 0.40, PRE from three slow inverters | slow | 0.402 | 1.193 | 2.336 | 0.69 | 0.817 | 0.69 to 1.85 |
| 1 | tt | 0.253 | 0.792 | 1.498 | 0.82 | 0.813 | 0.45 to 1.24 |
| 1 | fast | 0.178 | 0.580 | 1.152 | 0.87 | 0.854 | |
| 2: PRE = SE and SAEB, detector N 0.30 | slow | 0.402 | 1.138 | 1.870 | 0.64 | 0.864 | 0.49 to 1.45 |
| 2 | tt | 0.253 | 0.759 | 1.240 | 0.77 | 0.864 | |
| 2 | fast | 0.178 | 0.552 | 0.907 | 0.81 | 0.915 | |
| 2 | sf | 0.303 | 0.886 | 1.479 | 0.59 | 0.887 | |
| 2 | fs | 0.333 | 1.005 | 1.628 | 0.75 | 0.734 | |
| 3: output inverters P 0.80/0.13, clear 1.00, PRE's driver stronger | slow | 0.402 | 1.139 | 1.751 | 0.64 | 0.863 | |
| 3 | tt | 0.253 | 0.759 | 1.150 | 0.77 | 0.864 | 0.33 to 0.91 |

Failures met, with their causes and fixes:

- **MATCH held up past the decision (pass 1).** PRE came from SE and three slow inverters
  (0.15/0.30). On the drawn wire the pulse grew from 0.25 ns (schematic) to 0.8 ns at tt and
  1.2 ns at slow, and its driver reached only 0.85 V at slow; PRE overlapped SAE, so the preset
  held every MATCH up until PRE ended and access at tt was 1.498 ns with the amplifiers decided
  at 1.02 ns. PRE is now SE and SAEB: it rises with SE and ends as the sense tree's first stage
  falls, so it ends with SAE at every corner whatever the wire.
- **The miss output rose slowly (pass 2).** At slow OB crossed half the supply 0.31 ns after SAE,
  but the miss inverter (P 0.60/0.20) took another 0.2-0.3 ns to turn the clear on, and PRE's
  slow fall kept the preset on meanwhile: SAE to MATCH 0.73 ns. With the output inverters at
  0.80/0.13, the clear at 1.00 and PRE's NAND and driver stronger it is 0.61 ns (pass 3).
- **F spreads over the corners.** The detector and its two stages are slower against the lines
  at slow and sf than at fast: F is 0.59-0.64 V at sf and slow and 0.77-0.81 V at tt and fast
  with one sizing. The plan's window of 0.6-0.7 V at every corner is not met; what it protects,
  REF at or above 0.75 V at slow and the margin after the kick, is judged by the rows (24.2).
- **The SAE edge lifts REF and every ML.** As SAE rises the amplifiers' reset PMOS turn off and
  their drains rise past VDD; through the input pair's gate-drain capacitance REF and each ML
  rise 40-90 mV (REF 0.770 to 0.863 V at slow, pass 3) before the tail's pull takes them down
  again. ML and REF's shares couple alike to SAE in the drawing (3.6 and 3.7 fF a row), so the
  lift moves both alike per volt.

### 24.2 Figures of the sign-off run, and the reference's ratio

`signoff run signoff/apacam.toml` on 0af71bc (extracted rows, 2026-12-26, 2,813 s on 8 cores
shared with a niced mismatch run, 21,180 CPU s), the second search for access:

| figure | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| access_ns | 1.150 | 1.751 | 0.831 | 1.365 | 1.518 |
| function errors / searches | 0 / 28 | 0 / 28 | 0 / 28 | 0 / 28 | 0 / 28 |
| margin_mv | 407.99 | 303.25 | 477.28 | 287.49 | 400.57 |
| ref_ratio (row 0.45-0.55) | **0.4308** | **0.3543** | 0.4838 | **0.3660** | 0.4550 |
| bounce_offset_ps | 7.0 | 9.0 | 4.0 | 8.0 | 8.6 |
| function CPU s (runner) | 3,372 | 3,449 | 4,849 | 3,231 | 3,140 |

Energy at tt 6.116 pJ (amplifiers 2.232, lines 3.883), standby at fast 1.753 uA, write_errors 0
and the amplifier's own rows met at five corners. The offset bench stopped at sample 37 of 40,
whose bisection reached dv = -1.6 mV and left the stage undecided 1.5 ns after SAE: at its balance
point. The bench now takes such a run as the offset (an undecided end point is still an error);
rerun, `signoff sim signoff/apacam.toml offset --corner tt --samples 40` (schematic amplifier,
inputs at 0.864 V, 2026-12-26) gives sigma 9.31 mV, under the 15 mV row and over the 8 mV stretch.

The ratio misses at tt, slow and sf. Word 0's ratio at its decision, read on copies of the access
bench, follows the row's figure within 0.02 and shows where it comes from:

| corner | F at SAE (V) | ratio at SAE | decision after SAE (ps) | ratio at the decision |
|---|---|---|---|---|
| slow | 0.64 | 0.334 | 337 | 0.341 |
| sf | 0.59 | 0.320 | 274 | 0.349 |
| tt | 0.77 | 0.451 | 223 | 0.416 |
| fs | 0.75 | 0.470 | 283 | 0.438 |
| fast | 0.81 | 0.500 | 163 | 0.468 |

A one-bit miss falls fast until its stack leaves saturation and slowly after, while REF falls at
a steady rate until SAEB stops it; the ratio at SAE therefore grows with F. F is smallest where
the NMOS are slow against the PMOS (sf, slow) because the detector's rise and SAE's rise are PMOS
edges while the lines fall through NMOS stacks. Between SAE and the decision a miss falls on and
REF stands (both are lifted ~0.09 V by SAE's edge first), which lowers the ratio again. A uniform
change of REF's load or stacks moves every corner by the same factor, and the corners span 1.37
times against the window's 1.22. Attempts are listed in signoff/pending; the next step is a
detector and tree whose delay tracks the NMOS stacks (an NMOS-ratioed trip with an NMOS edge to
SAE), so that F is the same at every corner.

Restore between searches (pass 3 copies of 24.1, from SE's fall to within 10 mV of VDD): REF
from 0.745 V in 1.76 ns at slow, 1.09 ns at tt, 0.76 ns at fast; word 0's ML from ground in
2.51, 1.76 and 1.31 ns; MLR in 2.76, 1.94 and 1.44 ns, all within the 5 ns precharge half. The
access bench's second search starts with REF at 1.080 V at slow (VDD within 1 mV at five
corners).

### 24.3 Energy

The drawn rows take 6.116 pJ at tt against 3.467 pJ on the schematic. The amplifiers' share
(2.232 pJ from their own supply, 17 amplifiers) is ~131 fJ a search each: OA or OB and X2 fall
fully on 12-15 fF each with their devices, the tail recharges ~20 fF by ~0.7 V, and MATCH with
its 10 fF load is preset and cleared in every missing search. The lines' share is 3.883 pJ:
sixteen search lines toggle, and every missing ML falls to ground before the search lines end.
Ending the search lines a stage sooner (DONE from SAEB instead of SAE through two inverters;
`signoff sim signoff/apacam.toml energy --corner tt`, extracted, scratch copy, 2026-12-26) gave
6.135 pJ (lines 3.825, amplifiers 2.310): the lines still reach ground in the stage's time.

### 24.4 Crossings and mismatch (outside CI)

`make crossings` (`signoff run signoff/crossings/apacam_crossings.toml`, 0af71bc, extracted rows
where the bench takes the core, 2026-12-26, 343 s of spec checks): SIGNOFF PASS, each block's
shortest bench met at the three crossings.

| bench | ss, 1.08 V, -20 C, res and cap fast | ff, 1.08 V, 85 C | ff, 1.32 V, 85 C, res and cap slow |
|---|---|---|---|
| access_ns (second search) | 1.751 | 1.168 | 0.831 |
| sense: keep / clear, SAE to MATCH (ns) | 1 / 1, 0.471 | 1 / 1, 0.279 | 1 / 1, 0.182 |
| write_errors | 0 | 0 | 0 |
| standby idd_ua | 0.0007 | 1.493 | 1.753 |

The capacitance extraction has no corner of its own and the core holds no kit resistor or
capacitor, so the two crossings that differ from slow and fast only in res and cap read as slow
and fast.

`make mismatch` (`signoff sim signoff/apacam.toml mismatch --corner tt --samples 20`, then slow;
0af71bc's circuits with the 2 ns step, extracted rows, 2026-12-26): the base-key search with word
15 one bit off, and its reverse, with mismatch on every device. Signoff counted all 20 tt runs as
failed: for each word the losing output never falls, so its crossing measure failed, and a failed
measure voids a run. The deck now measures a crossing only for an output whose minimum falls
through half the supply. The runs' own printed figures at tt:

| seeds | result |
|---|---|
| 18 of 20 (1-5, 7-14, 16-20) | errors 0 of 32 decisions each; worst signed margin 399.3-428.5 mV |
| 6 and 15 | no figure: the operating point failed (transient op, timestep too small) |

The fixed deck, two seeds at tt (`signoff sim signoff/apacam.toml mismatch --corner tt --samples
2`, 2026-12-26): accepted by signoff, errors 0.

At slow the old deck ran in a second copy (`... mismatch --corner slow --samples 20 -j 5`); the
seeds that had ended when this was written, with their printed figures:

| seeds | result |
|---|---|
| 12 of 20 (1-12) | errors 0 of 32 decisions each; worst signed margin 293.2-329.8 mV |
| 13-20 | not ended when this was recorded |

