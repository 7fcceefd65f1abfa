"""Pelgrom plot of the ABBA pairs: sigma(delta Vgs) against 1/sqrt(W L), from a signoff run.

Reads the spec values that `signoff run signoff/primitives.toml` leaves in
build/signoff/primitives/spec/values.csv (mean -/+ 3 sigma of each pair row at each corner, 40
samples), writes docs/pelgrom.png and prints the table. The run is named on the command line:

    python3 scripts/pelgrom.py --run "signoff run signoff/primitives.toml, commit abc1234, 2026-12-22"

The lines are the kit's mismatch model (sg13g2_moshv_mismatch.lib): sigma(delta Vt) = sqrt(2) A_VT /
sqrt(W L), A_VT = 7 mV um (sg13_hv_nmos) and 4.5 mV um (sg13_hv_pmos); the beta and W, L terms add
about 1 % (nmos) and 5 % (pmos) at these gm/Id (signoff/primitives.toml, the pair rows' derivation).
"""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"pair_n1": ("nmos", 1.0), "pair_n8": ("nmos", 8.0), "pair_n64": ("nmos", 64.0), "pair_p8": ("pmos", 8.0)}
A_VT = {"nmos": 7.0, "pmos": 4.5}   # mV um
CORNERS = ("tt", "slow_hot", "fast_cold")


def read(path):
    """{(cell, corner): sigma in mV} from the spec values (two lines per row and corner: mean -/+ 3 sigma)."""
    bounds = {}
    with open(path, newline="") as f:
        for line in csv.DictReader(f):
            row = line["row"]
            if not row.startswith("pair_") or not row.endswith("_dvgs"):
                continue
            cell = row[: -len("_dvgs")]
            corner = line["where"].split(",")[0].strip()
            bounds.setdefault((cell, corner), []).append(float(line["value"]))
    sigma = {}
    for key, values in bounds.items():
        if len(values) != 2:
            raise ValueError(f"{path}: {key} has {len(values)} values, not mean - 3 sigma and mean + 3 sigma")
        sigma[key] = (max(values) - min(values)) / 6
    missing = [(c, k) for c in CELLS for k in CORNERS if (c, k) not in sigma]
    if missing:
        raise ValueError(f"{path}: no values for {missing}")
    return sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", default=str(ROOT / "build/signoff/primitives/spec/values.csv"))
    parser.add_argument("--out", default=str(ROOT / "docs/pelgrom.png"))
    parser.add_argument("--run", required=True, help="the run that made the values, for the plot's title")
    args = parser.parse_args(argv)
    sigma = read(args.values)
    print("cell       device  A um2  1/sqrt(A)  sigma tt  slow_hot  fast_cold  model dVt (mV)")
    for cell, (kind, area) in CELLS.items():
        s = [sigma[(cell, k)] for k in CORNERS]
        model = math.sqrt(2) * A_VT[kind] / math.sqrt(area)
        print(f"{cell:10} {kind:6} {area:6g} {1 / math.sqrt(area):9.3f}  " + "  ".join(f"{v:8.3f}" for v in s) + f"  {model:8.3f}")
    import matplotlib  # the plot extra of pyproject.toml (make pelgrom installs it)
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4.2), dpi=120)
    marks = {"tt": "o", "slow_hot": "s", "fast_cold": "^"}
    for kind, colour in (("nmos", "tab:blue"), ("pmos", "tab:red")):
        cells = [c for c, (k, _) in CELLS.items() if k == kind]
        for corner in CORNERS:
            xs = [1 / math.sqrt(CELLS[c][1]) for c in cells]
            ys = [sigma[(c, corner)] for c in cells]
            ax.plot(xs, ys, marks[corner], color=colour, label=f"sg13_hv_{kind}, {corner}")
        x = [0, 1.05]
        ax.plot(x, [math.sqrt(2) * A_VT[kind] * v for v in x], "-", color=colour, lw=0.8,
                label=f"kit model, sqrt(2) x {A_VT[kind]:g} mV um / sqrt(WL)")
    ax.set_xlabel("1 / sqrt(W L) of one device (1/um)")
    ax.set_ylabel("sigma(delta Vgs) (mV)")
    ax.set_xlim(0, 1.05)
    ax.set_ylim(0, None)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"ABBA pairs, extracted, 40 samples a corner\n{args.run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
