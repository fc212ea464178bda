#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# function_run.py  function bench: parts side by side, figures joined
# ----------------------------------------------------------------------------
"""Run by signoff as the command of bench "function", from the project's root, once a corner.

The state at rest is solved once (benches/function_rest.sp, no bridges). Each part of
benches/function_tb.sv then takes it as a .nodeset, with its own stored words as a .ic, so its
operating point converges in a few Newton steps. The deck prints raw values; this script checks them against
the chip side's record of the part (its keys and the flags each search must give) and prints
errors, searches, margin_mv, ref_ratio and bounce_offset_ps for the whole pattern.
"""
import os
import re
import resource
import subprocess
import sys
import time

NPARTS = 6
REF_PART = 0          # the part whose first search is the base key: 16 one-bit misses
WORDS = 16
BITS = 16
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PartError(Exception):
    """A part that did not run, or did not print what it must."""


# ---- reading -------------------------------------------------------------------------

def parse_figures(text):
    """Every 'name = number' line of a log, as {name: float}; a repeated name keeps its last."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return out


def parse_rest(text):
    """The circuit nodes at the last point of an ASCII raw file, as {node: volts}.

    The file is the rest deck's settling transient (time first) or one operating point.
    Device-internal nodes (n.*, names with '#') and branch currents are left out. A file
    that is not a raw file, has no point, or holds fewer values than its variables and
    points call for, raises PartError.
    """
    lines = text.splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise PartError("the state at rest is not an ngspice raw file") from None
    if points < 1:
        raise PartError("the state at rest has no point")
    names = [lines[first + i].split()[1] for i in range(count)]
    rows = [l for l in lines[values_at:] if l.strip()]
    if len(rows) != count * points:
        raise PartError(f"the state at rest has {len(rows)} values, not {count} x {points}")
    try:
        values = [float(l.split()[-1]) for l in rows[count * (points - 1):]]
    except (ValueError, IndexError):
        raise PartError("the state at rest holds a value that is not a number") from None
    state = {}
    for name, value in zip(names, values):
        m = re.fullmatch(r"v\((.+)\)", name)
        if m and not m.group(1).startswith("n.") and "#" not in m.group(1):
            state[m.group(1)] = value
    if not state:
        raise PartError("the state at rest holds no node")
    return state


def read_end_state(path):
    """The chip side's +endfile: {(word, bit): 0 or 1}. A line that is not three integers, or
    a value other than 0 and 1, raises PartError; so does an empty file."""
    state = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            try:
                w, b, v = (int(x) for x in line.split())
            except ValueError:
                raise PartError(f"{path}:{n}: not 'word bit value': {line.strip()!r}") from None
            if v not in (0, 1) or not (0 <= w < WORDS and 0 <= b < BITS):
                raise PartError(f"{path}:{n}: out of range: {line.strip()!r}")
            state[(w, b)] = v
    if not state:
        raise PartError(f"{path}: no cell in the end state")
    return state


def read_start_state(path):
    """The chip side's +icfile (.ic of Q and QB): {(word, bit): 0 or 1} for the cells it sets."""
    state = {}
    with open(path) as f:
        text = f.read()
    for w, b, v in re.findall(r"xrow(\d+)\.xc(\d+)_q\)=(\S+)", text):
        if v not in ("0", "{vdd}"):
            raise PartError(f"{path}: cell {w}/{b} starts at {v!r}")
        state[(int(w), int(b))] = 0 if v == "0" else 1
    return state


# ---- judging --------------------------------------------------------------------------

def wrong_cells(expected, figures, vdd, prefix):
    """Cells whose Q (figure PREFIX_W_B, volts) is on the wrong side of vdd/2.
    A cell of the expected state without its figure, or with the deck's preset -100 V,
    raises PartError."""
    wrong = 0
    for (w, b), bit in expected.items():
        name = f"{prefix}_{w}_{b}"
        if name not in figures or figures[name] < -10:
            raise PartError(f"no {name} (the Q of word {w} bit {b})")
        if (figures[name] > vdd / 2) != bool(bit):
            wrong += 1
    return wrong


def stored_errors(expected, figures, vdd):
    """Cells on the wrong side at the part's end (figures q_W_B)."""
    return wrong_cells(expected, figures, vdd, "q")


def key_errors(keys, figures, vdd):
    """Key pins on the wrong side at each sense edge (figures key_K_B) against the chip
    side's keys ({search: key}); a missing pin raises PartError."""
    wrong = 0
    for k, key in keys.items():
        for b in range(BITS):
            name = f"key_{k}_{b}"
            if name not in figures:
                raise PartError(f"no {name} (key pin {b} at sense edge {k})")
            if (figures[name] > vdd / 2) != bool((key >> b) & 1):
                wrong += 1
    return wrong


def margin_mv(expect, figures):
    """The worst signed sense margin, in mV, over every search and word.

    At word w's decision in search k (the first of its amplifier's outputs through half the
    supply) its line stands at gm and REF at gr. A word that
    must match needs gm above gr, one that must miss gm below: the margin is (gm - gr) or
    (gr - gm), negative when the inputs point the wrong way. expect is {search: flags}.
    """
    worst = None
    for k, flags in expect.items():
        for w in range(WORDS):
            gm, gr = f"gm_{k}_{w}", f"gr_{k}_{w}"
            if gm not in figures or gr not in figures:
                raise PartError(f"no {gm} or {gr} (word {w} at sense edge {k})")
            diff = figures[gm] - figures[gr]
            m = diff if (flags >> w) & 1 else -diff
            worst = m if worst is None else min(worst, m)
    if worst is None:
        raise PartError("no search to take a margin from")
    return 1e3 * worst


def ref_ratio(figures, search=1):
    """REF's fall over the mean fall of the 16 lines, from SE's rise to each amplifier's
    decision, in the given search (the base key: every word a one-bit miss)."""
    try:
        ref_fall = figures["ref_se"] - figures[f"gr_{search}_0"]
        falls = [figures[f"ml_se_{w}"] - figures[f"gm_{search}_{w}"] for w in range(WORDS)]
    except KeyError as e:
        raise PartError(f"no {e.args[0]} for the reference ratio") from None
    mean = sum(falls) / WORDS
    if mean <= 0:
        raise PartError(f"the lines did not fall in search {search} (mean {mean:.4f} V)")
    return ref_fall / mean


def bounce_offset_ps(nsearch, figures):
    """The largest |bounce step - sense edge| over the part's searches, in ps."""
    worst = 0.0
    for k in range(1, nsearch + 1):
        try:
            worst = max(worst, abs(figures[f"tbounce_{k}"] - figures[f"tsae_{k}"]))
        except KeyError as e:
            raise PartError(f"no {e.args[0]}") from None
    return 1e12 * worst


def combine(parts, ref_part=REF_PART):
    """The whole pattern's figures from the parts' (a list indexed by part): errors and
    searches add up, margin_mv is the smallest, bounce_offset_ps the largest, ref_ratio the
    reference part's. A part without one of them raises PartError."""
    if not parts:
        raise PartError("no parts")
    total = {"errors": 0.0, "searches": 0.0}
    margins, bounces = [], []
    for i, fig in enumerate(parts):
        for name in ("errors", "searches", "margin_mv", "bounce_offset_ps"):
            if name not in fig:
                raise PartError(f"part {i} printed no {name}")
        total["errors"] += fig["errors"]
        total["searches"] += fig["searches"]
        margins.append(fig["margin_mv"])
        bounces.append(fig["bounce_offset_ps"])
    if "ref_ratio" not in parts[ref_part]:
        raise PartError(f"part {ref_part} printed no ref_ratio")
    total["margin_mv"] = min(margins)
    total["bounce_offset_ps"] = max(bounces)
    total["ref_ratio"] = parts[ref_part]["ref_ratio"]
    return total


# ---- running --------------------------------------------------------------------------

def deck(root, title, body_file, header, netlist):
    """A deck: title, the corner's header and cells, then a bench file's body ($ROOT set)."""
    with open(os.path.join(root, "benches", body_file)) as f:
        body = f.read().replace("$ROOT", root)
    _, _, rest = body.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def typical_devices(header_text):
    """The corner's header with its MOS sections at their typical devices."""
    text, count = re.subn(r"(cornerMOS(?:lv|hv)\.lib)\s+mos_\w+", r"\1 mos_tt", header_text)
    if count == 0:
        raise PartError("the corner's header names no MOS corner section")
    return text


def cell_node(w, b, side="q"):
    """A cell's stored node in the flattened extraction of the drawn rows."""
    return f"xcore.xrow{w}.xc{b}_{side}"


def card(name, state):
    """A .nodeset or .ic card of {node: volts}, six nodes a line."""
    items = [f"v({n})={v:.6g}" for n, v in sorted(state.items())]
    return "\n".join((f"{name} " if i == 0 else "+ ") + " ".join(items[i:i + 6])
                     for i in range(0, len(items), 6)) + "\n"


def rest_guess(vdd):
    """The rest deck's start, as a .ic: every cell at 0, as nothing has written it yet."""
    cells = {}
    for w in range(WORDS):
        for b in range(BITS):
            cells[cell_node(w, b)], cells[cell_node(w, b, "qb")] = 0.0, vdd
    return card(".ic", cells)


def solve_rest(root, rundir, header, netlist, vdd):
    """The state at rest, {node: volts}: the parts' .nodeset, settled from every cell at 0 on
    the typical devices at the corner's supply (benches/function_rest.sp says why)."""
    rdir = os.path.join(rundir, "rest")
    os.makedirs(rdir, exist_ok=True)
    with open(header) as f:
        typical = typical_devices(f.read())
    with open(os.path.join(rdir, "header.spice"), "w") as f:
        f.write(typical)
    with open(os.path.join(rdir, "guess.inc"), "w") as f:
        f.write("* GENERATED by scripts/function_run.py: the state at rest's start\n")
        f.write(rest_guess(vdd))
    with open(os.path.join(rdir, "run.sp"), "w") as f:
        f.write(deck(root, "apacam function bench, the state at rest", "function_rest.sp",
                     os.path.join(rdir, "header.spice"), netlist))
    with open(os.path.join(rdir, "run.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=rdir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    raw = os.path.join(rdir, "rest.raw")
    if rc != 0 or not os.path.isfile(raw):
        raise PartError(f"the state at rest was not solved (code {rc}); log in {rdir}/run.log")
    with open(raw) as f:
        return parse_rest(f.read())


def start_lines(rest, start, vdd):
    """A part's start: a .nodeset of every node at rest and a .ic of each cell's Q and QB at its
    stored bit (a cell that nothing has written yet starts at 0). From that guess the part's
    operating point converges in a few Newton steps."""
    cells = {}
    for w in range(WORDS):
        for b in range(BITS):
            bit = start.get((w, b), 0)
            q, qb = cell_node(w, b), cell_node(w, b, "qb")
            if q not in rest or qb not in rest:
                raise PartError(f"the state at rest has no {q} or {qb}")
            cells[q], cells[qb] = (vdd, 0.0) if bit else (0.0, vdd)
    guess = {n: v for n, v in rest.items() if n not in cells}
    return card(".nodeset", guess) + card(".ic", cells)


def prepare(root, rundir, part, header, netlist, rest, vdd):
    """Write one part's deck and part.inc; return its folder and the chip side's record."""
    vvp = os.path.join(root, "build", f"function_tb_p{part}.vvp")
    if not os.path.isfile(vvp):
        raise PartError(f"{vvp} is missing (make rtl)")
    pdir = os.path.join(rundir, f"part{part}")
    os.makedirs(pdir, exist_ok=True)
    ic, end = os.path.join(pdir, "ic.inc"), os.path.join(pdir, "end_state.txt")
    res = subprocess.run(["vvp", "-n", vvp, f"+icfile={ic}", f"+endfile={end}"],
                         capture_output=True, text=True)
    info = parse_figures(res.stdout)
    if res.returncode != 0 or "part_cycles" not in info or "part_searches" not in info:
        raise PartError(f"part {part}: the chip side did not give its record:\n{res.stdout}{res.stderr}")
    nsearch = int(info["part_searches"])
    try:
        expect = {k: int(info[f"part_expect_{k}"]) for k in range(1, nsearch + 1)}
        keys = {k: int(info[f"part_key_{k}"]) for k in range(1, nsearch + 1)}
    except KeyError as e:
        raise PartError(f"part {part}: the chip side printed no {e.args[0]}") from None
    start = read_start_state(ic)
    final = read_end_state(end)
    tstop_ns = 10 * int(info["part_cycles"]) + 25  # first edge at 10 ns, the last check, 15 ns
    with open(os.path.join(pdir, "start.inc"), "w") as f:
        f.write(f"* GENERATED by scripts/function_run.py: part {part}'s state at its start\n")
        f.write(start_lines(rest, start, vdd))
    with open(os.path.join(pdir, "part.inc"), "w") as f:
        f.write(f"* GENERATED by scripts/function_run.py: part {part} of the function bench\n")
        f.write(f'.model tbmodel d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=100p\n')
        f.write(".include start.inc\n")
        f.write(f".csparam tstop={tstop_ns}e-9\n")
        f.write(f".csparam nsearch={nsearch}\n")
        f.write(f".csparam refratio={1 if part == REF_PART else 0}\n")
        f.write("* every cell's Q: the deck prints it at the first time point, and 1 ns before the end\n")
        for w in range(WORDS):
            for b in range(BITS):
                f.write(f".save v({cell_node(w, b)})\n")
        for (w, b) in sorted(final):
            f.write(f".meas tran q_{w}_{b} find v({cell_node(w, b)}) at={tstop_ns - 1}e-9\n")
    with open(os.path.join(pdir, "run.sp"), "w") as f:
        f.write(deck(root, f"apacam function bench, part {part}", "function.sp", header, netlist))
    full_start = {(w, b): start.get((w, b), 0) for w in range(WORDS) for b in range(BITS)}
    return pdir, {"start": full_start, "final": final, "expect": expect, "keys": keys,
                  "nsearch": nsearch}


def judge(part, record, fig, vdd):
    """One part's figures from its log's values and the chip side's record."""
    if fig.get("part_done") != 1.0:
        raise PartError(f"part {part} did not reach its end")
    started = wrong_cells(record["start"], fig, vdd, "qs")
    if started:
        raise PartError(f"part {part}: {started} cells did not start as loaded")
    for name in ("errors", "searches"):
        if name not in fig:
            raise PartError(f"part {part}: the chip side printed no {name}")
    out = {"errors": fig["errors"], "searches": fig["searches"]}
    wrong_keys = key_errors(record["keys"], fig, vdd)
    if wrong_keys:
        raise PartError(f"part {part}: {wrong_keys} key pins were not the chip side's key at SAE")
    out["stored_errors"] = stored_errors(record["final"], fig, vdd)
    out["margin_mv"] = margin_mv(record["expect"], fig)
    out["bounce_offset_ps"] = bounce_offset_ps(record["nsearch"], fig)
    if part == REF_PART:
        out["ref_ratio"] = ref_ratio(fig)
    return out


def main():
    root = os.getcwd()
    try:
        rundir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"error: {e.args[0]} is not set: run this as signoff's function bench", file=sys.stderr)
        return 2
    except ValueError:
        print("error: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        rest = solve_rest(root, rundir, header, netlist, vdd)
        print(f"function: state at rest solved in {time.monotonic() - start:.0f} s")
        prepared = [prepare(root, rundir, p, header, netlist, rest, vdd) for p in range(NPARTS)]
    except PartError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    procs = []
    for pdir, _ in prepared:
        log = open(os.path.join(pdir, "run.log"), "w")
        procs.append((subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=pdir, stdout=log,
                                       stderr=subprocess.STDOUT), log, time.monotonic()))
    parts, failed = [], []
    for i, (proc, log, t0) in enumerate(procs):
        rc = proc.wait()
        log.close()
        pdir, record = prepared[i]
        with open(os.path.join(pdir, "run.log")) as f:
            fig = parse_figures(f.read())
        print(f"function: part {i} ended with code {rc} after {time.monotonic() - t0:.0f} s")
        try:
            if rc != 0:
                raise PartError(f"part {i} stopped with code {rc}")
            parts.append(judge(i, record, fig, vdd))
        except PartError as e:
            print(f"error: {e}; log in {pdir}/run.log", file=sys.stderr)
            failed.append(i)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"function: {time.monotonic() - start:.0f} s, {cpu.ru_utime + cpu.ru_stime:.0f} CPU s")
    if failed:
        print(f"error: parts {failed} failed", file=sys.stderr)
        return 1
    try:
        total = combine(parts)
    except PartError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    stored = sum(int(p["stored_errors"]) for p in parts)
    print(f"stored_errors = {stored}")
    print(f"errors = {int(total['errors']) + stored}")
    print(f"searches = {int(total['searches'])}")
    print(f"margin_mv = {total['margin_mv']:.2f}")
    print(f"ref_ratio = {total['ref_ratio']:.4f}")
    print(f"bounce_offset_ps = {total['bounce_offset_ps']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
