Design review: cases held against the plan
==========================================

Cases from the second review of the plan (issue 4). Each entry says what the case is, whether
it held, and where the project now answers it. Figures name the run that made them.

1. Sense margin had no row
--------------------------

The plan (4.2) counts on at least 225 mV between a match line and REF at the sense edge and on
REF falling 0.45 to 0.55 as far as a one-bit miss, but only printed both figures. A corner where
REF falls too far, plus mismatch, would fail on silicon with every row met. The case held.
signoff/apacam.toml now has two rows of its own, at every corner: ``margin`` (function.margin_mv
at least 210 mV, the sum of section 4.2) and ``ref_ratio`` (function.ref_ratio from 0.45 to
0.55). The ratio row found a real fault: with the plan's half-width reference stack REF had
fallen 0.68 as far as a one-bit miss at SAE (access deck, tt, 2026-12-25); a stack of three
cell-length devices gives 0.49 to 0.52 at the five corners (docs/design-notes.md 8). Rows not
met are on signoff/pending with their figures.

2. Result registers after reset and in cycles without a search
--------------------------------------------------------------

The core's MATCH latches hold whatever they held until the first search, and the plan registered
flags, hit and address at every rising edge. After reset, or after an idle or write-only cycle,
the registers could load a stale or random MATCH. The case held for the plan. The controller
(rtl/apacam_ctrl.sv) resets every output to 0, loads the result registers only at the edge that
ends an accepted search, clears them on a dropped search (write with search) and otherwise holds
them; tests/ctrl/tb_apacam_ctrl.sv checks reset, hold and drop, and the function bench checks the
hold of an idle cycle and the clear of a dropped search through the transistors. The model that
should start MATCH unknown is not built yet (pending key ``model``).

3. Standby bench with write data left open
------------------------------------------

In standby the write latches are open and the bit lines are driven from the WD pins. With WD
equal to the stored words the access devices see no voltage and hardly leak; with the complement
all 512 see the full supply. The case held for the plan's bench. benches/standby.sp loads all
words with 0xA5C3 and holds WD at 0x5A3C, so every access device leaks; the 2 uA limit stays.
