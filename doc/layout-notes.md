# apacam layout notes

The drawn word unit: how it is built, its sizes, its sign-off, its extracted wires, the extracted
unit in the array, and each DRC or LVS failure met on the way. Every figure names its run;
"extracted" means Magic's netlist of the drawn layout with coupling capacitance (parasitics "c"),
"schematic" the hand-written SPICE.

## 1. What is drawn

`layout/word_row.py` (`make layout`) draws from the kit's PCells (sg13_lv_nmos, sg13_lv_pmos,
ptap1), placed one at a time, with the wires and vias placed by the script. It writes four
layouts to `build/gds/`, each with a top cell of the same name, and `cam_cell.gds` for the cell's
own check:

| file | top cell | schematic | what it holds |
|---|---|---|---|
| word_row.gds | word_row | spice/word_row.sp | 16 cam_cell, ml_precharge, ml_load, sense_amp |
| replica_full.gds | replica_full | spice/replica_full.sp | 16 cam_cell as a permanent one-bit miss, precharge, ml_load, one amplifier, detector; the SAEN chain, SAE tree and PRE pulse |
| replica_ref.gds | replica_ref | spice/replica_ref.sp | the reference cell, 15 cam_cell, the precharge |
| word_unit.gds | word_unit | spice/word_unit.sp | the three above: the word row, the reference line above it, the full replica line on top |

Each block is labelled with the ports of its `.subckt` line, so that the core's benches can take
its extraction in place of the schematic. spice/word_unit.sp instantiates the three blocks as
they stand: their estimated wire capacitors are gone, since their wires are now drawn and
extracted.

The cell is a 6T store over two compare stacks on ordinary logic rules: ML and WL run across
(Metal3 and Metal1), BL, BLB, SL and SLB down (Metal2). Cells abut, every other one mirrored, and
share their substrate and NWell ties on their edges. The reference cell is the cell's store over
the reference's five-device compare strip (0.27 um stack) on a wider pitch.

The block at a line's end is one n row and one p row facing a channel of Metal3 tracks. n
terminals reach their track on a Metal2 stub, p terminals on a Metal4 stub. The layout is drawn
twice: the first pass finds each net's span along the channel, and the second puts nets whose
spans do not meet on one track row, each on the free row nearest the side (n or p) of most of its
stubs. Devices taller than the row (0.60 um n, 0.80 um p) are drawn in fingers.

The row's block, left to right:

- the line's end: precharge and the load's isolation image in an NWell on VDD; the load's
  input image (10.50/0.36) in two parallel parts, 4.50 um in the n row and 6.00 um in the p
  row's place, outside any well on a VSS rail of its own;
- the first stage, mirrored about the input pair (D A B B A D, fingers of 0.35/0.36, the dummies
  shorted to A's drain), with its isolation pairs, drain switches and precharge, SAEB's
  inverter and, in the same VDDS well, the latch header;
- the second stage and the release, mirrored about the equaliser, under an NWell of their own on
  vl (the header's drain: their p devices' bodies are vl in sense_amp.sp);
- the miss decision, the MATCH latch with its four-device hold stack, SAENB's inverter, in a
  second VDDS well joined to the first on Metal5.

REF, SAE, SAEN and PRE rise on Metal5 at the place where the amplifier uses them, as lines
running down the array's column of amplifiers would meet them; MATCH and VDDS leave at the
block's right end, PREB at its left, where the three lines' precharge gates meet on Metal4. The
full replica's block is the same, with the detector beside the load; its timing sits in a block
of its own above, over its load, reached by DET on Metal4 between the load's well and the
strip beside it, and by SLRFAR on Metal5 over the line.

## 2. Sizes

The sizes below are read from the layouts as drawn at commit b7777df (2026-12-25).

| part | size (um) | note |
|---|---|---|
| cam_cell pitch | 2.70 x 4.51 | 12.18 um^2; 3.43 x 4.51 with the half ties on its edges |
| reference cell pitch | 3.33 x 4.51 | |
| 16 cells of a line | 43.20 x 4.51 | |
| row's block (load, amplifier) | 56.7 x 8.10 | rail to rail; 10 track rows |
| of it, the amplifier | 40.4 x 8.10 | from the first VDDS well to the block's end |
| replica's line block (load, detector, amplifier) | 59.3 x 8.52 | 11 track rows |
| replica's timing block | 23.2 x 7.26 | 8 track rows |
| word_row | 103.2 x 9.86 | 1,017 um^2 bounding box |
| word_unit (three lines, three blocks) | 110.5 x 33.5 | 3,705 um^2 bounding box, from 5,339 |

The amplifier is one n row and one p row, 8.10 um from rail to rail: within two cell heights
(9.02 um), where the first drawing stood 23.3 um tall in two tiers. Two mirrored rows sharing a
rail take two such blocks side by side at their end; this unit draws one row and does not show
that pairing.

## 3. Sign-off

`signoff run signoff/word_unit.toml -j 2` on commit 5baeda9 (the drawing of b7777df), 2026-12-25
(configuration word_unit, kind analog, kit ihp-sg13g2, corners tt, slow and fast; SIGNOFF FAIL on
the access row):

| check | result |
|---|---|
| drc | 0 violations on cam_cell, word_row, replica_full, replica_ref and word_unit (the kit's KLayout deck and its maximal rules; antennas and density not run) |
| lvs | each of the five matches its schematic, ports, wiring, device kinds and sizes |
| pex | extracted netlists of the five written (parasitics "c"): wiring 248 fF in word_row, 298 fF in replica_full, 71 fF in replica_ref, 625 fF in word_unit |
| spec unit_keep_match | 1 at tt, slow and fast (extracted) |
| spec unit_clear_miss | 1 at tt, slow and fast (extracted) |
| spec unit_access | 2.748 ns at tt, 1.837 ns at fast; 4.616 ns at slow, over 3.0: failed |

The bounding-box areas it reports: word_row 1,016.6 um^2, replica_full 1,960.7, replica_ref
211.4, word_unit 3,705.4 um^2.

Substrate ties: `python3 layout/rules.py build/gds/CELL.gds --top CELL` on each of word_unit,
word_row, replica_full and replica_ref (`make rules` runs it on word_unit), 2026-12-25:

| cell | N+ areas | ties | LU.b violations |
|---|---|---|---|
| word_unit | 168 | 32 | 0 |
| word_row | 61 | 11 | 0 |
| replica_full | 75 | 12 | 0 |
| replica_ref | 32 | 9 | 0 |

## 4. Extracted capacitances

The table gives each net's extracted wire capacitance, coupling to every other net included,
devices excluded (`signoff extract signoff/word_unit.toml word_unit` and the three blocks alone,
2026-12-25, commit b7777df). The first drawing's figures (commit dac6f3d) stand beside them.

| net | extracted (fF) | first drawing (fF) | note |
|---|---|---|---|
| ML | 35.1 | 28.0 | 18.2 fF of it to the load's inner node, which the load's always-on pair joins to ML |
| MLR | 38.5 | 31.0 | |
| REF (reference line and one row) | 17.2 | 16.4 | 10.7 in replica_ref alone, 5.1 in word_row alone |
| WL | 16.0 | 16.0 | |
| SL0 (one row) | 1.38 | 1.38 | |
| D1 / D2 | 14.9 / 15.3 | 11.0 / 12.1 | 4.1 fF between them |
| HIT / MISS | 17.1 / 13.2 | 14.2 / 14.7 | |
| GM / GR | 5.4 / 5.3 | 7.0 / 6.8 | |
| REL | 6.2 | | |
| SAE in word_row / in the unit | 10.5 / 51.5 | 40.3 (unit) | the unit adds the replica's block, its timing and the rises |
| SAEN in word_row / in the unit | 4.1 / 24.9 | 25.5 (unit) | |
| PRE in word_row / in the unit | 1.5 / 9.8 | 30.4 (unit) | |
| DET | 8.6 | | |

ML and MLR are alike within 3.4 fF. The rises cut what each row adds to the lines that run down
the array (REF 5.1, SAE 10.5, SAEN 4.1, PRE 1.5 fF a row). The amplifier's inner nodes are not
yet local: every terminal reaches its track on a stub across the channel, so D1, D2, HIT and MISS,
with seven to eleven terminals each, carry 13-17 fF, and HIT and MISS differ by 3.9 fF.

## 5. The extracted unit in the array

benches/word_unit.sp puts the drawn unit among 15 rows of word_row with the core's search-line
drivers, replica search line, SE buffer, search-line enable and PREB driver. Since word_row is a
cell of the configuration with a layout, signoff simulates those 15 rows from word_row's
extraction too, so the reference line, SAE, SAEN and PRE carry every row's drawn wire. The bench
searches the stored word 0xA5C3, then the word with bit 0 flipped. Rows below come from `signoff
sim signoff/word_unit.toml word_unit --corner C -j 1` (extracted) and the same with `--schematic`,
2026-12-25, commit b7777df; SE to SAE and SAE to MATCH are read from the run's tse2, tsae2 and
tclear. The sign-off run of section 3 gave the same extracted figures.

| corner | netlist | keep_match | clear_miss | SE to SAE (ns) | SAE to MATCH (ns) | access (ns) | ML / REF at SAE, miss (V) |
|---|---|---|---|---|---|---|---|
| tt | extracted | 1 | 1 | 1.645 | 1.104 | 2.748 | 0.460 / 1.066 |
| tt | schematic | 1 | 1 | 1.283 | 0.398 | 1.680 | 0.573 / 0.902 |
| slow | extracted | 1 | 1 | 2.725 | 1.891 | 4.616 | 0.369 / 0.964 |
| slow | schematic | 1 | 1 | 2.173 | 0.656 | 2.829 | 0.448 / 0.787 |
| fast | extracted | 1 | 1 | 1.104 | 0.733 | 1.837 | 0.612 / 1.231 |

The extracted unit keeps the held word and flags the one-bit miss at all three corners, and
meets the 3.0 ns access at tt and fast. At slow it takes 4.62 ns: SAE comes 0.55 ns after the
schematic's (MLR and ML carry 38-35 fF of wire, SAE every row's 10.5 fF), and the amplifier takes
1.89 ns from SAE to MATCH against the schematic's 0.66 ns. The schematic itself, with no wire,
has 0.17 ns of margin at slow. SE to SAE is read here from SE before the core's SE buffer; on
that reading the schematic takes 2.17 ns at slow as well.

Each cut of the second drawing was run on the same bench (extracted, 2026-12-25):

| commit | what changed | tt access (ns) | slow |
|---|---|---|---|
| f7f4331 | one tier, tracks by left edge, timing in the replica's line block | 3.335 | not run |
| cb7dc6f | first stage beside the load, timing in a block of its own | 3.175 | not run |
| e470825 | REF, SAE, SAEN, PRE rising where used | 3.080 | miss not flagged (section 6.9) |
| b7777df | load split into the p row's place, tracks by stub side | 2.748 | 4.616 ns |
| ac3810f | Metal1 joins, D1 HIT - MISS D2 on fixed rows (HIT/MISS 12.4/14.4 fF) | 2.858 | MATCH falls at 4.75 ns, after the bench's 15.8 ns check: clear_miss 0 |

ac3810f's drawing was set aside for b7777df's, the one that flags the miss at every corner; the
drawing now committed is b7777df's. A scratch variant that kept the five amplifier nodes off
neighbouring rows gave 4.53 ns at slow and was not kept either.

## 6. Failures met on the way

### 6.1 LVS: the schematics' wire estimates

- **Seen.** A schematic holding an estimated wire capacitor fails LVS: "the schematic holds ideal
  elements, which can't be drawn" (a copy of cam_cell.sp with one capacitor added, scratch).
- **Cause.** signoff refuses ideal elements in a schematic; word_row.sp, replica_full.sp and
  replica_ref.sp held such capacitors.
- **Fix.** First drawing: spice/word_unit.sp repeated the two replica files' devices. Second
  drawing: the capacitors are out of the three files and word_unit.sp instantiates them.

### 6.2 DRC of the cell

- **Seen.** The cell's first drawing: Act.d (the NWell tie's Activ, 0.09 um^2), M1.d (six Metal1
  pads under 0.09 um^2), M2.d (the ML via's Metal2 pad), Gat.d (the poly joining a compare gate to
  a pull-down gate 0.04 um from the pull-down's dogbone Activ) and NW.e (the tie 0.15 um inside
  the NWell).
- **Cause.** Minimum areas of single-contact pads and of a 0.30 um tie; the poly bridge drawn up
  to the Activ's edge; the NWell drawn to the cell's edge only.
- **Fix.** Pads grown to the minimum area, the tie 0.42 um wide, the bridge stopped 0.07 um below
  the compare strip and 0.13 um below the pull-down's Activ, the NWell 0.24 um past the tie.

### 6.3 DRC of the first drawing's block

- **Seen.** V1.b, V2.b and V3.b between vias of one source or drain; M1.b, M2.b and M4.b between
  neighbouring devices; M2.d and M3.d at the p devices' via stacks; pSD.b notches between p
  devices; Cnt.g at the NWell tie; M3.d on tracks with a single tap; M1.b at a gate stub's pad.
- **Cause.** Contacts taken one by one; columns 0.36 um apart; stack pads below the minimum
  area; per-device pSD; the tie's contact count; a 0.29 um track; a drain pad on gate stubs.
- **Fix.** Contacts merged into columns, 0.50 um between columns, stack pads 0.2 x 0.74 um, one
  pSD over each p island, the contact count from the Activ's length, tracks at least 0.75 um, gate
  stubs without the drain pad.

### 6.4 LVS and DRC of the first drawing's unit

- **Seen.** PREB shorted to REF and to SAEN; M1.d, V1.c1, M3.d, M2.b and M3.b around the
  reference cell and the top track; later REF apart from its port, pSD.b and M1.b at the
  reference precharge.
- **Cause.** PREB's pad on the reference precharge's drain and its Metal3 across the timing's
  via pads; missing pads; REF landing on a Metal2 stub; the precharge 0.30 um from the load.
- **Fix.** PREB's stack moved and routed clear, pads added, REF landing on the p-side stub, the
  precharge moved 0.25 um left.

### 6.5 The first drawing's amplifier read a held word as a miss

- **Seen.** benches/word_unit.sp at tt, extracted, amplifier in one channel-wired block:
  keep_match 0, with 21-22 fF on HIT and MISS.
- **Cause.** The latch regenerated so slowly that D2 had run down as well before it decided.
- **Fix.** Then: the second stage in a tier of its own (HIT/MISS 14.2/14.7 fF). Now: the
  amplifier in one row pair, its second stage beside its first (section 1).

### 6.6 D1 and D2 on the first drawing's rise to its second tier

- **Seen.** D1 carried 3.5 fF to REL along the rise; VDDS shields added 4.7 fF to each.
- **Cause.** REL's rise ran beside D1's for the first tier's height.
- **Fix.** Rises 1.0 um apart; gone with the second drawing, which has no rise.

### 6.7 LVS of the second drawing: the latch's bodies, the reference stack

- **Seen.** Against the present sense_amp.sp, the first drawing's amplifier failed LVS with 18
  PMOS bodies on VDDS too many; replica_ref failed with XHC1, XHC5 and XHC2 at W = 0.24 in the
  layout and 0.27 in the schematic.
- **Cause.** The latch and release now sit on vl, the header's drain, bodies included; the
  reference stack was widened in replica_ref.sp.
- **Fix.** An NWell of their own on vl, its rail fed from the header's drain track; the stack
  drawn at 0.27.

### 6.8 LVS and DRC of the second drawing

- **Seen.** (a) word_unit: ports SE and SAE shorted. (b) M4.b between a well's rail tap and the
  last device's stub (0.20 um). (c) M4.d at the SLRFAR stub and M3.d at the reference's PREB
  pad. (d) After the track rows moved: the load's VDD gate apart from VDD, and M2.d at the VDD
  riser.
- **Cause.** (a) SE's label placed on the amplifier block's track row for SE, which that block
  does not have, so it fell on SAE's row. (b) The tap placed after the last stub appended, which
  for a device with its source on the rail is its gate stub, to its left. (c) A 0.2 um stub; a
  single via's pad. (d) VDD's track fell below the line's VDD rail, and the riser's Metal2 ran
  from the rail upward only.
- **Fix.** (a) SE labelled on the timing block's track. (b) The tap placed after the rightmost
  stub. (c) The stub started lower, over the line; the pad drawn 0.6 um long. (d) The riser drawn
  from the lower of the rail and the track.

### 6.9 The extracted amplifier at slow

- **Seen.** First cut of the second drawing (risers, commit e470825), slow, extracted: keep_match
  1 but clear_miss 0. Read from the waveforms of a scratch copy of that run: SAE at 13.9 ns, D2
  from 1.1 V to 0.38 V by 14.6 ns, REL up only at 14.8-15.0 ns, MISS still at 0.13 V at 15.3 ns
  and 0.78 V at 15.9 ns, MISSB not yet down when the search ends.
- **Cause.** The release and the latch follow D2's fall, each on 13-17 fF of wire, at 1.08 V and
  -20 C; the schematic has no margin for it (section 7).
- **Fix.** None yet that meets the budget: the next cut (load split, tracks by stub side) flags
  the miss at slow, 4.62 ns after SE.

## 7. Open

- **Access at slow: 4.62 ns against 3.0.** The amplifier's inner nodes are not local: D1, D2,
  HIT and MISS carry 13-17 fF of wire each, where a locally wired stage carries a few. In this
  channel-routed drawing every terminal reaches its net's track on a stub across the channel, so
  a node with seven to eleven terminals carries that much whatever the placement. The next
  drawing of the amplifier should wire the second stage and the release locally on Metal1 and
  shared diffusion, with only the inputs and outputs on tracks.
- **The schematic leaves no room for wire at slow.** sense_amp.sp with replica_full.sp reaches
  2.83 ns at slow with no wire on any node (this bench), so any drawing of it adds what is left
  of 0.17 ns. That is a matter of the schematic's sizes, not of the drawing.
- HIT and MISS differ by 3.9 fF (17.1 / 13.2), D1 and D2 by 0.5 fF; ac3810f brought HIT and
  MISS to 12.4 / 14.4 fF but was slower.
- REF couples 1.8 fF a row to SAE, whose rise lifts REF at the sense edge in a 16-row array
  (REF at SAE: 1.07 V at tt, 0.90 V in the schematic); it favours the miss and costs the held
  word's margin.
- Each row adds 5.1 fF of REF wire and 5.3 fF on GR behind its isolation pair to the reference
  line; ml_load.sp repeats the 15 inputs' devices but not their wire, so REF in the array is
  heavier than ML. The load's drawn devices couple 18.2 fF between ML and the load's inner node.
- The replica's line block is 13 track rows, 9.36 um tall in ac3810f and 8.52 um (11 rows) at
  b7777df; its timing block sits above it. A pair of mirrored rows sharing a rail with their two
  blocks side by side is not drawn.
- spice/word_row.sp, replica_full.sp and replica_ref.sp no longer carry wire estimates, so the
  core's schematic benches run without them until they take these extractions.
  replica_full.sp's comment on its line load still names a wire that is now drawn.
- Not run: sf, fs, mismatch, the core's benches on the extracted rows.
- `make rules` runs on word_unit.gds only; the three blocks were checked by calling
  layout/rules.py directly (section 3).

## 8. Figure

doc/word_unit_layout.png shows build/gds/word_unit.gds as drawn by layout/word_row.py at commit
b7777df (2026-12-25), with the kit's layer properties: the word row (bottom) with its block at its
right, the reference line above it, the full replica line (top) with its block and, above that,
the timing's block.

## 9. Planted fault: dropped_substrate_tie

tests/faults/dropped_substrate_tie.patch leaves the substrate tie and its pSD out of the cell, so
that the nearest ties to the lines' first cells are the blocks' VSS rails, more than 20 um away.
On a copy of the project (scratch, 2026-12-25), after `patch -p1`: `make layout` passes, then
`make rules` stops with layout/rules.py's exit 1 (make's own exit status is 2), reporting 60 LU.b
violations on word_unit.gds (168 N+ areas, 5 ties left). The kit's DRC fails as well: `signoff run
signoff/word_unit.toml --only drc` on the copy reports LU.b in all five cells (cam_cell 2,
replica_ref 32, replica_full 18, word_row 18, word_unit 54).

## 10. The reference line re-centred on the drawn rows

### 10.1 What changed

On the extracted rows REF fell only a quarter as far as a one-bit miss by the amplifiers'
release (function bench, design notes 21.2): REF carries its wire past all 16 amplifiers, about
5.1 fF a row and 10.7 fF in replica_ref, where a match line carries one row's. The reference
stack was sized on the schematic's wire estimates. It is now stronger, and nothing else in the
lines has changed:

| part | before (0f64f01) | now |
|---|---|---|
| XHC1, XHC5, XHC2 (REF - HQ - HQ - SLRFAR - VSS) | 0.27/0.13, three in series | 0.60/0.13, three in series |
| XHC3, XHC4 (the held-off stack) | 0.20/0.13 | unchanged |
| the 15 held cells, the precharge | as drawn | unchanged |
| the weak stack's Activ in the reference cell | from y = 0.55 um, the cell's strip | from y = 0.40 um |
| its gate contacts (HQ join, SLRFAR, VSS gate) | y = 0.24 um | y = 0.09 um |
| reference cell pitch | 3.33 x 4.51 um | unchanged |
| replica_ref bounding box | 211.4 um^2 | 214.2 um^2 (the gate contacts' poly reaches 0.06 um below the line) |

The held-off stack stays at the cell's height, so that its REF contact and the weak stack's
share one column at y = 0.70 um. REF's own wire is as it was: 10.8 fF in replica_ref and
17.2 fF over the reference line and one row in word_unit (`signoff extract
signoff/word_unit.toml`, 2026-12-25). Its rise and its hook-up to the isolation switch lie in the
amplifier's block. That block is being redrawn, so REF's wire in each row was left for that
drawing to shorten.

Sign-off of the drawing (2026-12-25, the tree of this section): `signoff run
signoff/word_unit.toml --only drc,lvs -j 2` gives DRC 0 and LVS matched on cam_cell, word_row,
replica_full, replica_ref and word_unit. `signoff extract signoff/word_unit.toml` writes all five.
`make rules` gives 0 LU.b violations on word_unit (168 N+ areas, 32 ties), and layout/rules.py
gives 0 on replica_ref (32 N+ areas, 9 ties).

### 10.2 The reference ratio over corners

Each run below is `signoff sim signoff/apacam.toml access --corner C -j 1` (extracted rows,
2026-12-25), with its deck copied to a scratch folder. The copy adds measures taken as the
function bench takes ref_ratio. At each row's release (xsa_rel rising through VDD/2) it reads
the amplifier's held inputs, gm (the line) and gr (REF). ref_ratio is (REF at SE - row 0's gr)
divided by the mean over the 16 rows of (ML at SE - gm). Every word is a one-bit miss of the
base key. The "before" runs are the same decks with the old drawing's replica_ref extraction
(commit 0f64f01) put back in. At slow no row is released inside the bench's 5 ns window, before
or after, so the slow copies run to 7 ns; their access figure is from that copy. The access
bench itself finds no MATCH fall at slow.

The table gives the ratio, REF (row 0's gr) and the mean line (gm) at release, the worst miss
difference gr - gm over the 16 rows, and the access time, all extracted.

| corner | ref_ratio before / now | REF at SE (V) | REF at release (V) before / now | mean ML at release (V) now | ML fall / REF fall now (V) | gr - gm, worst (mV) before / now | release after SE (ns) before / now | access (ns) before / now |
|---|---|---|---|---|---|---|---|---|
| tt | 0.2600 / **0.5058** | 1.200 | 0.938 / 0.689 | 0.190 | 1.010 / 0.511 | 744 / 498 | 2.110 / 2.238 | 2.777 / 2.896 |
| slow | 0.2536 / **0.4904** | 1.080 | 0.810 / 0.560 | 0.019 | 1.061 / 0.520 | 795 / 540 | 3.671 / 4.501 | 4.754 / 5.553 (7 ns copy) |
| fast | 0.2497 / **0.5126** | 1.320 | 1.092 / 0.851 | 0.405 | 0.915 / 0.469 | 683 / 445 | 1.369 / 1.395 | 1.843 / 1.877 |
| sf | 0.2574 / **0.5148** | 1.080 | 0.857 / 0.632 | 0.209 | 0.871 / 0.448 | 643 / 422 | 2.802 / 3.046 | 3.596 / 3.828 |
| fs | 0.2650 / **0.5019** | 1.080 | 0.825 / 0.596 | 0.116 | 0.964 / 0.484 | 706 / 479 | 2.729 / 2.893 | 3.613 / 3.769 |

The ratio now lies between 0.490 and 0.515 at all five corners (0.506 at tt), within the
0.45-0.55 window. The 16 rows' gr agree within 0.2 mV, and their releases within 0.5 ps. The
lines fall as far as before, since nothing on ML changed.

Along the way, with the extraction's stack widths edited in a scratch copy (not drawn), tt gave
0.432 at 0.50 um, 0.477 at 0.56 um and 0.506 at 0.60 um. The drawn 0.60 um gives the same 0.506.

### 10.3 The held word and the miss in the unit

The access bench holds no matching word, so the held word's margin is read from the unit's
bench. `signoff sim signoff/word_unit.toml word_unit --corner tt -j 1` (extracted, 2026-12-25)
gives keep_match 1, clear_miss 1 and access 2.983 ns (unit_access met, at most 3.0), with
REF at SAE 0.753 V and ML at SAE 0.458 V. A scratch copy of its deck reads the row's gm and gr
at its release in each search. The "before" column puts the old drawing's word_unit extraction
(0f64f01's layout and schematic, extracted to scratch) into the same deck.

| tt, word_unit bench, extracted | before | now |
|---|---|---|
| held word 0xA5C3: gm - gr at release | 94.8 mV | 339.6 mV |
| one-bit miss: gr - gm at release | 638.0 mV | 359.1 mV |
| REF at SAE of the miss | 1.066 V | 0.753 V |
| access (SE to MATCH, miss) | 2.748 ns | 2.983 ns |

The held word and the one-bit miss now sit almost symmetrically about REF (340 and 359 mV).

### 10.4 What it costs, and what is open

- **Access.** REF is now nearer a missing line, so the amplifier takes longer to decide a miss.
  Access grows by 0.12 ns at tt, 0.03 at fast, 0.23 at sf and 0.16 at fs, and by 0.80 ns at
  slow, where the release moves from 3.67 to 4.50 ns after SE. In the unit's bench tt access is
  2.983 ns, 17 ps inside 3.0 ns. Access at slow, sf and fs was already over 3.0 ns before this
  change (the amplifier's drawing, section 7) and still is.
- **Not run.** The function bench (the margin and ref_ratio rows) was not run on this drawing.
  The figures above are from the access and unit benches. The unit bench ran at tt only.
- REF's wire in each row (5.1 fF) is not shortened: that is the amplifier block's drawing.

### 10.5 Failures met

- **Seen.** The first drawing of the 0.60 um stack on the cell's strip (Activ from 0.55 um)
  failed DRC on replica_ref and word_unit: CntB.a1 and CntB.h1 in the REF column, and M1.b
  (0.13 um) between three of the stack's contact columns and the VSS rail.
- **Cause.** The kit's PCell runs Metal1 over the whole source and drain. At 0.60 um it reaches
  1.15 um, within 0.18 um of the rail at 1.21 um. Its contact sits 0.15 um above the 0.20 um
  device's in the shared REF column, and the two overlapping contacts merged into a bar.
- **Fix.** The weak stack drawn from 0.40 um, its gate contacts 0.15 um lower, its REF contact
  level with the held-off stack's. layout/word_row.py asserts the two contacts' level.
- **Seen.** The access deck at slow stopped with "the amplifier of word 0 was not released"
  (scratch copy, extracted, 2026-12-25).
- **Cause.** The release comes 4.50 ns after SE, and the deck's transient ends 3.82 ns after SE.
- **Fix.** The scratch copy at slow runs to 7 ns. The bench itself is unchanged.

## 11. Third drawing of the amplifier: inner nodes local, SAE sooner

This section covers commits 10cb886 (the amplifier redrawn) and 54db719 (the replica's detector),
2026-12-25. Sections 1 to 9 describe the drawing of b7777df and stay as they were written.

### 11.1 What changed

The block keeps its one n row, one p row and channel of Metal3 tracks, within two cell heights;
what changed is the order of the devices and how neighbours meet.

- Two devices side by side whose facing source or drain carry one net meet on a Metal1 bar
  over the gap, and the second takes no stub. Two side by side with one gate net run one gate
  link on, with one stub. D1's three latch gates (XMB1, XME1, XMR1) take one stub, D2's two
  (XME3, XMB2) another, the five first-stage p gates on SAE one, the hold stack's gates one.
- n row: SAEB's inverter and the two isolation devices, then the first stage mirrored about
  the input pair (D A B B A D, as before), then the release and the latch with D1's and D2's
  gates next to the first stage and the cross-coupled pair, the resets and the decision beyond
  them, then SAENB's inverter and the MATCH latch.
- p row: a VDDS well with the isolation devices, SAEB's P and the two precharge devices; the vl
  well with the headers and release P on D1 and D2 first, then the cross-coupled P and the
  equaliser; a VDDS well with the header XMG, SAENB's P, the decision and the MATCH latch.
  Moving XMG and SAENB's inverter next to the vl well cut SAENB's track from 33 um to 10 um and
  the vl track from 14 um to 4 um.
- Tracks: the deciding nodes (D1, D2, HIT, MISS, REL) take their rows first, and every net's
  row is chosen to keep it off rows next to a deciding node where their spans overlap (the
  rails may run beside them). The block needs 8 track rows instead of 10.
- REF's riser searches 1.5 um past REF's stubs on either side (its stubs now sit 4.3 um apart
  under Metal4 stubs); the unit's SAE, SAEN and PRE join in the order PRE, SAE, SAEN
  (section 11.7).
- The replica's detector P is 4.00/0.13 (from 2.00), drawn in five fingers.

The sizes read from build/gds at 54db719:

| part | size (um) | before (b7777df) |
|---|---|---|
| row's block (load, amplifier), rail to rail | 53.6 x 7.26 | 56.7 x 8.10 |
| of it, the amplifier (first VDDS well to the block's end) | 37.3 | 40.4 |
| word_row bounding box | 100.1 x 9.02 (902 um^2) | 103.2 x 9.86 (1,017 um^2) |
| replica_full bounding box | 105.5 x 17.7 (1,867 um^2) | 1,961 um^2 |
| word_unit bounding box | 107.8 x 32.3 (3,479 um^2) | 110.5 x 33.5 (3,705 um^2) |

### 11.2 Extracted capacitances

`signoff extract signoff/word_unit.toml word_row word_unit replica_full` at 54db719,
2026-12-25; each net's wire capacitance with its coupling to every other net, devices excluded
(summed from the extracted netlists' capacitors). The b7777df figures of section 4 stand beside.

| net | now (fF) | b7777df (fF) | largest couplings now (fF) |
|---|---|---|---|
| D1 / D2 | 7.4 / 7.3 | 14.9 / 15.3 | D1: X1 1.5, REF 1.0; D2: SAE 1.4; D1-D2 0.7 (was 4.1) |
| HIT / MISS | 10.8 / 10.0 | 17.1 / 13.2 | HIT-MISS 2.5 (was 2.7) |
| REL | 4.4 | 6.2 | |
| GM / GR | 5.0 / 4.5 | 5.4 / 5.3 | |
| X1 / X2 | 4.4 / 2.3 | | |
| LMB | 6.9 | 10.3 | |
| MISSB / HITB | 2.9 / 3.1 | 3.8 / not listed | |
| ML | 33.1 | 35.1 | 16.6 to the load's inner node |
| REF in word_row | 4.8 | 5.1 | SAE 1.4 (was 1.8) |
| SAE in word_row / in the unit | 7.1 / 36.6 | 10.5 / 51.5 | in the unit 9.4 to SAEN |
| SAEN in word_row / in the unit | 3.9 / 25.7 | 4.1 / 24.9 | |
| PRE in word_row / in the unit | 0.9 / 9.6 | 1.5 / 9.8 | |
| MLR | 37.4 | 38.5 | |
| DET | 11.1 | 8.6 | the detector P twice as wide |

D1 and D2 lost half their wire and now differ by 0.1 fF; HIT and MISS differ by 0.8 fF (3.9
before). They are not yet the few fF asked for: each is still a channel track of 10 to 14 um
with four to nine stubs, and X1 carries 2 fF more than X2, since the pair's A drains sit at
both ends of its strip.

### 11.3 Where the time goes at slow

A copy of the deck that `signoff sim signoff/word_unit.toml word_unit --corner slow -j 1` wrote
(build/signoff/word_unit.sim.word_unit/spec/word_unit/slow/run.sp, with its cells.spice),
with measures added in /work/scratch/acc, run by plain ngspice, 2026-12-25; extracted, second
search (the one-bit miss). Each step is the time between the named nodes' crossings of VDD/2,
except the start of MLR's fall (50 mV below VDD).

| step | b7777df (ps) | 54db719 (ps) |
|---|---|---|
| SE buffer (SE to SEI) | 159 | 159 |
| search-line driver (SEI to SLRFAR) | 244 | 244 |
| MLR from SLRFAR to the detector's trip (DET at VDD/2) | 1,800 | 1,677 |
| NAND (DET to SAEB) | 257 | 226 |
| SAE driver (SAEB to SAE) | 266 | 212 |
| SE to SAE | 2,725 | 2,518 |
| first stage (SAE to D2) | 475 | 342 |
| release (D2 to REL) | 322 | 224 |
| latch (REL to MISS) | 409 | 277 |
| MISSB (MISS to MISSB) | 318 | 281 |
| clear (MISSB to LMB) | 205 | 157 |
| output (LMB to MATCH) | 162 | 137 |
| SAE to MATCH | 1,891 | 1,418 |
| access | 4,616 | 3,936 |

MLR stands at 0.425 V (fallen 0.655 V) when DET crosses VDD/2, and ML at 0.415 V when SAE does.
SE to SAE is dominated by MLR's own fall; the detector can trip no sooner than MLR has fallen
by the P's threshold, about 0.5 V at -20 C. SAEN rises 0.92 ns before SAE at slow and 0.13 ns
before it at fast.

### 11.4 The unit bench

`signoff sim signoff/word_unit.toml word_unit --corner C -j 1`, extracted, 2026-12-25. The
first three rows are the committed drawing at 54db719; the 10cb886 rows are the same drawing
with the detector at 2.00; b7777df's rows are section 5's.

| commit | corner | keep_match | clear_miss | SE to SAE (ns) | SAE to MATCH (ns) | access (ns) | ML / REF at SAE, miss (V) |
|---|---|---|---|---|---|---|---|
| 54db719 | tt | 1 | 1 | 1.538 | 0.836 | 2.375 | 0.514 / 1.030 |
| 54db719 | slow | 1 | 1 | 2.518 | 1.418 | 3.936 | 0.415 / 0.926 |
| 54db719 | fast | 1 | 1 | 1.023 | 0.626 | 1.649 | 0.674 / 1.181 |
| 10cb886 | tt | 1 | 1 | 1.651 | 0.808 | 2.459 | 0.455 / 1.003 |
| 10cb886 | slow | 1 | 1 | 2.738 | 1.408 | 4.146 | 0.365 / 0.897 |
| 10cb886 | fast | 1 | 1 | 1.109 | 0.553 | 1.663 | 0.606 / 1.153 |
| b7777df | tt | 1 | 1 | 1.645 | 1.104 | 2.748 | 0.460 / 1.066 |
| b7777df | slow | 1 | 1 | 2.725 | 1.891 | 4.616 | 0.369 / 0.964 |
| b7777df | fast | 1 | 1 | 1.104 | 0.733 | 1.837 | 0.612 / 1.231 |

A one-bit miss has fallen 0.686 V at tt, 0.665 V at slow and 0.646 V at fast when SAE rises
(0.740, 0.711 and 0.708 V before): above 0.55 V at each, though not yet down to a little over
it. Access at slow is 3.94 ns against 3.0 ns; SE to SAE (1.5 ns) and SAE to MATCH (0.85 ns) are
both still over their slow budgets.

### 11.5 The core's access bench

`signoff sim signoff/apacam.toml access --corner C -j 1` at 54db719 (the three drawn blocks
extracted, the rest of the core from its schematics), 2026-12-25. The baseline column is the
figure this pass started from (drawing of b7777df).

| corner | access (ns) | SE to SAE (ns) | baseline access (ns) |
|---|---|---|---|
| tt | 2.379 | 1.565 | 2.777 |
| sf | 3.135 | 2.123 | 3.596 |
| fs | 3.079 | 2.012 | 3.613 |
| slow | no MATCH in the bench's 5 ns window: 16 misses "not flagged" | | no MATCH in the window |

At slow the sign-off deck ends before the MATCH outputs fall. A scratch copy of that run's
deck with the transient taken to 8 ns instead of 5 ns (nothing else changed) flags all 16
misses: access 4.085 ns, SE to SAE 2.717 ns. The row's limit is 3.0 ns: it is met at tt and
missed at sf, fs and slow.

`signoff sim signoff/apacam.toml energy --corner tt -j 1` at 54db719: 7.950 pJ (9.04 pJ before;
amplifiers' share 3.061 pJ, lines' 4.889 pJ, SAEN-to-SAE window 0.392 ns), still over 5.0 pJ.
`standby --corner fast`: 1.927 uA (1.919 before).

### 11.6 Sign-off of the drawing

On 54db719, 2026-12-25: `signoff run signoff/word_unit.toml --only drc,lvs -j 2` passes both,
DRC 0 on cam_cell, word_row, replica_full, replica_ref and word_unit (the kit's KLayout deck;
antennas and density not run) and LVS matching on all five; `make rules` reports 0 LU.b
violations (168 N+ areas, 32 ties) and no wide-metal spacing violation. The unit bench rows
keep_match and clear_miss are 1 at tt, slow and fast (10.4); unit_access is met at tt and fast
and missed at slow (3.936 ns).

### 11.7 Failures met on the way

- **REF's rise found no place.** Seen: `make layout` stopped with "no free place for REF's
  rise". Cause: REF's two stubs ended 3.1 um apart under the first well's Metal4 stubs, and
  the VDDS join on Metal5 closed off the span's right end. Fix: the riser may search 1.5 um past
  REF's stubs on either side; REF's track is drawn on to reach it.
- **M1.b at the Metal1 joins.** Seen: a 0.005 um notch between a join bar and the next stub's
  pad, in the vl well (word_row and replica_full). Cause: the bar was drawn 0.2 um tall about
  the lower contact's centre, ending just below the taller device's pad. Fix: the bar spans both
  contacts' heights and the pads' width.
- **M5.b between the unit's rises.** Seen: five M5.b hits in word_unit near x = 96.2 um. Cause:
  the row's PRE rise, now beside the replica's SAEN rise, ran up to the middle joining level
  while SAEN's rise came down to it. Fix: the joins in the order PRE, SAE, SAEN, so that the
  row's PRE rise ends below the replica's SAEN rise.
- **LVS: XMI4 1.1 um wide.** Seen: XSA/XMI4 W = 1.1 in the layout, 0.6 in the schematic. Cause:
  a second P on SAE into SAEB (0.5 um) typed into the first well's list. Fix: the line removed.
- **M2.d at a gate stub.** Seen: a Metal2 stub under the minimum area at the input pair's B gate
  after the track rows moved. Cause: GR's track fell on the row next to the gate link, leaving
  0.4 um of Metal2. Fix: an n stub's Metal2 is drawn at least 0.74 um long.
- **The first cut put the latch's halves on both sides of the first stage.** Seen: D1 and D2
  fell to 6.7 and 9.7 fF, but HIT and MISS rose to 19.2 and 17.1 fF and SAE in the row to 17.8 fF
  (scratch extraction). Cause: the cross-coupled nodes then crossed the input pair, and SAE and
  SAENB ran the block's length. Fix: the first stage at the left, the latch to its right (10.1).
- **Misses read as hits at fast.** Two intermediate drawings read the one-bit miss as a hit at
  fast (clear_miss 0) with the 4.00 detector, one of them with 2.00 as well (design notes 16).
  Not committed.

### 11.8 Open

- Access: 4.09 ns at slow (access bench, scratch window), 3.94 ns (unit bench), 3.14 ns at sf
  and 3.08 ns at fs, against 3.0 ns. At slow, MLR's fall from SLRFAR to the detector's trip takes
  1.68 ns of SE to SAE's 2.52 ns (budget 1.5 ns); SAE to MATCH is 1.42 ns (budget 0.85 ns).
- The inner nodes are 4-11 fF, not a few: D1, D2, HIT and MISS each still run a channel track of
  10-14 um with four to nine stubs. A cluster wired wholly on Metal1 and Metal2, with only the
  ports on tracks, is not drawn.
- X1 carries 4.4 fF and X2 2.3 fF (the pair's A drains at both ends of the strip). A scratch
  drawing that runs X2's track as long as X1's and weighs track neighbours three times as much
  gave D1/D2 7.8/8.6 fF, HIT/MISS 10.0/9.0 fF, X1/X2 4.9/3.1 fF but coupled SAE 1.4 fF to GR; it
  was not simulated and is not committed.
- SAE couples 1.4 fF to D2 and 0.2 fF to D1, and REF 1.0 fF to D1; the margin of the miss at fast
  behind them was not measured. Mismatch, offset and the sense bench were not re-run: the
  amplifier's schematic is unchanged.
- MISS to MISSB takes 0.28 ns at slow through MISSB's 0.15/0.13 N, which stays weak so that the
  equalised level is not read as a miss; no size in sense_amp.sp was changed in this pass.
- In the unit SAE and SAEN couple 9.4 fF along their joins to the replica.

### 11.9 Figure

doc/word_unit_layout.png shows build/gds/word_unit.gds as drawn by layout/word_row.py at commit
54db719 (2026-12-25), with the kit's layer properties (KLayout's LayoutView, 2000 x 640): the
word row (bottom) with its block at its right, the reference line above it, the full replica
line (top) with its block and, above that, the timing's block.

## 12. The amplifier's halves mirrored

This section covers commits 9d602de (the halves mirrored) and 6341fd4 (SAE's and SAEB's track
rows), 2026-12-25. On main (170b280) the unit bench flagged the one-bit miss at tt only: at slow
and fast MATCH stayed high, since D1 fell faster than D2 in the first 0.15 ns after SAE (X1
carried 4.4 fF of wire against X2's 2.3 fF) and SAE coupled 1.4 fF to D2 against 0.2 fF to D1.

### 12.1 What changed

Only layout/word_row.py changed; spice/sense_amp.sp is as on main.

- n row: after SAEB's N, ML's isolation device stays left of the first stage and REF's moves to
  its right, so that the row reads ML, D1's switch, the pair (D A B B A D), X2's load, D2's
  switch, REF. D1's switch and REF's isolation take their gate stubs on their left, as mirror
  images of D2's switch and ML's isolation.
- X2 takes a shorted NMOS 0.60/0.36 in one finger beside D2's switch. The pair's dummies put two
  end diffusions and two gates on X1 and none on X2; the load evens this out. It is all on one
  net, so LVS drops it like the dummies.
- p row, first well: ML's isolation, D1's precharge, SAEB's P in two fingers with SAEB in the
  middle, D2's precharge, REF's isolation (from ML, SAEB, REF, D1, D2).
- The shorter track of each mirrored pair (D1/D2, X1/X2, HIT/MISS) is drawn on toward its mirror
  until both are equally long.
- 6341fd4: of SAE and SAEB, SAE takes the track row nearer D1 and D2. On 9d602de SAEB lay beside
  D2, coupled 1.77 fF to it (0.34 to D1), and the held word read as a miss at fast (12.4).
- The block needs 9 track rows instead of 8. word_row is 102.4 x 9.44 um (966 um^2, from 902),
  word_unit 110.1 x 32.3 um (3,554 um^2, from 3,479).

### 12.2 Extracted capacitances

`signoff extract signoff/word_unit.toml word_row`, 2026-12-25. The table gives the wire
capacitance of each of the amplifier's halves, devices excluded, and the couplings that differ
most between the halves. Junction areas are summed from the extracted devices.

| net pair | main (fF) | 9d602de (fF) | 6341fd4 (fF) | couplings at 6341fd4 (fF) |
|---|---|---|---|---|
| D1 / D2 | 7.36 / 7.28 | 9.16 / 8.94 | 9.20 / 8.91 | SAE 0.45 / 1.71; SAEB 0.20 / 0.26; REF 2.21 / 0.43; D1-D2 0.76 |
| X1 / X2 | 4.35 / 2.33 | 4.14 / 3.62 | 4.14 / 3.62 | junction 1.31 / 1.38 um^2 (main 1.31 / 0.30) |
| HIT / MISS | 10.80 / 9.97 | 9.93 / 9.04 | 9.93 / 9.04 | SAENB 0.82 / 0.32; VL 0.65 / 0.28; HIT-MISS 1.49 |

On 9d602de SAE reached D1 and D2 evenly (0.28 / 0.23 fF) but SAEB did not (0.34 / 1.77). On
6341fd4 it is the other way round. The targets are not met: X differs by 0.52 fF (0.2 asked),
HIT and MISS by 0.89 fF (0.3 asked), and one of SAE and SAEB, and REF, lie beside one D node only.

### 12.3 The unit bench

`signoff sim signoff/word_unit.toml word_unit --corner C -j 1`, extracted, 2026-12-25, run in the
order fast, slow, tt. ML and REF are read at SAE in the miss search. The 6341fd4 runs were made
from a scratch copy of the tree whose drawing is the same as 6341fd4's (XOR of build/gds empty).

| commit | corner | keep_match | clear_miss | SE to SAE (ns) | SAE to MATCH (ns) | access (ns) | ML / REF at SAE (V) |
|---|---|---|---|---|---|---|---|
| 6341fd4 | tt | 1 | 1 | 1.533 | 0.892 | 2.426 | 0.519 / 0.725 |
| 6341fd4 | slow | 1 | 1 | 2.522 | 1.948 | 4.470 | 0.418 / 0.533 |
| 6341fd4 | fast | 1 | 1 | 1.020 | 0.606 | 1.626 | 0.679 / 0.912 |
| 9d602de | tt | 1 | 1 | 1.524 | 0.825 | 2.349 | 0.524 / 0.726 |
| 9d602de | slow | 1 | 1 | 2.508 | 1.671 | 4.179 | 0.420 / 0.532 |
| 9d602de | fast | **0** | 1 | 1.013 | 0.549 | 1.562 | 0.684 / 0.913 |

On 6341fd4 the held word keeps MATCH and the one-bit miss clears it at all three corners. Access
is 2.426 ns at tt (2.554 on main) and 4.470 ns at slow, against 3.0 ns; SAE to MATCH at slow is
1.95 ns against 0.85 ns.

### 12.4 The held word at fast

A copy of the fast deck at 9d602de with the amplifier's nodes saved (/work/scratch/bal/dbg_fast,
plain ngspice, extracted, 2026-12-25) gives, for the first search (held word, times in ns):

| t | SAE | gm | gr | D1 | D2 | X1 | X2 | REL | HIT | MISS |
|---|---|---|---|---|---|---|---|---|---|---|
| 2.15 | 0.80 | 1.371 | 1.008 | 1.237 | 1.238 | 0.072 | 0.077 | 0 | 0 | 0 |
| 2.20 | 0.99 | 1.342 | 0.968 | 0.965 | 0.949 | 0.135 | 0.148 | 0 | 0 | 0 |
| 2.25 | 1.07 | 1.285 | 0.920 | 0.636 | 0.597 | 0.160 | 0.180 | 0.01 | 0 | 0 |
| 2.30 | 1.16 | 1.251 | 0.954 | 0.399 | 0.345 | 0.171 | 0.182 | 0.62 | 0 | 0 |
| 2.40 | 1.28 | 1.190 | 0.962 | 0.109 | 0.112 | 0.069 | 0.074 | 1.28 | 0.378 | 0.389 |
| 2.60 | 1.32 | 1.151 | 0.928 | 0 | 0.010 | 0 | 0.007 | 1.30 | 0.507 | 0.675 |
| 2.80 | 1.32 | 1.146 | 0.915 | 0 | 0.019 | 0 | 0.013 | 1.30 | 0.127 | 1.125 |

gm stands 370 mV above gr, yet D1 and D2 fall together (D2 up to 54 mV ahead). Both input
devices are far above threshold, X1 and X2 stay at 0.13-0.18 V, and the pair works in triode:
each side discharges at the rate its drain switch allows, nearly the same on both sides. In the
miss search of the same run (gr 230 mV above gm, gm 0.70 V) D2 leads D1 by 280 mV at 12.30 ns
and MISS wins. So at fast the first stage resolves a low line against REF well, but a high line
against REF hardly at all, and the held word's decision follows the drawing's remaining
asymmetries: SAEB falling onto D2 on 9d602de, SAE rising onto D2 on 6341fd4.

The held word at fast therefore passes on 6341fd4 by an asymmetry in its favour, not by a margin
of the first stage. Its waveforms on 6341fd4 were not saved, and the held word's margin there
was not measured.

### 12.5 What is proposed, not done

Balance alone does not give the first stage a margin for the held word at fast. The change
proposed for sense_amp.sp is a shared tail: join the pair's sources and switch them to VSS
through one device on SAE, so that the pair steers a bounded current by gm - gr rather than each
side discharging on its own. A second is the one suggested before this pass: precharge X1 and X2
with D1 and D2, so that no charge is shared at SAE. Neither was simulated; sense_amp.sp is
unchanged, and the sense bench, mismatch and standby were not re-run (the schematic did not
change).

### 12.6 Sign-off of the drawing

On 6341fd4 (and on 9d602de), 2026-12-25: `signoff run signoff/word_unit.toml --only drc,lvs -j 2`
gives DRC 0 and LVS matched on cam_cell, word_row, replica_full, replica_ref and word_unit;
`make rules` gives 0 LU.b violations (170 N+ areas, 32 ties) and no wide-metal spacing
violation. doc/word_unit_layout.png is redrawn from build/gds/word_unit.gds at 6341fd4, as in
11.9.

### 12.7 Failures met on the way

- **The held word read as a miss at fast (9d602de).** Seen: keep_match 0 at fast. Cause: 12.4;
  SAEB's 1.77 fF onto D2 decided a first stage without margin. Fix: SAE on the row nearer the D
  nodes (6341fd4), which passes at the three corners; the margin itself is open (12.5).
- **Track rows chosen by search.** Seen: row plans found by a scratch annealer (adjacent-track
  overlap as the cost) left REF without a free place for its rise in five of six tries. The one
  that built put SAE, SAEB and REF evenly on D1 and D2 but D1 beside D2 (3.0 fF) and REL beside
  D1 (1.8 fF); it kept the held word at fast and lost the miss at fast and slow. Cause: the
  densest span, around the input pair, needs all 9 rows, so the deciding nodes cannot all sit
  beside quiet or mirrored tracks. Fix: not committed; the router's own plan is kept.
- **X2's load too large.** Seen: a 0.70/0.36 load in two fingers put 1.58 um^2 of diffusion on X2
  against X1's 1.31. Cause: the PCell's end diffusions are longer than the pair's shared ones.
  Fix: 0.60/0.36 in one finger (1.38 um^2).
- **Scratch ngspice found no models.** Seen: the deck copy stopped with "incomplete or empty
  netlist" and psp103 not loaded. Cause: the kit's .spiceinit builds its paths from $PDK, which
  is set to another kit in this shell. Fix: run with PDK=ihp-sg13g2.

### 12.8 Open

- The first stage's margin for the held word at fast (12.4, 12.5).
- Access at slow (4.47 ns against 3.0 ns), 0.08 ns longer at tt than on 9d602de.
- The X and HIT/MISS differences, SAE onto D2 and REF beside D1 (12.2).
- The function, access, energy and standby benches were not run on this drawing; the unit bench
  ran at tt, slow and fast only.

## 13. The one-stage amplifier and the reference redrawn

This section covers the drawing for the one-stage sense path of fd1e2f7: spice/sense_amp.sp as
one StrongARM-type stage with its MATCH latch, REF's share in each row (spice/word_row.sp), the
reference as eight cut-off stacks (spice/replica_ref.sp), and the full replica without its line
load and SAEN chain. Sections 1 to 12 describe the earlier drawings and stay as they were written.

The drawing now follows the circuits of 05eb492. Sections 13.1 to 13.4, 13.6 and 13.8 describe
it as it stands, and 13.5 ends with its unit bench. What changed, and why:

- **The present circuits.** The timing block holds SE's complement, the ratioed detector
  (XMD1-XMD5), SAEB's and SAE's inverters and the PRE pulse. SAEB is a port of replica_full and
  reaches the reference's rise on Metal5 from the timing block's right end, so replica_ref loses
  its inverter and its NWell. XMCR is a PMOS of 2.00 um length (3.70 um wide then, 1.00 um now), and the latch's stacked keeper and
  preset NMOS are drawn.
- **Nine track rows in the timing block (six before).** SAEB now runs to the block's end, and
  VDD's track lies between SAEB and SAE, because the inverter's input and output on neighbouring
  rows coupled 7.3 fF (2.2 fF now).
- **The n row 0.65 um tall (0.60 before)**, so the pair's 2.50 um takes four fingers of
  0.625 um where ten of 0.25 um were the only fit. Widths now go to the PCells to 1 nm, since
  0.625 um had been rounded to 0.62 um, which LVS let pass within its tolerance.
- **The p row's axis over the pair's.** The p row is placed with XMR5 over the pair's centre,
  found on a trial row. Started with the n row, its axis stood 7.1 um left of the pair's, and
  OA and OB carried 14.3 and 12.9 fF.
- **ML's track on to the pair's REF gate**, as REF's track runs, so that SAE's track between
  them couples to both alike (ML 2.2 fF and REF 3.7 fF before). MLR's track does the same.

### 13.1 What is drawn

- **Sizes from the subcircuits.** layout/word_row.py reads every MOS of sense_amp.sp,
  ml_precharge.sp, word_row.sp, replica_full.sp and replica_ref.sp (name, terminals, w, l) and
  draws each by name. The script gives only the order of the devices in each row and their
  orientation. A device that a subcircuit holds but the drawing does not place stops `make
  layout` with its name; a name that a subcircuit lacks is passed over. So a resize needs only
  `make layout`, and a new device needs only its place in a row's order.
- **Tracks.** Each block's channel rows are a fixed plan written in the script (ROW_PLAN,
  FULL_PLAN, TIMING_PLAN and replica_ref's four rows); the two-pass track assigner and its
  neighbour weights are gone. If a resize makes two nets of one row overlap, `make layout`
  stops and names them; `SPANS=1 python3 layout/word_row.py DIR` then draws every net on a row of
  its own and prints each net's span, from which the plan is rewritten. The line loads, the
  two-stage amplifier, the SAEN chain and the reference cell are no longer drawn.
- **The amplifier.** One n row and one p row in a single VDDS well, both mirrored about the
  input pair's centre. p row: HIT's inverter, OA's reset, OA's cross-coupled P, X1's reset, the
  OA-OB short, then X2's reset, OB's cross-coupled P, OB's reset and MISS's inverter; then the
  MATCH latch.
  n row: the tail's two devices (five fingers each), the dummy gate on HIT, HIT's inverter, OA's
  cross-coupled N, the pair, OB's cross-coupled N, MISS's inverter and the clear on MISS in the
  dummy's place; then the MATCH latch, whose P devices are drawn over its N devices so that PRE,
  MB and MATCH stay short.
- **The input pair.** XMN1 and XMN2 on one strip, in fingers no wider than 0.65 um (2.50 um:
  four fingers of 0.625 um each), two fingers a unit about the unit's drain, units A B B A (A B
  B A A B B A at eight fingers each), one dummy finger at each end. All sources and both dummies
  are on the tail, so the strip ends in tail diffusion and X1 and X2 each have two inner drain
  diffusions. ML's gates leave at the strip's left, REF's at its right.
- **REF's share.** REF's track is the third row of the row's channel, 4.08 um above the row's
  bottom, which lies within the cells' height: it runs over the 16 cells from the row's start
  as ML does at 0.75 um, across the same BL, SL, SLB and BLB columns. ML takes the channel's
  lowest row, so that its drop from the cells crosses no track; SAE's row lies between the two. In the block, REF's
  precharge (XPCR) stands beside ML's in their VDD well. XMCR, with gate, source and drain on
  REF, is drawn in fingers with all its terminals on its gate link, in the well itself.
- **The full replica.** The line's block holds the precharge and the amplifier, whose REF input
  is on VDD. The timing block above it holds SE's complement, the ratioed detector, SAEB's and
  SAE's inverters and the PRE pulse. MLR rises to the detector on Metal4 between the
  precharge's well and the amplifier's.
- **The reference.** replica_ref is one block of n devices: the eight stacks in mirrored
  pairs that share their REF contact. The stacks' inner nodes meet on Metal1 with no track. Its
  n row is 1.20 um tall, so the 1.20 um cut-off device takes one finger.
- **The unit.** The word row at the bottom, the reference to the right of the row's block on the
  same VSS rail, the full replica above. REF, SAE, SAEB, PRE, VDDS, VDD and SLRFAR rise on
  Metal5 from their blocks and meet on Metal4 between them, one height a net. The unit's own
  VDDS column and the reference line of earlier drawings are gone.

### 13.2 Sizes

The sizes below are read from build/gds as drawn on the circuits of 05eb492 (2026-12-26). The
second column is the drawing of fd1e2f7's committed blocks.

| part | this drawing | fd1e2f7 blocks | before (section 12) |
|---|---|---|---|
| row's block, rail to rail | 42.4 x 8.57 um, 11 track rows | 32.8 x 8.52 um, 11 track rows | 54 x 9.44 um, 9 rows |
| replica's timing block, rail to rail | 32.4 x 7.73 um, 9 track rows | 6 track rows | |
| word_row bounding box | 88.8 x 10.33 um (917 um^2) | 79.3 x 10.28 um (814 um^2) | 966 um^2 |
| replica_full bounding box | 84.4 x 18.65 um (1,574 um^2) | 77.4 x 17.29 um (1,339 um^2) | 1,867 um^2 (11.1) |
| replica_ref bounding box | 31.3 x 6.76 um (211 um^2) | 32.9 x 6.76 um (222 um^2) | 214 um^2 (with its 16 cells) |
| word_unit bounding box | 123.4 x 33.03 um (4,076 um^2) | 114.9 x 31.02 um (3,564 um^2) | 3,554 um^2 |

The row's block stays within two cell heights (9.02 um); it grew with XMCR's five fingers of
2.00 um length and with the p row's move over the pair. On the blocks of 0af71bc (XMCR 1.00/2.00,
the PRE pulse from SE and SAEB) `signoff run signoff/word_unit.toml --only drc,lvs` gives
word_row 852 um^2, replica_full 1,525 um^2, replica_ref 211 um^2 and word_unit 3,867 um^2,
DRC 0 and LVS matched on all five cells (2026-12-26). The unit grows with the timing block's
three rows, SAEB's join and SAE's 24 um driver. layout/word_row.py is 984 lines (1,189 before
the one-stage drawing).

### 13.3 Sign-off of the drawing

`signoff run signoff/word_unit.toml --only drc,lvs -j 2` on this drawing, 2026-12-26: DRC 0 and
LVS matched on cam_cell, word_row, replica_full, replica_ref and word_unit (10, 191, 212, 24 and
427 devices; 8, 73, 10, 5 and 75 ports). The run's areas are 15.5 um^2 (cam_cell), 917.1
(word_row), 1,574.3 (replica_full), 211.2 (replica_ref) and 4,076.1 um^2 (word_unit). `make
rules`: 0 LU.b violations (127 N+ areas, 22 ties on word_unit) and no wide-metal spacing
violation; layout/rules.py gives 0 on word_row (46 N+ areas, 10 ties), replica_full (57, 11) and
replica_ref (24, 1). The extraction names the amplifier's nets with the xsa_ prefix (xsa_mb,
xsa_oa, ...) and the cells' nodes as xcB_q and xcB_qb, through LVS.

### 13.4 Extracted capacitances

`signoff extract signoff/word_unit.toml word_row replica_full replica_ref word_unit` on this
drawing, 2026-12-26; each net's wire capacitance with its coupling to every other net, devices
excluded (summed from the extracted netlists' capacitors). The last column is the same sum on
the drawing of fd1e2f7's committed blocks.

| net | extracted (fF) | largest couplings (fF) | fd1e2f7 (fF) |
|---|---|---|---|
| ML (word_row) | 19.7 | VSS 5.4, SAE 3.6, REF 2.0, PREB 1.2 | 16.8 |
| REF, a row's share (word_row) | 18.2 | VSS 4.8, SAE 3.7, VDD 2.8, ML 2.0, PREB 1.1, tx 1.0 | 14.1 |
| REF in replica_ref / in the unit | 9.8 / 34.3 | replica_ref: VDD 6.4, VSS 1.9 | 9.3 / 29.3 |
| MLR (replica_full) | 23.5 | VSS 10.2, SAE 3.6, VDD 1.6, PREB 1.4, DET 1.4, DX 1.2 | 20.4 |
| SAE in word_row / replica_full / the unit | 14.2 / 38.8 / 54.8 | replica_full: VDD 12.2, SE 5.8, VSS 4.4, PRE 4.1, MLR 3.6, SAEB 2.2 | 11.0 / 26.4 / 43.9 |
| SAEB in replica_full / replica_ref / the unit | 20.4 / 10.6 / 35.1 | replica_full: VDD 8.3, VSS 4.7, P3 2.6, SAE 2.2; replica_ref: SLRFAR 6.9, VSS 2.9 | |
| DET (replica_full) | 8.3 | DX 2.5, VSS 1.6, MLR 1.4, SAEB 1.4 | |
| PRE in word_row / the unit | 4.4 / 20.2 | | 3.8 / 13.8 |
| OA / OB (word_row) | 11.8 / 10.5 | OA: X1 3.0, HIT 2.0, SAE 1.6, OB 1.6, X2 0.8; OB: X2 3.0, MISS 2.2, OA 1.6, SAE 1.1 | 14.0 / 13.9 |
| X1 / X2 (word_row) | 8.1 / 8.6 | X1: tail 3.6, OA 3.0; X2: tail 3.1, OB 3.0 | 10.8 / 10.3 |
| tail (word_row) | 12.0 | | 14.6 |
| HIT / MISS, MB, MATCH (word_row) | 3.6 / 4.1, 4.9, 5.6 | | 7.2 / 6.5, 4.9, 5.7 |

SAE couples to ML and to REF's share alike (3.6 and 3.7 fF), and ML and REF couple 2.0 fF to
each other. OA and OB differ by 1.2 fF. OA's p stubs and MISS's n stubs cross X2's track (0.8
and 0.7 fF), where their mirror images couple 0.1 fF or less to X1, and SAE's track, which
starts at the tail on the amplifier's left, couples 0.5 fF more to OA. MLR carries 3.8 fF more
wire than ML, with 4.8 fF more to VSS along its rise and its track in the timing block. The
replica's amplifier nodes carry the row's figures within 0.1 fF.

### 13.5 The unit bench

benches/word_unit.sp now runs three searches of a 10 ns cycle: the stored word 0xA5C3, the word
with bit 0 flipped, and the stored word again. keep_match is 1 when MATCH is high at the end of
both the first and the third search (the third comes after a cleared MATCH); clear_miss and
access_ns are read from the second, a search after a search. The replica search line is driven
from the array's enable (SLEN) with its SLB load, as in the core, and SAEN is gone. The SE
buffer (2.50/3.00), DONE's two inverters (0.50/1.00, 1.00/2.00) and the enable gate (N 1.50 and
2.00, P 8.00 in series) take the sizes to which the core's drivers are being resized.

The table gives the bench's figures at tt (`signoff sim signoff/word_unit.toml word_unit
--corner tt -j 1`, 2026-12-26), extracted and schematic, on the committed blocks and on the
resized ones (scratch copy of the tree). ML and REF are read at SAE of the second search.

| blocks | netlist | keep_match | clear_miss | access (ns) | SE to SAE (ns) | ML / REF at SAE (V) |
|---|---|---|---|---|---|---|
| committed | extracted | 0 | 0 | not printed | 1.117 | 0.107 / 0.347 |
| committed | schematic | 1 | 0 | not printed | 0.822 | 0.187 / 0.019 |
| resized | extracted | 0 | 0 | not printed | 0.973 | 0.187 / 0.694 |
| resized | schematic | 1 | 0 | not printed (MATCH fell at 16.59 ns, SE at 11.14 ns) | 0.603 | 0.310 / 0.547 |

None of the four meets the bench. Copies of the extracted decks with the amplifier's nodes
saved (plain ngspice, tt, scratch, 2026-12-26) show why:

- **MATCH is never preset on the drawn rows.** PRE, driven by replica_full.sp's 0.60/1.20
  inverter, rises to 0.73 V at most and takes 0.7 ns to fall (resized blocks): the pulse
  (PREBN low for 0.4 ns) ends before PRE has risen. PRE carries about 3.8 fF of wire a row,
  12.5 fF in the unit and the gates of 17 latches, some 100 fF in the array bench, where the
  schematic has about 25 fF. MATCH starts low from the operating point and stays low, so the
  held word reads keep_match 0 and the miss has no MATCH to clear.
- **Committed blocks: both lines below the pair's threshold at SAE.** In a copy of the deck
  made before the latch moved under its P and the SE buffer took its new sizes, SAE crossed
  VDD/2 1.26 ns after SE, with the missing line at 0.10 V and REF at 0.29 V; the tail went to
  0 V, X1 and X2 stopped at 0.95 and 0.90 V, and neither output fell. The committed drawing
  gives 0.11 and 0.35 V at SAE.
- **Resized blocks: the amplifier decides both searches right on the drawing.** In the held
  search HIT rises at 2.6 ns (ML 1.17 V, REF 0.61 V); in the miss search OB falls and MISS passes
  VDD/2 at about 12.95 ns, 1.8 ns after SE. Only the unpreset MATCH hides it from the figures.

At slow (`--corner slow`, committed blocks, extracted, 2026-12-26) the bench gives keep_match 0
and clear_miss 0 as well, SE to SAE 1.895 ns, ML and REF at SAE 0.069 and 0.228 V. The fast
corner was not run.

On this drawing and the circuits of 05eb492 the extracted unit meets the bench at all three
corners (`signoff sim signoff/word_unit.toml word_unit --corner C -j 1`, extracted, 2026-12-26).
ML and REF are read at SAE of the second search, as above.

| corner | keep_match | clear_miss | access (ns) | SE to SAE (ns) | SAE to MATCH (ns) | ML / REF at SAE (V) |
|---|---|---|---|---|---|---|
| tt | 1 | 1 | 1.389 | 0.913 | 0.476 | 0.311 / 0.890 |
| slow | 1 | 1 | 2.133 | 1.383 | 0.750 | 0.350 / 0.857 |
| fast | 1 | 1 | 1.042 | 0.687 | 0.355 | 0.326 / 0.932 |

### 13.6 Planted fault: sa_powered_in_standby

tests/faults/sa_powered_in_standby.patch adds SAE's local complement (saeb) to sense_amp.sp and
puts the tail's two gates on it, and draws the inverter and its track; it is made against this
drawing and the 2.00 um tail. On a scratch copy of this tree (2026-12-26) it applies with `git
apply`; after it, `make layout` passes and `signoff run signoff/word_unit.toml --only drc,lvs`
gives DRC 0 and LVS matched on all five cells. An operating point of one amplifier
(sense_amp.sp alone, ML and REF at VDD, SAE and PRE low, ff, 1.32 V, 85 C, plain ngspice,
scratch) draws 5.2 nA from VDD as committed and 318 uA with the patch, through X1's and X2's
resets and the input pair. tests/faults/dropped_substrate_tie.patch applies unchanged; on a
copy, `make rules` reports 40 LU.b violations (127 N+ areas, 4 ties left) and stops.

### 13.7 Failures met on the way

- **LVS of replica_ref: a source off VSS.** Seen: "port VSS lacks 1 sg13_lv_nmos source/drain".
  Cause: SAE's inverter N was placed at the left edge of the VDD well, 0.4 um left of where the
  block's VSS rail begins. Fix: the n row starts at the block's start.
- **LVS of word_row: one of XMCR's fingers apart.** Seen: one NMOS too many and a net of one
  source/drain. Cause: the end contacts of the tied device rose to the gate link outside the
  link's Metal1. Fix: the link is drawn over all the device's contacts.
- **word_unit: PREB shorted to REF.** Cause: REF's rise took the middle of REF's span, which
  now starts at the row's first cell, and its Metal4 join crossed PREB's column. Fix: a rise is
  sought among the block's own taps only.
- **M5.b, V4.b and M4.d at the joins.** Cause: the row's and the replica's PRE rises 0.35 um
  apart, each with a via. Fix: rises closer than 0.6 um meet on Metal5 with one via, and a join
  is at least 0.5 um long.
- **M4.b between the replica's ML drop and the SLRFAR join.** Fix: the replica 0.3 um higher.
- **No free place for a rise.** Seen for replica_ref's SAE, for VDDS and for PRE after the
  latch moved under its P. Cause: a short span among Metal4 stubs; a rise from a high track row
  meets the p stubs of every lower row. Fix: a rise may stand up to 2 um past its taps where no
  other net of its row lies, and the replica's PRE takes the lowest row.
- **PRE reached only 0.61 V in the unit.** Seen on the resized blocks (tt, extracted, scratch
  copy): MATCH never preset, keep_match 0, with PRE carrying 8.0 fF a row. Cause in part: the
  latch's P stood at the p row's end, its N 14 um further on, so PRE, MB, PREB and MATCH ran
  across the amplifier. Fix in part: the latch's P drawn over its N; PRE is now 3.8 fF a row and
  reaches 0.73 V, still short of a preset (13.5).

- **PRE drawn from SE and SAEB.** The three slow inverters of the PRE pulse are gone (design
  notes 24.1), so the timing block draws eleven devices fewer; their three tracks are left
  empty in TIMING_PLAN, which keeps the other rows where they were.
- **word_unit: SAEB shorted to VDDS.** Seen after the PRE pulse was redrawn: LVS found SAEB and
  VDDS one net. Cause: the replica's SAEB rise now stood 0.09 um from the row's VDDS rise, and
  SAEB's join lay below VDDS's, so the two Metal5 rises overlapped between the joins. Fix:
  SAEB's join above VDDS's, so that each rise ends short of the other.

### 13.8 Open

- The unit bench ran on this drawing at tt, slow and fast, extracted (13.5); its schematic
  runs, sf, fs and mismatch were not run on it.
- REF's share carries 18.2 fF of wire a row against ML's 19.7 fF (this drawing); XMCR stands
  for the cells' drains only. ML and REF couple 2.0 fF to each other.
- OA carries 1.2 fF more wire than OB and X2 0.5 fF more than X1 (13.4). The n stubs and p
  stubs reach the channel from opposite sides, so no track plan of this kind mirrors them
  exactly; the tail's two devices stand left of the mirrored core, not split between its halves.
- MLR carries 3.8 fF more wire than ML, so the replica trips SAE later than an exact copy of a
  row would.
- SAEB carries 35.1 fF of wire in the unit, 6.9 fF of it to SLRFAR along replica_ref, besides
  the gates that replica_full.sp counts (about 45 fF).
- The track plans are written by hand. A resize that makes two nets of a row overlap stops
  `make layout`, and the plan is rewritten from `SPANS=1`.
- tests/faults/sa_powered_in_standby.patch names the tail's 2.00 um devices in sense_amp.sp and
  the drawing's track plans; when either changes the patch has to be made again. The core's
  standby bench was not run on the patched copy.
- The function, access, energy and standby benches of the core were not run on this drawing.

### 13.9 Figure

doc/word_unit_layout.png shows build/gds/word_unit.gds as drawn by layout/word_row.py from the
committed blocks (2026-12-26), with the kit's layer properties (KLayout's LayoutView, 2000 x
560): the word row (bottom left) with its block, the reference's block to its right, the full
replica line (top) with its block and, above that, the timing's block. It shows fd1e2f7's
drawing, not the present one; layout/word_row.py does not write it.
