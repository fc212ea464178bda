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
- **Fix.** (attempt 1, in work) a first stage in which the input devices integrate in saturation.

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
  fully discharged reads -24 uV.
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
