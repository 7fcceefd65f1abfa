"""The whole read at every crossing of the specification's ranges (docs/wholeread.md).

    python3 scripts/read_crossings.py --template DIR [--jobs N] [--cells l085,h085] [--out FILE]

DIR is a run folder of the whole-read bench that signoff wrote (`signoff sim signoff/readpath.toml
wholeread --corner fast_hot --samples 0 --out OUT` leaves OUT/spec/wholeread/fast_hot with run.sp,
cells.spice and OUT/spice/.spiceinit). Each crossing is that deck with its MOS, resistor and capacitor
corner, temperature, supply and BSEL code put in, run in a folder of its own by ngspice with one
thread, nominal die. The crossings: MOS tt ss ff sf fs (resistors and capacitors wcs at ss, bcs at ff,
typical otherwise), VDD 3.0 and 3.6 V, and each band's edges with the band's code (an edge shared
by two bands in either code); and tt, 27 C, 3.3 V in code 0. Prints one line a crossing and read, then
the least margin of each state and where it lies; a run that fails or prints no margin fails the
whole study (exit 1).
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MOS = ("tt", "ss", "ff", "sf", "fs")
RC = {"ss": "wcs", "ff": "bcs"}
DIO = {"ss": "ss", "ff": "ff"}
VDDS = (3.0, 3.6)
# (temperature in C, BSEL code): the bands of kulref/analysis/bsel_table.txt at their edges
TEMP_CODES = ((-40, 0), (40, 0), (40, 1), (85, 1), (85, 2), (110, 2), (110, 3), (125, 3))
# and the specification's typical corner
CELLS = ("l085", "l100", "l115", "h085", "h100", "h115")
MARGIN = re.compile(r"^margin_(\w+?)_mv = (\S+)$", re.M)
HOLD = re.compile(r"^hold_(\w+?)_mv = (\S+)$", re.M)


def crossings():
    return [("tt", 27, 3.3, 0)] + [(m, t, v, k) for m in MOS for t, k in TEMP_CODES for v in VDDS]


def deck_for(template, mos, temp, vdd, code, cells):
    """The template deck with one crossing put in, its reads cut to `cells` (the deck's loop runs over
    cell indices, 1 to 6 in the order of CELLS); refuses a template that lacks a line it must change."""
    rc = RC.get(mos, "typ")
    subs = [(r"(cornerMOS[lh]v\.lib) mos_\w+", rf"\1 mos_{mos}"),
            (r"(cornerRES\.lib) res_\w+", rf"\1 res_{rc}"),
            (r"(cornerCAP\.lib) cap_\w+", rf"\1 cap_{rc}"),
            (r"(cornerDIO\.lib) dio_\w+", rf"\1 dio_{DIO.get(mos, 'tt')}"),
            (r"^\.temp \S+$", f".temp {temp:g}"),
            (r"^(\s*)foreach ks .*$", r"\1foreach ks " + " ".join(str(CELLS.index(c) + 1) for c in cells))]
    text = template
    for pattern, repl in subs:
        text, n = re.subn(pattern, repl, text, flags=re.M)
        if n == 0:
            raise ValueError(f"template: no line matches {pattern!r}")
    if not re.search(r"^\.end\s*$", text, re.M):
        raise ValueError("template: no .end line")
    # later .param lines win: the supply and the code after signoff's own
    return re.sub(r"^\.end\s*$", f".param vdd={vdd:g}\n.param bsel={code}\n.end", text, count=1, flags=re.M)


def parse(log, cells):
    """{cell: (margin mV, hold mV)} from a run's log; a cell missing or unparsed is an error."""
    margins = {c: v for c, v in MARGIN.findall(log)}
    holds = {c: v for c, v in HOLD.findall(log)}
    out = {}
    for c in cells:
        if c not in margins or c not in holds:
            raise ValueError(f"no margin or hold error printed for cell {c}")
        try:
            out[c] = (float(margins[c]), float(holds[c]))
        except ValueError:
            raise ValueError(f"cell {c}: unparsed figure {margins[c]!r} / {holds[c]!r}") from None
    return out


def least(results, state):
    """(margin, crossing, cell) with the least margin of a state ('l' or 'h') over results
    {crossing: {cell: (margin, hold)}}; the first of equal ones in order."""
    best = None
    for key, cells in results.items():
        for cell, (m, _) in cells.items():
            if cell.startswith(state) and (best is None or m < best[0]):
                best = (m, key, cell)
    if best is None:
        raise ValueError(f"no read of state {state!r}")
    return best


def run_one(template, spiceinit, work, key, cells):
    mos, temp, vdd, code = key
    d = work / f"{mos}_{temp:g}C_{vdd:g}V_b{code}"
    d.mkdir(parents=True, exist_ok=True)
    (d / "run.sp").write_text(deck_for(template.read_text(), mos, temp, vdd, code, cells))
    shutil.copy(template.parent / "cells.spice", d / "cells.spice")
    shutil.copy(spiceinit, d / ".spiceinit")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True,
                       env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    (d / "run.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"{d.name}: ngspice exit {p.returncode}")
    return key, parse(p.stdout, cells)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--template", required=True, type=Path, help="a wholeread run folder from signoff sim")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--work", type=Path, default=Path("build/read_crossings"))
    ap.add_argument("--out", type=Path)
    args = ap.parse_args(argv)
    cells = [c for c in args.cells.split(",") if c]
    bad = [c for c in cells if c not in CELLS]
    if bad or not cells:
        ap.error(f"--cells: each of {', '.join(CELLS)}")
    template = args.template / "run.sp"
    spiceinit = args.template.parent.parent.parent / "spice" / ".spiceinit"
    for f in (template, args.template / "cells.spice", spiceinit):
        if not f.is_file():
            print(f"read_crossings: {f} is missing", file=sys.stderr)
            return 1
    results = {}
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            for key, cellres in pool.map(lambda k: run_one(template, spiceinit, args.work, k, cells), crossings()):
                results[key] = cellres
    except (RuntimeError, ValueError) as err:
        print(f"read_crossings: {err}", file=sys.stderr)
        return 1
    lines = ["# Generated by `python3 scripts/read_crossings.py` (docs/wholeread.md); do not edit, rerun it.",
             "# mos temp_c vdd_v bsel cell margin_mv hold_mv"]
    for (mos, temp, vdd, code), cellres in results.items():
        for cell, (m, h) in cellres.items():
            lines.append(f"{mos} {temp:g} {vdd:g} {code} {cell} {m:.3f} {h:.3f}")
    for state, name in (("l", "low"), ("h", "high")):
        if any(c.startswith(state) for c in cells):
            m, (mos, temp, vdd, code), cell = least(results, state)
            lines.append(f"# least {name}: {m:.3f} mV, {cell} at {mos} {temp:g} C {vdd:g} V BSEL {code}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
