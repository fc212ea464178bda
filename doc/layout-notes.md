# apacam layout notes

The drawn word unit: how it is built, its sizes, its sign-off, its extracted wires against the
schematic's estimates, the extracted unit in the array, and each DRC or LVS failure met on the way.
Every figure names its run; "extracted" means Magic's netlist of the drawn unit with coupling
capacitance (parasitics "c"), "schematic" the hand-written SPICE.

## 1. What is drawn

`layout/word_row.py` (`make layout`) draws the unit from the kit's PCells (sg13_lv_nmos,
sg13_lv_pmos, ptap1), placed one at a time, with the wires and vias placed by the script. It writes
`build/gds/word_unit.gds` and, for its own check, `build/gds/cam_cell.gds`. The unit holds three
lines of 16 cells, each with the blocks at its end:

- the word row (spice/word_row.sp): 16 cam_cell, ml_precharge, ml_load and sense_amp;
- the reference line (spice/replica_ref.sp): its reference cell, 15 cam_cell and its precharge,
  just below the full replica line;
- the full replica line (spice/replica_full.sp): 16 cam_cell tied as a permanent one-bit miss,
  precharge, ml_load, one amplifier, the detector, the SAE tree, the SAEN chain and the PRE pulse.

The cell is a 6T store over two compare stacks on ordinary logic rules: ML and WL run across
(Metal3 and Metal1), BL, BLB, SL and SLB down (Metal2). Cells abut, every other one mirrored, and
share their substrate and NWell ties on their edges, one of each per two cells. The reference cell
is the cell's store over the reference's five-device compare strip on a wider pitch.

The blocks at a line's end are drawn as an n row and a p row facing a channel of Metal3 tracks, one
track a net (nets that lie side by side share a row of tracks). n terminals reach their track on a
Metal2 stub, p terminals on a Metal4 stub. The amplifier's first stage sits in that block, its two
sides mirroring each other about the input pair, which is drawn as D A B B A D (fingers of
0.35/0.36, the dummies shorted to A's drain). Its second stage and miss decision sit in a block of
their own above the pair, mirrored about the pair's axis, with nine track rows instead of the
first tier's 18: D1, D2, REL, RELB, SAENB and MISSB rise to it on Metal5 over the pair, where the
first tier's p row is empty, D1's and D2's rises 1.0 um from REL's and RELB's. The amplifier is
drawn by one function, `draw_sense_amp` (with `draw_latch` for its second stage), so that it can
be redrawn.

The schematic for LVS is spice/word_unit.sp. word_row.sp, replica_full.sp and replica_ref.sp carry
estimated wire capacitors, which LVS refuses as ideal elements (section 6.1), so word_unit.sp
instantiates their blocks and repeats the devices that the two replica files hold themselves.

## 2. Sizes

The sizes below are read from build/gds/word_unit.gds as drawn on 2026-12-25.

| part | size (um) | note |
|---|---|---|
| cam_cell pitch | 2.70 x 4.51 | 12.18 um^2; 3.43 x 4.51 with the half ties on its edges |
| reference cell pitch | 3.33 x 4.51 | |
| 16 cells of a line | 43.20 x 4.51 | |
| row's block, first tier (load, first stage, timing, MATCH latch) | 33.0 x 13.3 | 18 track rows |
| row's block, second tier (second stage, miss decision) | 17.4 x 9.0 | 9 track rows |
| replica's block, first tier (load, detector, first stage, timing) | 54.5 x 13.7 | 19 track rows |
| replica's block, second tier | 17.4 x 9.0 | |
| word unit (three lines, four blocks) | 108.4 x 49.3 | 5,339 um^2 bounding box |

The amplifier does not fit the row's pitch: its two tiers stand 23.3 um tall beside a 4.51 um row.

## 3. Sign-off

`signoff run signoff/word_unit.toml -j 2` on commit dac6f3d, 2026-12-25 (configuration
word_unit, kind analog, kit ihp-sg13g2, corners tt, slow and fast; SIGNOFF FAIL on the spec row
below):

| check | result |
|---|---|
| drc | 0 violations on cam_cell and word_unit (the kit's KLayout deck and its maximal rules; antennas and density not run) |
| lvs | cam_cell: 10 devices and 8 ports match; word_unit: 614 devices and 76 ports match |
| pex | extracted netlists of both cells written (parasitics "c") |
| spec unit_keep_match | 1 at tt, slow and fast (extracted) |
| spec unit_clear_miss | 1 at tt and fast, 0 at slow (extracted): failed |

## 4. Extracted line capacitances

The table sets each line's extracted wire capacitance (`signoff extract signoff/word_unit.toml
word_unit`, 2026-12-25, commit dac6f3d's drawing, coupling to every other net included, devices
excluded) against the schematic's estimate. The cells' share is 16 times cam_cell's own extraction.

| net | extracted (fF) | of it, in the 16 cells | schematic estimate (fF) |
|---|---|---|---|
| ML | 28.0 | 10.4 (0.65 a cell) | 4.8 (CWML) |
| MLR | 31.0 | 10.4 | 4.8 (CWML in replica_full.sp) |
| REF | 16.4 | 10.4 | 4.8 (CWREF) |
| WL | 16.0 | 16.5 (1.03 a cell) | 4.8 (CWWL) |
| SL0 (one row) | 1.38 | 1.38 | 4.8 over 16 rows (CWSL0), 0.30 a row |

ML and MLR are alike within 3.0 fF; REF is lighter, since its line ends at the reference's
precharge and reaches the amplifier on Metal5 and Metal4. Of ML's 28.0 fF, 11.7 fF couple ML to
the load's own inner node, which the load's always-on pass pair joins to ML, and 6.3 fF go to
VSS. The cells alone hold twice the estimate of 0.1 fF/um: each cell's ML pad and via stack, not
the Metal3 line, carry most of it. WL is 3.3 times its estimate, two thirds of it to VSS beside it
in the cell. SL0's 1.38 fF a row is 4.6 times the 0.30 fF a row that CWSL0 spreads over 16 rows;
0.61 fF of it couples SL to BL beside it.

The amplifier's own nodes, from the same extraction (wire only):

| nets | extracted (fF) |
|---|---|
| D1 / D2 | 11.0 / 12.1 |
| GM / GR | 7.0 / 6.8 |
| HIT / MISS | 14.2 / 14.7 |
| SAE, SAEN, PRE (to all 17 amplifiers of the unit's two lines) | 40.3, 25.5, 30.4 |

## 5. The extracted unit in the array

benches/word_unit.sp puts the drawn unit (extracted) among 15 rows of word_row.sp as loads (their
word lines high, so that they hold the bit lines' word), with the core's search-line drivers,
replica search line, SE buffer, search-line enable and PREB driver. It searches the stored word
0xA5C3, then the word with bit 0 flipped. The extracted rows come from the sign-off run of section
3; the schematic rows from `signoff sim signoff/word_unit.toml word_unit --corner C --schematic`
on the same bench, 2026-12-25.

| corner | netlist | keep_match | clear_miss | SE to SAE, miss (ns) | access (ns) | ML / REF at SAE, miss (V) |
|---|---|---|---|---|---|---|
| tt | extracted | 1 | 1 | 1.67 | 3.65 | 0.476 / 0.899 |
| tt | schematic | 1 | 1 | 1.33 | 1.92 | 0.578 / 0.957 |
| slow | extracted | 1 | 0 | 2.77 | none | 0.382 / 0.792 |
| slow | schematic | 1 | 1 | 2.25 | 3.08 | 0.453 / 0.842 |
| fast | extracted | 1 | 1 | 1.13 | 2.32 | 0.622 / 1.046 |

The extracted row keeps the held word at every corner and flags the one-bit miss at tt and fast,
but at slow it has not flagged the miss by the end of the search: read from the waveforms of that
search (scratch copy of the run, slow, extracted), GM holds 0.24 V and GR 0.60 V after SAE, and
D2, which should fall first, has only come down to 0.56 V 1.8 ns after SAE, so the release never
comes. The first stage discharges D1 and D2, 11-12 fF of wire each, through an input pair whose
gates sit near threshold at ss, 1.08 V, -20 C. Where it does decide, access is 3.65 ns at tt
against the schematic's 1.92 ns: SAE comes 0.34 ns later (the replica line and the SAE tree now
carry their wires) and the amplifier takes 2.0 ns from SAE to MATCH against 0.6 ns.

The first drawing of the amplifier (one block, its second stage wired through the same channel as
the rest) read the held word as a miss at tt: HIT and MISS carried 22.2 and 20.9 fF of wire. Three
copies of that run, each changing one thing in its extracted netlist, told what mattered:

| change (first drawing, tt) | keep_match |
|---|---|
| 1.07 fF added to MISS (the HIT-MISS difference) | 0 |
| only the 5.5 fF between HIT and MISS removed | 0 |
| HIT's and MISS's wire at 35 % (about 8 fF each) | 1 |
| HIT's and MISS's wire removed | 1 |

The second stage was then drawn as a block of its own above the input pair (section 1), which
brought HIT and MISS to 14.2 and 14.7 fF and the held word back at tt.

## 6. Failures met on the way

### 6.1 LVS: the schematics' wire estimates

- **Seen.** A schematic holding an estimated wire capacitor fails LVS: "the schematic holds ideal
  elements, which can't be drawn" (a copy of cam_cell.sp with one capacitor added, scratch).
- **Cause.** signoff refuses ideal elements in a schematic; word_row.sp (CWML, CWWL),
  replica_full.sp (CWML, CWSAEN, CWSAE, CWPRE) and replica_ref.sp (CWREF) hold such capacitors.
- **Fix.** spice/word_unit.sp is built from the blocks and repeats the two replica files' own
  devices without their capacitors. A split of those files (devices apart from the wire estimates)
  would let it instantiate them instead.

### 6.2 DRC of the cell

- **Seen.** The cell's first drawing: Act.d (the NWell tie's Activ, 0.09 um^2), M1.d (six Metal1
  pads under 0.09 um^2), M2.d (the ML via's Metal2 pad), Gat.d (the poly joining a compare gate to
  a pull-down gate 0.04 um from the pull-down's dogbone Activ) and NW.e (the tie 0.15 um inside
  the NWell).
- **Cause.** Minimum areas of single-contact pads and of a 0.30 um tie; the poly bridge drawn up
  to the Activ's edge; the NWell drawn to the cell's edge only.
- **Fix.** Pads grown to the minimum area, the tie 0.42 um wide, the bridge stopped 0.07 um below
  the compare strip and 0.13 um below the pull-down's Activ, the NWell 0.24 um past the tie.

### 6.3 DRC of the row's block

- **Seen.** The first block: V1.b, V2.b and V3.b between vias of one source or drain; M1.b, M2.b
  and M4.b between neighbouring devices; M2.d and M3.d at the p devices' via stacks; pSD.b notches
  between p devices. After those: Cnt.g (the NWell tie's last contacts past its Activ), M3.d
  (tracks with a single tap) and M1.b (a pad on a gate stub 0.05 um from a source pad).
- **Cause.** The contacts of a wide source or drain were taken one by one, so each got its own
  stub; a device's first column was placed 0.36 um from its neighbour's last, short of the 0.50 um
  that two stubs with their Metal1 pads need; pads of a via stack below the minimum area; the
  p devices' own pSD left gaps under 0.31 um; the tie's contact count overran its Activ; a lone tap
  gave a 0.29 um track; a pad meant for drains was also drawn on gate stubs.
- **Fix.** Contacts merged into columns, 0.50 um between columns, stack pads 0.2 x 0.74 um, one
  pSD over each p island, the contact count from the Activ's length, tracks at least 0.75 um, gate
  stubs without the drain pad.

### 6.4 LVS and DRC of the unit

- **Seen.** With the replica lines added: PREB shorted to REF and to SAEN; M1.d on the reference
  cell's inner nodes; V1.c1 at the reference cell's SLRFAR via; M3.d at the SLRFAR stack; M2.b
  and M3.b 0.205 um between a p gate's via stack and the topmost track.
- **Cause.** The Metal2 pad of PREB's stack lay on the reference precharge's drain column, and
  PREB's Metal3 crossed the via pads of the timing columns; the inner nodes' pads were left out; a
  0.16 um Metal1 under a via; a Metal3 pad on a stack that only needed Metal4 and Metal5; the p
  gate link 0.45 um above the top track.
- **Fix.** PREB's stack moved off the drain and its Metal3 routed clear, pads added, the Metal1
  widened, the stack cut to Metal4-Metal5, the p gate link 0.50 um above the top track.
- **Seen** (after moving the replica's block on top of the row's). LVS: the reference line's REF
  apart from the port REF; DRC: pSD.b between the reference precharge and the row's load, M1.b at
  the precharge's PREB stack.
- **Cause.** REF's Metal5 landed on the amplifier's n-side REF stub, which is Metal2; the
  precharge's pSD 0.30 um from the load's; a stack pad 0.17 um from the precharge's source.
- **Fix.** REF lands on the p-side REF stub (Metal4); the precharge moved 0.25 um left and its
  PREB stack 0.1 um further.

### 6.5 The extracted row reads a held word as a miss

- **Seen.** benches/word_unit.sp at tt, extracted, first drawing of the amplifier: keep_match 0,
  both with SAEB beside HIT (4.8 fF from SAEB to HIT, 0.7 fF to MISS) and with HIT and MISS
  between quiet tracks (PREB, SAENB, SAEN).
- **Cause.** The second stage's wire (section 5): with 21-22 fF on HIT and MISS the latch
  regenerates so slowly that D2 has run down as well before it decides, and it follows its own
  imbalance.
- **Fix.** The second stage in a block of its own above the pair, its inputs rising on Metal5
  (HIT/MISS 14.2/14.7 fF): keep_match 1 at tt.

### 6.6 D1 and D2 on the rise to the second stage

- **Seen.** With D1's rise 0.5 um from REL's, D1 carried 3.5 fF to REL and D2 1.7 fF. VDDS
  shields on both sides of each rise balanced that, but added 4.7 fF to each, and the miss was
  not flagged at slow (extracted, 2026-12-25).
- **Cause.** REL's rise ran beside D1's for the whole height of the first tier; the shields ran
  the same length.
- **Fix.** No shields; REL's and RELB's rises moved to 1.0 um from D1's and D2's (D1/D2 11.0/12.1
  fF, D1 to REL 2.5 fF). The miss is still not flagged at slow (section 5, open).

## 7. Open

- At slow the extracted row does not flag a one-bit miss within the search (clear_miss 0); at tt
  its miss takes 3.65 ns against 3.0. The first stage's D1 and D2 carry 11-12 fF of wire and the
  second stage's HIT and MISS 14-15 fF. The amplifier is being redesigned; its drawing should keep
  D1, D2, HIT and MISS local (a compact first and second stage sharing diffusion), which this
  channel-wired drawing does not.
- The amplifier does not fit the row's pitch: its two tiers stand 23.3 um tall beside a 4.51 um
  row, so the core's rows cannot be stacked on the cell's pitch with one amplifier at each row's
  end as drawn.
- ML, MLR and REF carry 28.0, 31.0 and 16.4 fF of wire against the schematic's 4.8 fF; REF in the
  core runs past all 16 rows' amplifiers, which this unit does not hold.
- The extracted row has not been put into the whole core's benches (access, function), nor run
  at sf, fs or under mismatch.
- The project's rule script (layout/rules.py on branch rules, commit 6579f5d, not yet on main) was
  run on build/gds/word_unit.gds (2026-12-25): LU.b 0 violations (162 N+ areas, 31 ties), wide
  Metal1-Metal5 spacing 0 violations. It is not part of this configuration's checks.

## 8. Figure

doc/word_unit_layout.png shows build/gds/word_unit.gds as drawn by layout/word_row.py at commit
dac6f3d (2026-12-25), with the kit's layer properties: the word row (bottom left) with its block's
two tiers (bottom right), the reference line and the full replica line (top left) with the
replica's block's two tiers (top right).
