# Start state, write bench, access and standby: notes

Figures below come from `signoff sim signoff/apacam.toml BENCH --corner C -j 1` on the schematic
netlists (hand-written SPICE, estimated wire loads; nothing is drawn), run on 2026-12-25 in the
`wr` worktree, unless a line says otherwise. CPU seconds are `/usr/bin/time` user time of the
whole `signoff sim` call, one ngspice process, on a machine shared with other work. Access and
standby use the present sense amplifier (spice/sense_amp.sp as of b6cd0c1), which another
worker is changing: its access figures are that amplifier's.

## 1. Starting from the loaded state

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

## 2. Write bench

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

## 3. Fault test

`make test-faults` runs tests/faults/run_write_start.sh: it copies the project, applies
tests/faults/write_start_inverted.patch (word 5, bit 1 loaded with Q high) to the copy, runs the
write bench there at tt and passes only if the log has the start check's error and neither
write_errors nor t_write_ns. It printed:

    PASS: the start check stopped the write bench:
    error: start state: xc5_1.q is 1.2 V, not low
    error: start state: xc5_1.qb is 0 V, not high
    error: start state: 2 stored nodes differ from the pattern

in 6.6 s of CPU (the operating point and one step).

## 4. Access and standby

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

## 5. Failures on the way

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
