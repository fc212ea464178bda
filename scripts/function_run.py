#!/usr/bin/env python3
"""The function bench, split into parts that run side by side (architecture 4.5).

Run by signoff as the command of bench "function", from the project's root, once for each
corner and sample; it reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD. For
each part P of benches/function_tb.sv (built by the Makefile as build/function_tb_pP.vvp) it:
  1. runs the chip side alone with +icfile and +endfile: the array's state at the part's start
     (a .ic line), the state the part must leave, the part's length in cycles and its number
     of searches;
  2. writes SIGNOFF_DIR/partP/run.sp: the signoff header and cells, then benches/function.sp
     ($ROOT replaced), and part.inc beside it (the d_cosim model, the .ic, the .csparam lines
     and a .meas of every written cell's Q at the part's end);
  3. runs ngspice on it, then counts the cells whose Q at the end is on the wrong side of VDD/2
     (stored_errors): each part starts from the state that the pattern should have left, so a
     write that failed inside a part would otherwise go unseen by the parts after it.
All parts start together; then it prints the bench's figures over the whole pattern: errors
(wrong flag, hit and address bits, plus stored_errors) and searches, summed; margin_mv (the
worst part's) and ref_ratio (from the part with the base-key search). It exits non-zero when a
part fails to run or to print a figure.
"""
import os
import re
import subprocess
import sys
import time

NPARTS = 6
REF_PART = 0          # the part that holds the base-key search (16 one-bit misses)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PartError(Exception):
    """A part that did not run, or did not print what it must."""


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


def combine(parts, ref_part=REF_PART):
    """The whole pattern's figures from the parts' figures (a list indexed by part).

    errors and searches add up; margin_mv is the smallest of the parts'; ref_ratio is the
    reference part's. A part that lacks errors, searches or margin_mv, or a reference part
    without ref_ratio, raises PartError.
    """
    if not parts:
        raise PartError("no parts")
    total = {"errors": 0.0, "searches": 0.0}
    margin = None
    for i, fig in enumerate(parts):
        for name in ("errors", "searches", "margin_mv"):
            if name not in fig:
                raise PartError(f"part {i} printed no {name}")
        total["errors"] += fig["errors"]
        total["searches"] += fig["searches"]
        margin = fig["margin_mv"] if margin is None else min(margin, fig["margin_mv"])
    if "ref_ratio" not in parts[ref_part]:
        raise PartError(f"part {ref_part} printed no ref_ratio")
    total["margin_mv"] = margin
    total["ref_ratio"] = parts[ref_part]["ref_ratio"]
    return total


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
            if v not in (0, 1) or not (0 <= w < 16 and 0 <= b < 16):
                raise PartError(f"{path}:{n}: out of range: {line.strip()!r}")
            state[(w, b)] = v
    if not state:
        raise PartError(f"{path}: no cell in the end state")
    return state


def stored_errors(expected, figures, vdd):
    """Cells whose Q at the part's end (figure q_W_B, volts) is on the wrong side of vdd/2.
    A cell of the expected state without its figure raises PartError."""
    wrong = 0
    for (w, b), bit in expected.items():
        name = f"q_{w}_{b}"
        if name not in figures:
            raise PartError(f"no {name} (the Q of word {w} bit {b} at the part's end)")
        if (figures[name] > vdd / 2) != bool(bit):
            wrong += 1
    return wrong


def prepare(root, rundir, part, header, netlist):
    """Write one part's deck and part.inc; return the part's folder."""
    vvp = os.path.join(root, "build", f"function_tb_p{part}.vvp")
    if not os.path.isfile(vvp):
        raise PartError(f"{vvp} is missing (make rtl)")
    pdir = os.path.join(rundir, f"part{part}")
    os.makedirs(pdir, exist_ok=True)
    ic = os.path.join(pdir, "ic.inc")
    end = os.path.join(pdir, "end_state.txt")
    res = subprocess.run(["vvp", "-n", vvp, f"+icfile={ic}", f"+endfile={end}"],
                         capture_output=True, text=True)
    info = parse_figures(res.stdout)
    if res.returncode != 0 or "part_cycles" not in info or "part_searches" not in info:
        raise PartError(f"part {part}: the chip side did not give its state:\n{res.stdout}{res.stderr}")
    cycles, searches = int(info["part_cycles"]), int(info["part_searches"])
    tstop_ns = 10 * cycles + 25  # first rising edge at 10 ns, then the last check's edge and 15 ns
    expected = read_end_state(end)
    with open(os.path.join(pdir, "part.inc"), "w") as f:
        f.write(f"* GENERATED by scripts/function_run.py: part {part} of the function bench\n")
        f.write(f'.model tbmodel d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=100p\n')
        f.write(".include ic.inc\n")
        f.write(f".csparam tstop={tstop_ns}e-9\n")
        f.write(f".csparam nsearch={searches}\n")
        f.write(f".csparam refratio={1 if part == REF_PART else 0}\n")
        # 1 ns before the stop: the last time point may fall short of tstop by rounding, and
        # a find at tstop is then out of the interval (seen in part 5 at tt)
        f.write("* every written cell's Q 1 ns before the part's end (compared with end_state.txt)\n")
        for (w, b) in sorted(expected):
            f.write(f".save v(xcore.xrow{w}.xc{b}.q)\n")
            f.write(f".meas tran q_{w}_{b} find v(xcore.xrow{w}.xc{b}.q) at={tstop_ns - 1}e-9\n")
    with open(os.path.join(root, "benches", "function.sp")) as f:
        body = f.read().replace("$ROOT", root)
    title, _, rest = body.partition("\n")
    with open(os.path.join(pdir, "run.sp"), "w") as f:
        f.write(f"{title} (part {part})\n.include {header}\n.include {netlist}\n{rest}")
    return pdir, expected


def main():
    root = os.getcwd()
    try:
        rundir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        print(f"error: {e.args[0]} is not set: run this as signoff's function bench", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        prepared = [prepare(root, rundir, p, header, netlist) for p in range(NPARTS)]
    except (KeyError, ValueError):
        print("error: SIGNOFF_VDD is not set or not a number", file=sys.stderr)
        return 2
    except PartError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    dirs = [d for d, _ in prepared]
    start = time.monotonic()
    procs = []
    for d in dirs:
        log = open(os.path.join(d, "run.log"), "w")
        procs.append((subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=d, stdout=log,
                                       stderr=subprocess.STDOUT), log, time.monotonic()))
    parts, failed = [], []
    for i, (proc, log, t0) in enumerate(procs):
        rc = proc.wait()
        log.close()
        with open(os.path.join(dirs[i], "run.log")) as f:
            text = f.read()
        print(f"function: part {i} ended with code {rc} after {time.monotonic() - t0:.0f} s")
        fig = parse_figures(text)
        if rc != 0:
            failed.append(i)
        else:
            try:
                fig["stored_errors"] = stored_errors(prepared[i][1], fig, vdd)
            except PartError as e:
                print(f"error: part {i}: {e}", file=sys.stderr)
                failed.append(i)
        parts.append(fig)
    print(f"function: all parts took {time.monotonic() - start:.0f} s")
    if failed:
        print(f"error: parts {failed} failed; logs in {rundir}/partN/run.log", file=sys.stderr)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
