# apacam sense path notes

The notes of the two-stage amplifier that this path replaced are condensed to one table of
failures in the design notes (section 16). This file holds the present path: the amplifier, the
reference line and the sense timing.

## 1. The amplifier

spice/sense_amp.sp is one regenerative stage of the StrongARM kind. The input pair sits on ML and
REF directly (2.50/0.20, 0.5 um^2 each) and shares one tail, two NMOS in series on SAE. While SAE
is low five PMOS hold both outputs (OA, OB) and both drains (X1, X2) at VDD and short the outputs,
so the stage rests equalised with no static current. When SAE rises the tail pulls both drains
down; the side whose gate is higher empties its drain first and the cross-coupled pair regenerates.
OA falls for a held line, OB for a miss. Identical inverters load both outputs; the miss side's
output clears the MATCH latch, which a short PRE pulse after SE presets in every search, so every
miss gives an edge to time.

The sizes and their reasons are beside the devices. Points worth knowing:

- The tail is two 2.00/0.13 devices in series. A longer single device leaks more in this kit at
  fast, 85 C; the stack keeps each amplifier's tail under 1 nA with SAE low.
- The cross-coupled NMOS are 1.00/0.30 (0.3 um^2): the input pair's gain at the decision divides
  their mismatch before regeneration.
- The MATCH latch's keeper is weak (its N two devices in series), the preset drives MATCH from both
  sides (P 1.50/0.13 on MATCH, N 0.30 on its complement), and the clear is an NMOS 1.00/0.13 on the
  miss output.

## 2. The amplifier alone at five corners

benches/sense.sp runs two searches of a 10 ns cycle on two groups of sixteen amplifiers. In each
group the line under test and REF are driven to their levels and left floating 0.1 ns before SAE:
a held line at VDD - 0.03 V, REF at VDD - 0.33 V, a one-bit miss at VDD - 0.65 V that falls on at
0.4 V/ns. REF carries sixteen lines' capacitance (640 fF) and all sixteen amplifiers' inputs; the
other fifteen lines miss. Group A holds the line under test in the second search, group B misses
with it. Steps are the change of each line from SAE's 50 % crossing to the decision (the first
output through half the supply).

The table gives the sense bench in `.ci/run` on a clean clone of cd51560 (schematic amplifier,
2026-12-26).

| corner | keep / clear | SAE to MATCH (ns) | miss: ML / REF step (mV) | held: ML / REF step (mV) | held margin (mV) | energy held / miss (fJ) |
|---|---|---|---|---|---|---|
| tt | 1 / 1 | 0.276 | -93.0 / -79.8 | -93.4 / -80.5 | 251.4 | 68.3 / 53.8 |
| slow | 1 / 1 | 0.471 | -121.8 / -61.2 | -78.2 / -59.0 | 245.2 | 52.7 / 42.1 |
| fast | 1 / 1 | 0.182 | -76.4 / -92.9 | -109.8 / -95.0 | 249.1 | 91.8 / 72.5 |
| sf | 1 / 1 | 0.374 | -107.2 / -64.4 | -81.5 / -62.4 | 245.1 | 53.7 / 42.3 |
| fs | 1 / 1 | 0.348 | -99.2 / -69.3 | -83.0 / -69.8 | 251.0 | 56.1 / 45.0 |

SAE to MATCH is within its 0.6 ns at every corner. Each input pulls its own line as the tail
switches on (the kick). With REF at sixteen lines' capacitance and sixteen inputs, REF moves 60-95
mV and a held line 78-110 mV over the window: the held line, with more overdrive, moves up to
15 mV more than REF, which the held margin (VDD - 0.03 V against VDD - 0.33 V at SAE, 300 mV)
keeps at 245-251 mV at the decision. The equaliser sweep of the replaced amplifier has no
counterpart: this stage has no powered mid-rail state to sweep.

## 3. The reference line and the sense edge

REF (spice/replica_ref.sp and each row's share in spice/word_row.sp) is sixteen reference lines in
parallel, one for each amplifier it feeds. Eight copies of the cell's compare stack (Q at 1, the
search-line device on the replica search line's far end) pull sixteen rows' shares, each a
precharge device as ML's, a PMOS capacitor with gate, source and drain on REF (it never inverts,
so it draws no gate current at any level of REF), and the row's amplifier input. For each
amplifier REF is then an ML with a half-width stack: it falls half as far as a one-bit miss.

Each stack has a third device in series, gated by SAEB, the sense tree's first stage, so REF stops
falling a stage before SAE rises and the stacks draw no current through the rest of the search.
The cut-off device is 1.20 um, three times the stack's width; with REF 0.4 V below VDD it costs
each stack 12 % of the cell stack's current at all five corners (operating points of one stack
of each kind, 2026-12-26). Drawn, REF's initial slope is 0.57 of a one-bit miss's at every corner
(design notes 24.2). The search lines, the replica's too, end once
SAE has risen (SLEN = SE and not DONE), so MLR, the missing MLs and REF stop falling and recharge
from the level they reached. REF has sixteen precharge devices, one a row, and recharges as sixteen
MLs do.

The full replica (spice/replica_full.sp) is a permanent one-bit miss loaded as an ML, with an
amplifier input whose flag is unused. A ratioed detector on MLR, armed by SE, releases DET once MLR
has fallen; two inverters (DET to SAEB to SAE) drive the seventeen amplifiers. A CMOS inverter on
MLR trips no earlier than |Vtp| below VDD and fired SAE 0.9 V down on the schematic's lines.

## 4. Sense timing in the core, schematic with the drawn lines' wire

The schematic lines carry no wire, so ML falls faster than drawn. To set the detector before the
drawing was redone, the core was run with capacitors standing for the drawn unit's extracted wire
(ML 16.8 fF, REF's share 14.1 fF, MLR 20.4 fF, SAE 30 fF; layout notes 13.4), on scratch copies of
the tree, 2026-12-26 (access bench, second search; levels at SAE's 50 % crossing):

| variant | corner | SE to SAE (ns) | access (ns) | ML at SAE (V) | F (V) | REF at SAE (V) | REF's fall / F |
|---|---|---|---|---|---|---|---|
| detector N 1.00, REF cut-off on its own inverter (no wire) | slow | 0.883 | 2.077 | 0.242 | 0.84 | 0.681 | 0.47 |
| REF cut off by SAEB (no wire) | slow | 0.908 | 1.375 | 0.220 | 0.86 | 0.744 | 0.39 |
| detector N 0.40, preset P 1.50 (wire) | slow | 0.933 | 1.308 | 0.443 | 0.64 | 0.882 | 0.31 |
| as above | tt | 0.642 | 0.888 | 0.501 | 0.70 | 0.912 | 0.41 |
| as above | fast | 0.486 | 0.673 | 0.532 | 0.79 | 0.968 | 0.45 |
| and cut-off 2.40, REF's capacitor 2.50/2.00 (wire) | slow | 0.952 | 1.361 | 0.432 | 0.65 | 0.798 | 0.43 |
| as above | fast | 0.498 | 0.704 | 0.509 | 0.81 | 0.824 | 0.61 |

The 2.40 um cut-off did not pass LVS as drawn (its two fingers), so the committed reference keeps
1.20 um, and REF's capacitor went to 1.00/2.00 for the drawn share's wire.

With REF stopped by its own inverter on SAE, REF fell on for ~100 ps after SAE and then took the
kick, and with both inputs near threshold at slow the amplifier decided 0.72-1.08 ns after SAE.
Cut off by SAEB, REF stops at SAE's crossing. A one-bit miss falls fast until its stack leaves
saturation (~0.45 V at slow) and slowly after, while REF falls at a constant rate: the later SAE
comes past that knee, the larger REF's share of the fall. SAE lands at F = 0.65 V at slow and
0.81 V at fast in the last variant: the detector and its two stages are slower against the lines
at slow (DET to SAE 0.30 ns) than at fast (0.12 ns). The drawn and extracted figures are in the
design notes (section 24).
