Design review of apacam
=======================

The plan and the first cut were reviewed before and after the first circuits. The table
below lists every finding with its failing case, its severity, the fix (or the reason there is
none) and the run or test that covers it. Runs are ``signoff sim signoff/apacam.toml BENCH
--corner C`` on the schematic netlists (hand-written SPICE with estimated wire loads) unless
named otherwise; figures and dates are in doc/design-notes.md under the section given.
Rows before R4-1 name the runs of the design under review then; the present sense path (the
one-stage amplifier, REF as sixteen lines, the drawn unit) is covered by R4-1 to R4-12, whose
figures come from ``signoff run signoff/apacam.toml`` on the extracted rows of 0af71bc
(2026-12-26) unless named otherwise.
Severity: *high* fails a binding row or the function on silicon, *medium* hides such a
failure from the benches, *low* costs margin, time or clarity.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - REF carries 16 live inputs and an ML one: REF falls at a quarter of the miss rate, and
       inputs drawing channel charge from the floating REF sag it 60-140 mV
     - high
     - every ML and MLR carries an ml_load equal to 15 amplifier inputs as they are before
       SAE; the inputs keep their channels (sources at VSS) and are isolated at SAE
     - function rows on the schematic: met at five corners with the first two-stage amplifier
       (notes 16.9); on the extracted rows REF's drawn wire past 16 amplifiers brought
       ``ref_ratio`` to 0.27-0.28 (notes 21); the reference stack at 0.60 um re-centres REF at
       SAE (0.490-0.515 at five corners), while the row's measure at the release reads 0.726
       at sf and ``margin`` 152 mV there (open, notes 22); one miss among 15 matches and the
       reverse in the pattern
   * - DR2
     - replica lighter than the lines it times: SAE early, ~80 mV each side
     - high
     - MLR loaded exactly as an ML; the replica stacks at the far end of a dummy column
     - ``margin`` met on the schematic; on the extracted rows 65-102 mV (REF's drawn wire, open,
       notes 21); ``access`` extracted 2.777 ns at tt, over 3.0 at slow, sf and fs (open)
   * - DR3
     - write strobe ends on the edge where WA and WD change: the next data written, a decoder
       hazard at ff, 1.32 V
     - high
     - WA and WD latched in the core, open only while WSTB and every word line are low
     - ``write``: 0 errors at five corners, t_write 0.29-0.66 ns; the function pattern's three
       write runs, every cell checked at each part's end: 0 stored errors (notes 14.2, 16.9)
   * - DR4
     - MATCH preset on the capture edge: with clock-tree delay a preset 1 is captured
     - high
     - MATCH preset by a pulse after SE rises, held through the capture edge and the
       precharge half
     - ``function``, controller clocked through a real buffer: errors 0 at five corners; the
       flow's hold slack is open (pending ``flow``)
   * - DR5
     - 17 equalised latches at mid-rail for the whole SE-to-SAE time: ~1.5 pJ
     - medium
     - the latch is powered only from the SAEN tap, a short window before SAE
     - ``energy`` at tt: 5.316 pJ schematic, 9.044 pJ extracted: the row is open (notes 20, 21)
   * - DR6
     - the sense margin left out per-word random terms (stack, reference, replica)
     - high
     - SAE where a one-bit miss has fallen 0.55 V; margin row 210 mV, ~4 sigma of the sum
     - ``margin`` met at five corners on the schematic, 65-102 mV extracted (open);
       ``make mismatch`` built, its 40 runs not made (open)
   * - DR7
     - the controller's timing ignored the SE launch path: slack optimistic by ~0.5 ns
     - medium
     - MATCH's input delay counts t_SE
     - the flow's setup slack (pending ``flow``)
   * - DR8
     - whole-core transients could take 35-60 min of CI
     - medium
     - only the function bench writes; the others load words; see FC8
     - ``.ci/run`` on a clean clone (notes 18): over the 45-minute mark
   * - Case 1
     - the sense margin had no row: a corner with REF centred wrong passes every row
     - high
     - own rows ``margin`` and ``ref_ratio`` at every corner; the ratio row found REF at 0.68
       with the plan's stack (design notes 8)
     - function bench at five corners: both rows met (notes 16.9)
   * - Case 2
     - result registers load a stale MATCH after reset or an idle cycle
     - high
     - registers reset to 0, load only at the edge that ends an accepted search, clear on a
       dropped search, hold otherwise
     - tests/ctrl (reset, hold, drop); the function pattern's idle cycle and dropped search
   * - Case 3
     - standby bench with write data equal to the stored words: the access devices hardly
       leak
     - medium
     - the standby bench holds the complement on the write-data pins
     - ``standby`` at fast: 1.886 uA schematic, 1.919 uA extracted, met (notes 20, 21)
   * - FC1
     - the first cut's amplifier cannot decide at slow (input pair in deep triode under the
       latch, latch starved, DC hysteresis at REF's level)
     - high
     - two-stage amplifier: isolated saturated input pair integrating on precharged nodes,
       latch equalised until the first stage's common-mode fall, miss decided from both
       outputs through identical loads
     - ``sense`` at five corners: keep 1, clear 1, hysteresis <= 0.03 mV; ``function`` at slow
       and sf: errors 0. That amplifier is replaced (R4-2); the equaliser sweep went with its
       powered latch, since the one-stage amplifier has no powered mid-rail state to sweep
   * - FC2
     - one reference line makes offset and energy pull against each other
     - high
     - input area set by the offset row (0.25 um^2), a second stage that loads no line,
       evaluation ended after the decision
     - ``energy`` 5.316 pJ schematic, 9.044 pJ extracted on the second drawing, 7.95 pJ with
       the amplifier's inner nodes local; ``offset`` at REF's drawn level: 5 of 40 samples past
       +-100 mV, the other 35 sigma 43.6 mV: both open (notes 22)
   * - FC3
     - the offset bench measured at 0.95 V, a common mode the core never uses
     - medium
     - inputs at REF's level, REF floating with 16 inputs, the core's window; the level now
       REF's at SAE in the drawn unit (0.725 V), as REF sits half a miss down
     - ``offset`` at tt, 40 samples at 0.725 V: open (the offset grows with the level: two
       samples +36 / -43 mV at 0.69 V, +55 / -68 mV at 0.75 V), notes 22
   * - FC4
     - a failed operating point silently drops every .ic (write bench at slow: 240 wrong
       cells)
     - medium
     - every deck that loads state checks each stored node at its first time point and stops
       on a mismatch; the function parts start from a .nodeset and .ic, checked the same way
     - tests/faults/run_write_start.sh: the patched copy stops with the start error;
       ``write`` at slow: 0 errors (was 240)
   * - FC5
     - access at slow left no room for extraction (2.86 ns schematic)
     - high
     - earlier SAE, faster amplifier, evaluation ended at the decision
     - ``access`` at slow: 2.986 ns schematic; extracted 4.186 ns (window now to SE's fall),
       sf 3.175, fs 3.170, tt 2.437 ns: open (notes 22, layout notes 11-12)
   * - FC6
     - the bounce did not land on SAE
     - medium
     - the bounce's step follows SAE's own edge at every corner
     - own row ``bounce_offset``: 9.3-17.0 ps at five corners on the schematic; extracted 8.2
       ps at sf, no figure at slow, where the function parts stop before a release (open)
   * - FC7
     - margin unsigned; energy bench checked two flags with unset measures
     - medium
     - margin signed by the chip side's expected flags at each amplifier's release; all 16
       flags checked, every measure preset to fail
     - tests/scripts/test_function_run.py (a drooped held line gives -335 mV); ``energy``
       checks all 32 flags of its two measured searches
   * - FC8
     - whole-core benches took 94 % of CI's limit
     - high
     - function bench: trtol kept at 7 under the bridges, reltol 5e-4, steps to 500 ps, each
       part's operating point from a solved rest state; other decks without step caps
     - the CPU table (notes 18) and the levers of notes 22.3 (reltol, trap, tolerances,
       shunts: none within 5 mV; xtrtol 3 taken for sf, +29 %): function 56-72 CPU-min a corner
       extracted in CI of f9780aa, over its 25; ``.ci/run`` over 45 minutes (open)
   * - FC9
     - sixteen amplifiers kick REF together (~50 mV knee)
     - high
     - inputs isolated before the first stage switches
     - ``sense``: REF's step -16 to -54 mV with 16 amplifiers on it, after isolation
   * - RP1
     - the first stage's drain switch kicks REF 16 times
     - high
     - isolation opens before the drain switches close; margin and ratio at the release
     - ``sense`` ref_step_mv; ``margin`` at the release, met at five corners
   * - RP2
     - margin counted on the wrong swing
     - high
     - SAE where a one-bit miss has fallen >= 0.55 V
     - ``margin`` met at five corners on the schematic (F 0.63-0.65 V at SAE); on the drawn
       unit a miss falls 0.65-0.69 V at SAE (detector 4.00 um); extracted margin open
       (152 mV at sf, notes 22); ``make mismatch`` not rerun
   * - RP3
     - a latch released at SAE gets no gain from the first stage
     - high
     - release by the first stage's common-mode fall (``rel``)
     - ``offset`` at tt with the core's release timing: open; the drawn first stage runs in
       triode behind its drain switches, so D1 and D2 fall together at fast (notes 22.6)
   * - RP4
     - the energy sum did not match the measured point
     - medium
     - budget anchored on the measured point; the bench prints the amplifiers' share
     - ``energy`` at tt with its shares: 5.316 pJ schematic, 9.044 pJ extracted, open
   * - RP5
     - line capacitance was still the first cut's
     - medium
     - inputs as small as the offset row allows; budgets on ~90 fF lines
     - ``access`` at slow: 2.986 ns schematic, over 3.0 ns extracted (open, notes 21)
   * - R4-1
     - every ML carried fifteen dummy amplifier inputs so that it equalled REF: access at slow
       4.186 ns extracted, energy 8.27 pJ
     - high
     - no line load; each ML carries its own amplifier alone, and REF is sixteen lines in
       parallel (eight cell stacks on sixteen rows' shares), so for each amplifier it is an ML
       with a half-width stack
     - ``access`` extracted, second search: 1.150 (tt), 1.751 (slow), 0.831 (fast), 1.365 (sf),
       1.518 (fs) ns; ``energy`` 6.116 pJ at tt (open); ``ref_ratio`` 0.354-0.484 (open);
       notes 24
   * - R4-2
     - the two-stage amplifier's first stage ran in triode, so its latch decided on its own
       mismatch (no offset sigma, 11-14 of 32 decisions flipped)
     - high
     - one regenerative stage of the StrongARM kind on the lines, tail on SAE, outputs and drains
       precharged and shorted while SAE is low; MATCH latch preset by PRE, cleared by the miss
     - ``sense`` at five corners (keep and clear met, SAE to MATCH 0.18-0.47 ns, schematic, CI of cd51560);
       ``offset`` at tt, 40 samples (schematic amplifier); ``make mismatch``; sense notes 1-2
   * - R4-3
     - without isolation sixteen kicks land on REF
     - high
     - REF at sixteen lines' capacitance with sixteen inputs, so each input's pull per volt is
       alike on ML and REF
     - ``sense``: REF's step 60-95 mV and a held line's 78-110 mV over the window with sixteen
       amplifiers deciding; held margin 245-251 mV (schematic, five corners)
   * - R4-4
     - REF restored only to 0.864 V at slow between searches: every miss of the second search
       read as a match (0 of 16 flagged)
     - high
     - search lines (the replica's too) end once SAE has risen; REF's stacks cut off by SAEB;
       a precharge device in each of REF's sixteen shares
     - ``access`` judges the second of two searches: 16 of 16 flagged at five corners,
       extracted; REF at the second SE 1.080 V at slow (schematic); notes 23
   * - R4-5
     - REF coupled to the sense edge more than ML
     - medium
     - REF's share in each row has ML's neighbours: SAE couples 3.7 fF to REF's share and
       3.6 fF to ML a row (layout notes 13.4)
     - ``margin`` at five corners, extracted: 287-477 mV; ``ref_ratio`` (open)
   * - R4-6
     - CI over its time
     - medium
     - the one-stage amplifier, start checks built by make and not committed; the function
       bench's CPU a corner is still over its budget
     - CPU table and ``.ci/run`` time in notes 18 (open, ``ci_time``)
   * - R4-7
     - the house hard to read: three committed start checks of 3,300 lines, a 1,189-line
       drawing script
     - low
     - start states and checks written by ``make states`` into build/; the drawing placed and
       wired block by block (984 lines); notes reworded
     - reading
   * - R4-8
     - at slow the plan's array flagged no one-bit miss: SAE late, REF running on under
       threshold, the amplifier stalled
     - high
     - REF's stacks cut off by SAEB a stage before SAE; a ratioed detector armed by SE
     - ``access`` at slow, extracted: F 0.64 V, REF 0.864 V at SAE, decision 0.31 ns after SAE
       (notes 24.1); ``function`` 0 errors at five corners, extracted
   * - R4-9
     - stage budgets too fast for the kit at slow
     - medium
     - budgets from the kit's FO4; each stage printed by the access bench
     - ``access`` at slow, extracted: SE to SL 0.402 ns, SE to SAE 1.139 ns, SAE to MATCH
       0.61 ns, access 1.751 ns (stretch 2.0 met)
   * - R4-10
     - standby budget without gate leakage
     - medium
     - REF's capacitor a PMOS at Vgs = 0 (no gate current); tails two devices in series
     - ``standby`` at fast, extracted: 1.753 uA; the fault of the tail left on in standby is
       caught (``sa_powered_in_standby``)
   * - R4-11
     - a MATCH latch without a preset leaves the second search nothing to time
     - high
     - MATCH preset by PRE in every search; PRE = SE and SAEB, so it ends with SAE at every
       corner (three slow inverters' pulse overlapped SAE once drawn, notes 24.1)
     - ``access``, second search, five corners, extracted
   * - R4-12
     - the kick depends on each input's overdrive; margin was sampled before it
     - high
     - margin sampled at each amplifier's decision, signed by the expected result
     - ``margin`` at five corners, extracted: tt 408.0, slow 303.3, fast 477.3, sf 287.5,
       fs 400.6 mV
