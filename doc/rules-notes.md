# apacam rule notes: LU.b and wide-metal spacing

The specification asks for two of the kit's rules to be measured by the project's own script as
well as by the kit's DRC. That script is layout/rules.py. These notes give the definitions it takes
from the kit, what its tests cover, and what it does not check.

## 1. Use

`$PYTHON_EXE layout/rules.py GDS [--top CELL]` reads the flat shapes under the top cell. Without
`--top`, the file must hold exactly one top cell. `make rules` runs it on build/gds/word_unit.gds
with top cell word_unit. The script prints one figure a line (`lu_b_violations = 0`,
`wide_space_violations_Metal1 = 0`, and the same for Metal2 to Metal5 and TopMetal2). Each figure comes
with the shape counts that it rests on (`lu_b_nplus_areas`, `lu_b_ties`, `shapes_<layer>`). Each
violation is printed on its own line with its rule and its box in um. A wide-space violation also
gives the smallest space it found.

The exit codes are listed below.

| Code | Meaning |
| ---- | ------- |
| 0 | both rules measured, no violation |
| 1 | at least one violation |
| 2 | the GDS cannot be measured: the file is missing or unreadable, the named top cell is missing, there is no single top cell, there are no Activ shapes (LU.b cannot run), or there are no shapes on any of Metal1 to Metal5 and TopMetal2 |

## 2. Definitions taken from the kit

The layer numbers come from `libs.tech/klayout/tech/sg13g2.lyp`. The limits come from
`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json` (keys `LU_b`, `M1_e*`, `M1_f*`,
`Mn_e*`, `Mn_f*` and `TM2_bR*`). The derived layers follow `libs.tech/klayout/tech/drc/ihp-sg13g2.drc`
(common derivations) and the rule decks under `rule_decks/`. The table below gives each term.

| Term | Definition in rules.py | Kit source |
| ---- | ---------------------- | ---------- |
| PWell | everything outside NWell (31/0) and PWell.block (46/21) | `pwell` in ihp-sg13g2.drc |
| N+ area | Activ (1/0) not pSD (14/0) and not nSD.block (7/21), in PWell. The kit takes N+ as Activ without pSD, so nSD (7/0) is not read | `nactiv`, `nact_fet` in ihp-sg13g2.drc |
| substrate tie | Activ and pSD in PWell, with at least one Cont (6/0) on it | `pactiv`, `ptap` in ihp-sg13g2.drc; the contact as in `ntap` of sg13g2_maximal.drc |
| LU.b reach | every point of an N+ area lies within 20 um (straight line) of some tie | rule text of LU.b in feol/7_2_latchup.drc; `ext_not` of the reach, as in LU.a of sg13g2_maximal.drc |
| wide line | the part of a line that survives shrinking by half the width limit and growing back. A line is therefore wide only if it is wider than the limit in both directions | M1.e, M1.f in beol/5_16_metal1.drc; Mn.e, Mn.f in beol/5_17_metaln.drc; TM2.bR in beol/5_25_topmetal2.drc |
| parallel run | the projection of the two facing edges on each other, longer than the run limit (limit + 1 dbu, where the kit adds 0.001 um) | `projection_limits` in the same decks |
| space | Euclidean separation from any shape of the layer to a wide line. This is a two-layer check with shielding, as the kit's `sep` | the same decks |
| TopMetal2 wide line | TopMetal2 not under IND (27/0) | `topmetal2_drw.not(ind_drw)` in TM2.bR |

The limits follow, as the kit's json gives them.

| Rule | Layer | Width above (um) | Run above (um) | Space (um) |
| ---- | ----- | ---------------- | -------------- | ---------- |
| LU.b | N+ area to tie | | | 20.00 at most |
| M1.e | Metal1 | 0.30 | 1.0 | 0.22 |
| M1.f | Metal1 | 10.0 | 10.0 | 0.60 |
| Mn.e | Metal2 to Metal5 | 0.39 | 1.0 | 0.24 |
| Mn.f | Metal2 to Metal5 | 10.0 | 10.0 | 0.60 |
| TM2.bR | TopMetal2 | 5.0 | 50.0 | 5.00 |

## 3. Where the script differs from the kit's deck

- **LU.b, every point.** The kit's `feol/7_2_latchup.drc` grows the ties by 20 um (in 0.5 um
  octagon steps) and then flags only the N+ areas that the grown ties do not touch at all. An N+
  area whose near edge is within reach passes there, even when its far end is not. rules.py flags
  the part of every N+ area that lies beyond the reach, as the rule's text ("any portion of
  N+Activ") says and as the kit's LU.a does for P+ in NWell.
- **Reach shape.** The reach is the tie grown by an inscribed 128-gon of 20 um radius. This
  falls short of the true circle by at most 6 nm, on the strict side. The kit's octagon steps
  are not used.
- **Ties need a contact.** The kit's `ptap` counts any pSD Activ in PWell. rules.py counts only the
  ones with a Cont on them, as the kit's `ntap` does for NWell ties. This is stricter than the deck.
- **TM2.bR** is a recommended rule in the kit, which runs it only with its RECOMMENDED switch.
  rules.py always runs it.

## 4. Tests

tests/scripts/test_rules.py writes each case of tests/cases/rules/cases.json as a GDS in a
temporary folder. It takes the layer numbers for that GDS from the kit's sg13g2.lyp, not from the
script. It then runs the script and checks the exit code and every violation figure; figures that a
case does not name must read 0. Every case also carries a small base (a tied N+ area and one Metal1
line, 500 um away) so that both rules have shapes to read. The cases are listed below.

| Rule | Passes | Fails |
| ---- | ------ | ----- |
| LU.b, gap | N+ 19 um from the tie | N+ 21 um from the tie |
| LU.b, far end | | near edge at 11 um, far edge at 21 um |
| LU.b, corner | far corner at 18.95 um (13.4 um on each axis) | far corner at 20.93 um (14.8 um on each axis, within 20 um on each axis alone) |
| LU.b, tie ring | N+ centre 19 um from a 40 um ring's inner edge | N+ centre 21 um from a 44 um ring's inner edge |
| LU.b, terms | N+ inside NWell (not LU.b's) | tie without Cont; tie inside NWell |
| M1.e | 0.23 beside 0.31 wide over 2 um; two 0.20 lines at 0.20; 0.21 beside a 0.30 line (not wider than 0.30); 0.21 over a 0.9 um run | 0.21 beside 0.31 wide over 2 um |
| M1.f | 0.61 beside 10.5 wide over 11 um | 0.59 beside 10.5 wide over 11 um |
| Mn.e | Metal3 0.25 beside 0.40 wide; Metal3 0.23 beside 0.35 wide | 0.23 beside 0.40 wide on each of Metal2, Metal3, Metal4 and Metal5 |
| Mn.f | Metal2 0.61 beside 10.5 wide over 11 um; 0.59 over a 9 um run | Metal2 0.59 beside 10.5 wide over 11 um |
| TM2.bR | 5.1 beside 5.5 wide over 60 um; 4.9 with the wide line under IND | 4.9 beside 5.5 wide over 60 um |

The command-line tests cover the following: the exit code 1 with the violation's box printed (LU.b
part at 21.000 0.000 .. 22.000 1.000 um; M3.e space 0.230 um); exit 0 with `--top`; and exit 2 for
a missing file, a text file, a missing top cell, a GDS with no shapes, one without metal, and one
with shapes on other layers only. A further test checks the script's layer table against
sg13g2.lyp.

`python3 -m unittest discover -s tests/scripts -p test_rules.py -v` was run on branch rules
(2026-12-25) and gave 11 tests OK in under 3 s. The tests were also run against copies of the script
with one fault each. Every one of the following faults was caught:

- LU.b limit 10, 21 or 40 um;
- width and space swapped on M1.e and on M3.e;
- M1.e's space halved or doubled, and M2.f's and TM2.bR's space halved;
- the width not halved, or M1.e's width halved;
- M2.f's run limit at 5 um;
- no run limit;
- the kit's not_interacting in place of every point;
- square growth in place of the circle;
- ties without the contact;
- NWell not subtracted;
- IND not excluded;
- Metal4 on a wrong layer number.

`make test` already runs these tests: `test-gen` discovers every test_*.py under tests/scripts.

## 5. Not checked

- The straight-line 20 um. The reach crosses NWell and gaps as if they were substrate; no path
  around wells is traced.
- The kit's PWell also leaves out a 1 nm ring at the edge of DigiSub (60/0). That ring is not
  subtracted here.
- Ties in isolated PWell (over nBuLay) count as substrate ties, as they do in the kit's deck.
- Only drawing datatypes are read. Pin, label and filler datatypes (for example Metal1 8/22 fill)
  are not.
- The wide-metal rules of TopMetal1 and the 45-degree rules (M1.g, M1.i, Mn.g, Mn.i) are not
  measured, nor are the plain width and space rules (M1.a, M1.b, Mn.a, Mn.b, TM2.a, TM2.b). Those
  are left to the kit's DRC.
- `make rules` has not been run on the word unit. build/gds/word_unit.gds is written on the
  layout branch and is not on this branch; without it, `make rules` stops with exit 2.
