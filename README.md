# apacam

apacam is a 16-word x 16-bit binary content-addressable memory (CAM) hard macro on IHP SG13G2
(sg13_lv MOS only, 1.2 V supply from 1.08 to 1.32 V, -20 to 85 C). In one 100 MHz cycle it
compares a packet's 16-bit device tag with an accept list of 16 words and returns 16 match flags,
a hit flag and the address of the lowest matching word. The core is hand-written SPICE: 10T NOR
cells, precharged match lines, and per word a one-stage regenerative sense amplifier of the
StrongARM kind (input pair on the match line and the reference, tail on SAE, equalised while SAE
is low) with a MATCH latch preset in every search. A full-strength replica match line times SAE;
the reference REF is sixteen half-strength lines in parallel, one for each amplifier. The search
controller is synthesisable SystemVerilog.

Every block is transistors, and the whole circuit writes and searches the specification's
pattern with the controller in the loop. The word row and its two replica lines are drawn
(layout/word_row.py, DRC 0, LVS matched), and every core bench runs all 16 rows and both replica
lines as their extraction; the rest of the periphery is schematic. The model, the controller's
flow and the datasheet are not built yet. signoff/pending lists every open item.

## Block diagram

    clk, rst_n, search_en, write_en                 KEY[15:0], WA[3:0], WD[15:0] (pins)
              |                                                  |
     +--------v---------------+   SE, WSTB    +------------------v----------------------------+
     | apacam_ctrl (rtl/)     |-------------->| apacam_core (spice/, typed out by             |
     | SE at the falling edge |               |   scripts/gen_core.py)                        |
     | WSTB: low half, write  |               |  WA/WD latches -> WL decoder -> 16 word lines |
     | flags, hit, addr       |<--------------|  BL drivers -> 16 BL/BLB pairs                |
     | registered at rise,    |  MATCH[15:0]  |  SL drivers -> 16 SL/SLB pairs + dummy column |
     | priority encoder       |               |  16 word rows: 16 cells, precharge, one-stage |
     +------------------------+               |    sense amplifier, MATCH latch, REF's share  |
      flags[15:0], hit, addr[3:0]             |  full replica (MLR -> DET -> SAEB -> SAE, PRE)|
                                              |  reference (REF, 8 stacks cut off by SAEB)    |
                                              +-----------------------------------------------+

Files: spice/ (one block a file, sizes argued beside each device), benches/ (ngspice decks, the
function bench's fixture and chip side, generated start states), rtl/apacam_ctrl.sv, layout/ (the drawing script and the rule measure), scripts/
(generators and the function bench's runner), signoff/ (configuration, locked limits, pending
list, the crossings configuration), doc/ (design notes, sense, layout and rule notes, design
review), tests/.

## Results

Figures come from `.ci/run` on a clean clone of 9e02857 (`signoff run` on both
configurations, 2026-12-25, design notes 22.7) and `signoff sim signoff/word_unit.toml
word_unit` on the same drawing (layout notes 12). "Extracted" means the drawn rows'
capacitance extraction with the schematic periphery, "schematic" the hand-written SPICE alone.

| row | limit | tt | slow | fast | sf | fs | netlist |
|---|---|---|---|---|---|---|---|
| access_ns, SE to MATCH, one-bit miss | <= 3.0 | 2.437 | **4.186** | 1.625 | **3.175** | **3.170** | extracted |
| access_ns, the drawn unit's bench | <= 3.0 | 2.426 | **4.470** | 1.626 | | | extracted |
| function errors (searches 28) | 0 | 0 | **parts 1, 2, 4 stop: no release in the window** | 0 | 0 | 0 | extracted |
| margin_mv, signed, at the release (own row) | >= 210 | 296.2 | **no figure** | 292.7 | 252.6 | 237.2 | extracted |
| ref_ratio at the release (own row) | 0.45-0.55 | 0.470 | **no figure** | 0.510 | **0.4499** | 0.480 | extracted |
| bounce_offset_ps (own row) | <= 100 | 8.7 | **no figure** | 6.0 | 9.0 | 11.0 | extracted |
| write_errors, 32 back-to-back writes (own row) | 0 | 0 | 0 | 0 | 0 | 0 | schematic slice |
| amplifier alone: keep_match / clear_miss (own rows) | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | schematic |

REF re-centred (reference stack 0.60 um) falls 0.490-0.515 as far as a one-bit miss at SAE at
the five corners (copies of the access bench, extracted, design notes 22.1); the row's measure
at the release counts the first stage's pull on both isolated gates as well. The rows judged at
one corner:

| row | limit | value | netlist |
|---|---|---|---|
| search energy (tt) | <= 5.0 pJ | **8.27 pJ** (lines 5.07, amplifiers 3.19; 5.32 on the schematic) | extracted |
| standby current (fast: ff, 1.32 V, 85 C) | <= 2.0 uA | 1.927 uA | extracted |
| offset sigma (tt, 40 samples) | <= 15 mV | **no sigma**: 5 of 40 samples past +-100 mV; the other 35 read sigma 43.6 mV | schematic amplifier |

The drawn unit (signoff/word_unit.toml): DRC 0 and LVS matched on cam_cell, word_row,
replica_full, replica_ref and word_unit; the unit keeps the held word and flags the one-bit
miss at tt, slow and fast; layout/rules.py: 0 LU.b and 0 wide-metal spacing violations; areas
in doc/layout-notes.md. Bold figures miss their row and stand in signoff/pending with their
reasons and attempts (design notes 16, 20-22, layout notes 10-12); so do the model, logic and
flow rows, not built yet. The amplifier's first stage runs in triode behind its drain switches,
so its decision leans on small differences (design notes 22.6): that is the next change.

## Commands

The project needs `signoff` (the project's sign-off tool, on PATH), ngspice 45 with the Icarus
bridge (d_cosim, ivlng), Icarus Verilog, Python 3 and the IHP SG13G2 kit under $PDK_ROOT.

    make                                    # build: generated netlists, Icarus images
    make sim BENCH=function CORNER=tt       # the main job: the function bench at tt
    make test                               # the project's own short tests
    make check                              # build, tests, and signoff run on signoff/*.toml
    make mismatch                           # 20 mismatch seeds at tt and at slow (outside CI)
    make crossings                          # each block's shortest bench at the crossings
    make layout                             # draw the word unit and its blocks (build/gds)
    make rules                              # LU.b and wide-metal spacing on the drawn unit
    .ci/run                                 # CI: installs what it uses, then make check

`signoff run signoff/apacam.toml` ends with one verdict line. Only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that failed is on signoff/pending, which `make check`
prints.
