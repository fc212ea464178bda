# apacam design notes

Each design failure met on the way: what was seen, its cause, its fix. Each figure names the run
that made it (bench, corner, netlist kind, date). "Schematic" means the hand-written SPICE with
estimated wire loads; nothing is drawn yet.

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
- **Fix.** Not made in this landing; the access row is on signoff/pending for slow. The next
  step is the deck alone at slow with the configuration's options, then with the function
  bench's, comparing access_ns at tt as in note 1.

## 12. The write bench at slow

- **Seen.** CI's run on 07d3ae1 (2026-12-25, schematic): write_errors = 240 at slow (ss, 1.08 V,
  -20 C); 0 at tt, fast, sf and fs. Found when that run was stopped at the end of the landing;
  its waveforms were not read.
- **Cause.** Not found yet. The cell's pull-up ratio was sized for sf (the plan's hardest write),
  which passes; slow also slows the word-line decoder and the write latches, so the word line may
  be too short or the latched data too late within WSTB's half cycle.
- **Fix.** Not made; write_errors is on signoff/pending for slow. Next: the write bench alone at
  slow with WL, BL and Q saved.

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
  | **reltol 5e-4, trtol 7, cap 500 ps, uic (taken)** | 413.22 | 0.5143 | 383 |

  The deck as it was sat 7 mV from the reference itself; trtol 7 at reltol 1e-3 moved margin by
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
