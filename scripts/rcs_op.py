"""The read source's operating points (benches/own/rcs_op.sp) at five MOS corners and -40, 27, 125 C.

Runs the deck once per corner and temperature, each in its own folder under build/rcs_op/, and prints one
table row per supply: the loop node D, PG, PC, A, a mirror unit's drain M2S, the output node X2 (V), I2
over the reference's current (7 by design) and the supply current without iref's own (uA).
`make rcs-op`; tests/test_rcs.py holds the tt, 27 C row against the hand values."""

import re
import sys

from kulref.sweep import ROOT, SpiceError, run_raw, sub_once

DECK = ROOT / "benches" / "own" / "rcs_op.sp"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
LINE = re.compile(r"^vdd (\S+): d = (\S+) pg = (\S+) pc = (\S+) a = (\S+) m2s = (\S+) x2 = (\S+) "
                  r"ratio = (\S+) idd_ua = (\S+)$", re.M)
FIELDS = ("d", "pg", "pc", "a", "m2s", "x2", "ratio", "idd_ua")


def operating_points(corner, temp):
    """{vdd: {field: value}} for one corner and temperature; refuses a deck that printed no row or a
    row that is not three supplies of numbers."""
    text = DECK.read_text()
    text = sub_once(r"^\.lib cornerMOShv\.lib mos_tt$", lambda m: f".lib cornerMOShv.lib mos_{corner}", text,
                    "MOS library", "rcs_op.sp")
    text = sub_once(r"^\.include \.\./\.\./cells/rcs/rcs\.spice$",
                    lambda m: f".include {ROOT / 'cells' / 'rcs' / 'rcs.spice'}", text, "the cell's include", "rcs_op.sp")
    text = f"* rcs_op {corner} {temp} C\n.temp {temp}\n" + text
    out = run_raw(text, ROOT / "build" / "rcs_op" / f"{corner}_{temp}", kit=True)
    rows = {}
    for m in LINE.finditer(out):
        try:
            rows[float(m.group(1))] = dict(zip(FIELDS, (float(x) for x in m.groups()[1:])))
        except ValueError as e:
            raise SpiceError(f"rcs_op {corner} {temp} C: not a number in `{m.group(0)}`") from e
    if sorted(rows) != [3.0, 3.3, 3.6]:
        raise SpiceError(f"rcs_op {corner} {temp} C: printed the supplies {sorted(rows)}, not 3.0, 3.3, 3.6")
    return rows


def main():
    print("| corner | T (C) | VDD (V) | D (V) | PG (V) | PC (V) | A (V) | M2S (V) | X2 (V) | I2 / I(iref) | I(VDD) w/o iref (uA) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for temp in TEMPS:
            for vdd, r in operating_points(corner, temp).items():
                print(f"| {corner} | {temp} | {vdd:.1f} | {r['d']:.3f} | {r['pg']:.3f} | {r['pc']:.3f} | {r['a']:.3f} | "
                      f"{r['m2s']:.3f} | {r['x2']:.3f} | {r['ratio']:.5f} | {r['idd_ua']:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
