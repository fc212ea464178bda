# apacam review table

One line for each finding of the plan's design review (../shared/design-review.md, DR1 to DR8):
the run that shows it fixed, its figure, met or open. Runs are `signoff sim signoff/apacam.toml
BENCH --corner C` on the schematic netlists (estimated wire loads) unless named otherwise; the
date is the run's. "Open" rows are on signoff/pending.

| ID | finding (short) | run | figure | state |
|---|---|---|---|---|
| DR1 | REF carries 16 live SA inputs, an ML one | `function` part logs of CI's run on 07d3ae1 (schematic, 2026-12-25; the run had not ended when this landed); access-deck copies at five corners (design notes 8) | ref_ratio 0.519 tt, 0.491 slow, 0.510 fast (function part 0); 0.49-0.52 at all five corners (access copies). margin_mv 396-450 in every part finished (tt, slow, fast). One miss among 15 matches and the reverse (part 3, tt, 2026-12-25 `signoff sim`): errors 0, margin 407 mV | open: sf and fs not yet run to the end; the mismatch run of DR6 is not made |
| DR2 | replica lighter than the lines it times | `access` in CI's run on 07d3ae1 (2026-12-25); function margin_mv | access 1.639 ns tt, 1.223 fast, 2.019 sf, 2.203 fs (limit 3.0); slow did not end in that run (operating point, design notes 11), 2.86 ns in the access-deck copy (notes 8); margin_mv at slow 407-450 | open: access at slow, margin at fs |
| DR3 | write strobe ends on the edge where WA and WD change | `function` at fast and slow (three runs of 16 back-to-back writes, every address and data bit changing; every cell's Q checked at each part's end); `write` at every corner (row write_errors) | fast, all six parts: errors 0 (margin_mv at least 396); slow part 5 starts after the writes of part 4 and its stored state was right (its failure is the sense amplifier's: design notes 10); write bench at tt: 0 errors of 32 writes (2026-12-24) | open: slow fails (sense amplifier, design notes 10); the write bench at the corners not yet run to the end |
| DR4 | MATCH preset on the capture edge | `function` at tt with the controller's registers clocked through a real buffer; part 3's waveforms (design notes 8) | errors 0 in every tt part (`signoff sim` 2026-12-25, parts 1-5; part 0 in CI's run); PRE ends ~0.5 ns before SAE and MATCH holds through the capture edge. Flow hold slack: the flow is not built | open (pending `flow`) |
| DR5 | equalised-latch crowbar under-budgeted | `energy` at tt (`signoff sim`, schematic, 2026-12-25) | energy_pj 3.676 (limit 5.0); eq_window_ns 0.549 (SAEN to SAE: the latches' powered window) | met; the EQ current itself is not printed |
| DR6 | sense margin leaves out per-word random terms | row `margin` (function margin_mv at least 210 mV, every corner); a mismatch run of the function bench outside CI | margin_mv 396-450 where measured; the mismatch run is not made, and the offset row is not met (design notes 3) | open (pending `function_mismatch_run`, offset) |
| DR7 | controller timing ignores the SE launch path | flow setup slack at slow with MATCH's input delay counting t_SE | the flow is not built | open (pending `flow`) |
| DR8 | CI time of whole-core transients | `.ci/run` on clean clones of 8ba73d0 and 07d3ae1 (2026-12-25) | the first was stopped after 57 min with the other benches timed out (design notes 9); the second had run 65 min with the function bench at sf and fs still in their first parts when this landed: far over the plan's 30 min | open |
