# apacam

apacam is a 16-word x 16-bit binary content-addressable memory (CAM) hard macro on IHP SG13G2
(sg13_lv MOS only, 1.2 V supply from 1.08 to 1.32 V, -20 to 85 C). In one 100 MHz cycle it
compares a packet's 16-bit device tag with an accept list of 16 words and returns 16 match flags,
a hit flag and the address of the lowest matching word. The core is hand-written SPICE: 10T NOR
cells, precharged match lines, and per word a two-stage sense amplifier (isolated input pair
integrating on precharged nodes, then a latch equalised at its metastable point) timed by a
full-strength replica match line and referenced by a half-strength one. The search controller is
synthesisable SystemVerilog.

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
     | priority encoder       |               |  16 word rows: 16 cells, precharge, line load,|
     +------------------------+               |    two-stage sense amplifier, MATCH latch     |
      flags[15:0], hit, addr[3:0]             |  full replica (MLR -> SAE, SAEN, PRE)         |
                                              |  reference replica (REF, weak 3-device stack) |
                                              +-----------------------------------------------+

Files: spice/ (one block a file, sizes argued beside each device), benches/ (ngspice decks, the
function bench's fixture and chip side, generated start states), rtl/apacam_ctrl.sv, layout/ (the drawing script and the rule measure), scripts/
(generators and the function bench's runner), signoff/ (configuration, locked limits, pending
list, the crossings configuration), doc/ (design notes, sense, layout and rule notes, design
review), tests/.

## Results

Figures come from `signoff run signoff/apacam.toml` and `signoff run signoff/word_unit.toml` on
the tree of design notes 21 (2026-12-25), with the function bench at slow and sf from `signoff
sim` on the same tree; "extracted" means the drawn rows' capacitance extraction with the
schematic periphery, "schematic" the hand-written SPICE alone (design notes 20).

| row | limit | tt | slow | fast | sf | fs | netlist |
|---|---|---|---|---|---|---|---|
| function errors (searches 28) | 0 | 0 | **93 wrong flags** | 0 | **no figure** | 0 | extracted |
| margin_mv, signed, at the release (own row) | >= 210 | **94.3** | **98.0** | **64.8** | **no figure** | **101.9** | extracted |
| ref_ratio at the release (own row) | 0.45-0.55 | **0.278** | **0.265** | **0.270** | **no figure** | **0.283** | extracted |
| bounce_offset_ps (own row) | <= 100 | 18.4 | 38.7 | 14.0 | **no figure** | 38.6 | extracted |
| access_ns, SE to MATCH, one-bit miss | <= 3.0 | 2.777 | **no miss flagged in the window** | 1.843 | **3.596** | **3.613** | extracted |
| access_ns, the drawn unit's bench | <= 3.0 | 2.748 | **4.616** | 1.837 | | | extracted |
| write_errors, 32 back-to-back writes (own row) | 0 | 0 | 0 | 0 | 0 | 0 | schematic slice |
| amplifier alone: keep_match / clear_miss (own rows) | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | schematic |

The rows judged at one corner:

| row | limit | value | netlist |
|---|---|---|---|
| search energy (tt) | <= 5.0 pJ | **9.04 pJ** (5.32 on the schematic) | extracted |
| standby current (fast: ff, 1.32 V, 85 C) | <= 2.0 uA | 1.919 uA | extracted |
| offset sigma (tt, 40 samples) | <= 15 mV | **not measurable**: 25 of 40 samples past +-100 mV | schematic amplifier |

The drawn unit (signoff/word_unit.toml): DRC 0 and LVS matched on cam_cell, word_row,
replica_full, replica_ref and word_unit; areas 1,016.6 um^2 (word row), 1,960.7 (full replica
line), 211.4 (reference line), 3,705.4 (the unit); layout/rules.py: 0 LU.b and 0 wide-metal
spacing violations. Bold figures miss their row and stand in signoff/pending with their reasons
and attempts (design notes 16, 20, 21); so do the model, logic and flow rows, not built yet.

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
