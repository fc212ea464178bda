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

RESULTS_TABLE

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
