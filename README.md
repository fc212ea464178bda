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
pattern with the controller in the loop. The word row is not drawn yet, so every figure below is
from the schematic; the model, the controller's flow and the datasheet are not built yet.
signoff/pending lists every open item.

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
function bench's fixture and chip side, generated start states), rtl/apacam_ctrl.sv, scripts/
(generators and the function bench's runner), signoff/ (configuration, locked limits, pending
list, the crossings configuration), doc/ (design notes, design review), tests/.

## Results

Schematic netlists (hand-written SPICE with estimated wire loads; nothing is drawn yet). Figures
come from `signoff run signoff/apacam.toml` on commit f586e5a (2026-12-25) unless a line names
another run; doc/design-notes.md 16.9 has the corner table.

| row | limit | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| function errors (searches 28) | 0 | 0 | 0 | 0 | 0 | 0 |
| margin_mv, signed, at the release (own row) | >= 210 | 274.1 | 254.9 | 246.6 | 235.7 | 243.9 |
| ref_ratio at the release (own row) | 0.45-0.55 | 0.511 | 0.500 | 0.454 | 0.490 | 0.516 |
| bounce_offset_ps (own row) | <= 100 | 10.8 | 17.0 | 9.3 | 13.3 | 14.4 |
| access_ns, SE to MATCH, one-bit miss | <= 3.0 | 1.970 | **3.257** | 1.355 | 2.532 | 2.495 |
| write_errors, 32 back-to-back writes (own row) | 0 | 0 | 0 | 0 | 0 | 0 |
| amplifier alone: keep_match / clear_miss (own rows) | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |

The rows judged at one corner:

| row | limit | value | run |
|---|---|---|---|
| search energy (tt) | <= 5.0 pJ | **5.52 pJ** (amplifiers 1.79, lines 3.73) | `signoff sim ... energy --corner tt`, commit 17e9d32 |
| standby current (fast: ff, 1.32 V, 85 C) | <= 2.0 uA | **2.257 uA** | standby, fast |
| offset sigma (tt, 40 samples) | <= 15 mV | **not measurable**: 36 of 40 samples past +-100 mV | offset, tt |

Bold figures miss their row and stand in signoff/pending with their reasons and attempts
(design notes 16 and 17); so do the model, logic and flow rows, which are not built yet.

## Commands

The project needs `signoff` (the project's sign-off tool, on PATH), ngspice 45 with the Icarus
bridge (d_cosim, ivlng), Icarus Verilog, Python 3 and the IHP SG13G2 kit under $PDK_ROOT.

    make                                    # build: generated netlists, Icarus images
    make sim BENCH=function CORNER=tt       # the main job: the function bench at tt
    make test                               # the project's own short tests
    make check                              # build, tests, and signoff run on signoff/*.toml
    make mismatch                           # 20 mismatch seeds at tt and at slow (outside CI)
    make crossings                          # each block's shortest bench at the crossings
    .ci/run                                 # CI: installs what it uses, then make check

`signoff run signoff/apacam.toml` ends with one verdict line. Only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that failed is on signoff/pending, which `make check`
prints.
