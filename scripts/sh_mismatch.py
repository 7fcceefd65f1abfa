"""The hold error of cells/sh and of variants of it under the kit's mismatch: mean and 3 sigma a corner.

python3 scripts/sh_mismatch.py [--samples 24] [--jobs 2] [--variant NAME ...] [--candidates]
Runs benches/own/sh_hold.sp with the kit's mismatch libraries (seeds 1..N) in build/sh_mismatch/;
--candidates runs benches/own/sh_candidates.sp so instead, at tt.
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/own/sh_hold.sp"
CANDIDATES = ROOT / "benches/own/sh_candidates.sp"
CELL = ROOT / "cells/sh/sh.spice"
RUNS = ROOT / "build/sh_mismatch"
CORNERS = {"tt": ("tt", "cap_typ", 27, 3.3), "slow_hot": ("ss", "cap_wcs", 125, 3.0),
           "fast_cold": ("ff", "cap_bcs", -40, 3.6)}
# each variant: (pattern, replacement) pairs applied to cells/sh/sh.spice
VARIANTS = {
    "drawn": [],
    "c1_200f": [(r"cap_cmim w=7u l=7u m=4", "cap_cmim w=5.7u l=5.7u m=4")],
    "top_without_mismatch": [(r"^(XMT .*ng=2)$", r"\1 mm_ok=0")],
    "bottom_without_mismatch": [(r"^(XMB .*ng=1)$", r"\1 mm_ok=0")],
}
NAMES = ("hold_error_mv", "gb_off_ns", "gt_off_ns", "gb_on_ns")


def variant_cell(name, folder):
    text = CELL.read_text()
    for pattern, repl in VARIANTS[name]:
        text, n = re.subn(pattern, repl, text, flags=re.M)
        if n != 1:
            raise SystemExit(f"variant {name}: {pattern!r} matched {n} lines of {CELL.name}, not one")
    path = folder / f"sh_{name}.spice"
    path.write_text(text)
    return path


def deck(cell, corner, seed, source=DECK):
    mos, cap, temp, vdd = CORNERS[corner]
    text = source.read_text()
    subs = [(r"mos_tt$", f"mos_{mos}_mismatch"), (r"cap_typ$", f"{cap}_mismatch"),
            (r"^\.temp 27$", f".temp {temp}\n.options seed={seed}"), (r"^\.param vdd=3\.3", f".param vdd={vdd}"),
            (r"^\.include .*sh\.spice$", f".include {cell}")]
    if cell is None:
        subs.pop()
    for pattern, repl in subs:
        text, n = re.subn(pattern, repl, text, flags=re.M)
        if n != 1:
            raise SystemExit(f"{DECK.name}: {pattern!r} matched {n} lines, not one")
    return text


def run(path, names=NAMES):
    env = dict(os.environ, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=env, capture_output=True,
                         text=True, timeout=300).stdout
    values = dict(re.findall(r"^(\w+) = (\S+)$", out, flags=re.M))
    missing = [k for k in names if k not in values]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)} in ngspice's output")
    return {k: float(values[k]) for k in names}


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--samples", type=int, default=24)
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--variant", nargs="*", default=list(VARIANTS), choices=list(VARIANTS))
    p.add_argument("--candidates", action="store_true")
    args = p.parse_args(argv)
    if args.samples < 2:
        p.error("--samples: 2 or more")
    shutil.rmtree(RUNS, ignore_errors=True)
    RUNS.mkdir(parents=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, RUNS / ".spiceinit")
    if args.candidates:
        return candidates(args)
    jobs = []
    for name in args.variant:
        cell = variant_cell(name, RUNS)
        for corner in CORNERS:
            for seed in range(1, args.samples + 1):
                path = RUNS / f"{name}_{corner}_{seed}.sp"
                path.write_text(deck(cell, corner, seed))
                jobs.append((name, corner, path))
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: (job[0], job[1], run(job[2])), jobs))
    print("| variant | corner | samples | hold error mean (mV) | 3 sigma (mV) | bottom switch off (ns) | top switch off (ns) | bottom switch on (ns) |")
    print("|---|---|---|---|---|---|---|---|")
    for name in args.variant:
        for corner in CORNERS:
            rows = [r for n, c, r in results if n == name and c == corner]
            hold = np.array([r["hold_error_mv"] for r in rows])
            edges = [np.mean([r[k] for r in rows]) for k in NAMES[1:]]
            print(f"| {name} | {corner} | {len(rows)} | {hold.mean():+.3f} | {3 * hold.std(ddof=1):.3f} | "
                  + " | ".join(f"{e:.2f}" for e in edges) + " |")


def candidates(args):
    names = tuple(f"hold_{c}_mv" for c in "abcde")
    paths = []
    for seed in range(1, args.samples + 1):
        path = RUNS / f"candidates_{seed}.sp"
        path.write_text(deck(None, "tt", seed, CANDIDATES))
        paths.append(path)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda path: run(path, names), paths))
    print("| candidate | samples | hold error mean (mV) | 3 sigma (mV) |")
    print("|---|---|---|---|")
    for k in names:
        hold = np.array([r[k] for r in results])
        print(f"| {k[5]} | {len(hold)} | {hold.mean():+.3f} | {3 * hold.std(ddof=1):.3f} |")


if __name__ == "__main__":
    sys.exit(main())
