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
Metal2 stub, p terminals on a Metal4 stub. The amplifier's two sides mirror each other about its
input pair, which is drawn as D A B B A D (fingers of 0.35/0.36, the dummies shorted to A's drain).
The amplifier is drawn by one function, `draw_sense_amp`, so that it can be redrawn.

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
| the row's block (load, amplifier) | 44.7 x 14.6 | 21 track rows |
| the replica's block (load, detector, amplifier, timing) | 66.2 x 15.0 | 22 track rows |
| word unit (three lines and two blocks) | 120.1 x 33.7 | 4,042 um^2 bounding box |

The amplifier does not fit the row's pitch: its block is 14.6 um tall beside a 4.51 um row.

## 3. Sign-off

`signoff run signoff/word_unit.toml` on 2026-12-25 (configuration word_unit, kind analog, kit
ihp-sg13g2, corners tt, slow and fast):

| check | result |
|---|---|
| drc | 0 violations on cam_cell and word_unit (the kit's KLayout deck and its maximal rules; antennas and density not run) |
| lvs | cam_cell: 10 devices and 8 ports match; word_unit: 614 devices and 76 ports match |
| pex | extracted netlists of both cells written |
| spec | see section 5 |

## 4. Extracted line capacitances

The table sets each line's extracted wire capacitance (`signoff extract signoff/word_unit.toml
word_unit`, 2026-12-25, coupling to every other net included, devices excluded) against the
schematic's estimate. The cells' share is 16 times cam_cell's own extraction.

| net | extracted (fF) | of it, in the 16 cells | schematic estimate (fF) |
|---|---|---|---|
| ML | 29.8 | 10.4 (0.65 a cell) | 4.8 (CWML) |
| MLR | 32.6 | 10.4 | 4.8 (CWML in replica_full.sp) |
| REF | 17.5 | 10.4 | 4.8 (CWREF) |
| WL | 16.0 | 16.5 (1.03 a cell) | 4.8 (CWWL) |
| SL0 (one row) | 1.38 | 1.38 | 4.8 over 16 rows (CWSL0), 0.30 a row |

ML and MLR are alike within 2.8 fF; REF is lighter, since its line ends at the reference's
precharge and reaches the amplifier on Metal5. Of ML's 29.8 fF, 12.9 fF couple ML to the load's
own inner node, which the load's always-on pass pair joins to ML, and 6.4 fF go to VSS. The cells
alone hold twice the estimate of 0.1 fF/um: the ML pad and via stack of each cell, not the Metal3
line, carry most of it. WL is 3.3 times its estimate, two thirds of it to VSS beside it in the cell.
SL0's 1.38 fF a row is 4.6 times the 0.30 fF a row that CWSL0 spreads over 16 rows; 0.61 fF of it
couples SL to BL beside it.

## 5. The extracted unit in the array

benches/word_unit.sp puts the drawn unit (extracted) among 15 rows of word_row.sp as loads (their
word lines high, so that they hold the bit lines' word), with the core's search-line drivers,
replica search line, SE buffer, search-line enable and PREB driver. It searches the stored word
0xA5C3, then the word with bit 0 flipped. Run: `signoff sim signoff/word_unit.toml word_unit
--corner tt`, 2026-12-25.

| figure | extracted | schematic |
|---|---|---|
| keep_match (held word keeps MATCH) | 0 | 1 |
| clear_miss (one-bit miss clears MATCH) | 1 | 1 |
| SE to SAE, miss search (ns) | 1.70 | 1.33 |
| access, SE to MATCH falling (ns) | 3.73 | 1.92 |
| ML at SAE, miss search (V) | 0.473 | 0.578 |
| REF at SAE, miss search (V) | 0.898 | 0.957 |

The extracted row reads its held word as a miss. Read from the waveforms of the held search
(scratch copy of the run, tt, extracted): at SAE GM holds 1.05 V and GR 0.63 V, and D1 falls well
ahead of D2 (0.17 V against 0.78 V at 3.5 ns), as it should; the equaliser lets go at 3.75 ns, when
D1 is at 0.02 V and D2 at 0.38 V, and the latch then decides for MISS. The latch nodes carry 22.2
fF (HIT) and 20.9 fF (MISS) of wire, of it 5.5 fF between the two; with its wires the latch
regenerates so slowly that D2 has run down too before it has decided, and it follows its own
imbalance. Three copies of the run, each changing one thing in the extracted netlist:

| change | keep_match |
|---|---|
| 1.07 fF added to MISS (the first drawing's HIT-MISS difference) | 0 |
| HIT's and MISS's wire capacitors removed | 1 |
| HIT's and MISS's wire capacitors at 35 % (about 8 fF each) | 1 |

So the amplifier needs its latch drawn with local wiring, HIT and MISS under about 8 fF each; the
channel that serves the rest of the block gives them 21-22 fF. The amplifier is being redesigned,
and its new drawing should keep the latch compact. The spec rows unit_keep_match and
unit_clear_miss are run at every corner of the configuration; only tt has been run.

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

- **Seen.** benches/word_unit.sp at tt, extracted: keep_match 0 (section 5); 0 also on every drawing
  of the amplifier tried here: with SAEB beside HIT (4.8 fF from SAEB to HIT, 0.7 fF to MISS), and
  with HIT and MISS between quiet tracks (PREB, SAENB, SAEN).
- **Cause.** The latch's wire (section 5).
- **Fix.** Not made: the amplifier's latch needs a compact drawing (open, section 7).

## 7. Open

- The amplifier's latch nodes carry 21-22 fF of wire; the extracted row reads a held word as a
  miss at tt, and its miss takes 3.73 ns against 3.0 (section 5).
- The amplifier's block is 14.6 um tall beside a 4.51 um row; the core's rows cannot be stacked on
  the cell's pitch with one amplifier at each row's end as drawn.
- The extracted row has not been run at slow or fast, nor put into the whole core's benches.
- The project's own rule script (layout/rules.py, LU.b and wide-metal spacing) has not been run
  on this GDS; the ties sit one of each per two cells (5.4 um) along the lines and under the
  blocks' rails.
