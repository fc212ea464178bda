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

Figures come from `.ci/run` on a clean clone of cd51560 (`signoff run` on both configurations,
2026-12-26, design notes 18.1 and 24.2); access is the second of two back-to-back searches. "Extracted" means the drawn word unit's
capacitance extraction in place of the word rows and both replica lines, with the schematic
periphery; "schematic" the hand-written SPICE alone.

| row | limit | tt | slow | fast | sf | fs | netlist |
|---|---|---|---|---|---|---|---|
| access_ns, SE to MATCH, one-bit miss | <= 3.0 (stretch 2.0) | 1.150 | 1.751 | 0.831 | 1.365 | 1.518 | extracted |
| function errors / searches | 0 / >= 26 | 0 / 28 | 0 / 28 | 0 / 28 | 0 / 28 | 0 / 28 | extracted |
| margin_mv, signed, at the decision (own row) | >= 210 | 408.0 | 303.3 | 477.3 | 287.4 | 400.6 | extracted |
| ref_ratio at the decision (own row) | 0.45-0.55 | **0.431** | **0.354** | 0.484 | **0.366** | 0.455 | extracted |
| bounce_offset_ps (own row) | <= 100 | 7.0 | 9.0 | 4.0 | 8.0 | 8.6 | extracted |
| write_errors, 32 back-to-back writes (own row) | 0 | 0 | 0 | 0 | 0 | 0 | schematic slice |
| amplifier alone: keep_match / clear_miss (own rows) | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | schematic |

The rows judged at one corner:

| row | limit | value | netlist |
|---|---|---|---|
| search energy (tt) | <= 5.0 pJ | **6.116 pJ** (amplifiers 2.232, lines 3.883; 3.467 on the schematic) | extracted |
| standby current (fast: ff, 1.32 V, 85 C) | <= 2.0 uA | 1.753 uA | extracted |
| offset sigma (tt, 40 samples) | <= 15 mV (stretch 8) | 9.31 mV | schematic amplifier |

The drawn unit (signoff/word_unit.toml, SIGNOFF PASS): DRC 0 and LVS matched on cam_cell,
word_row, replica_full, replica_ref and word_unit; its own bench keeps the held word and flags
the one-bit miss at tt, slow and fast with access 1.180, 1.800 and 0.851 ns; layout/rules.py: 0 LU.b and 0 wide-metal spacing
violations; areas in doc/layout-notes.md. Bold figures miss their row and stand in
signoff/pending with their reasons and attempts (design notes 24); so do the model, logic and
flow rows, not built yet.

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
