"""The independent beta sweep (architecture section 8.4), and the ngspice runner the tests share.

    python3 -m kulref.sweep

runs benches/own/beta_sweep.sp (MTJ model, R_T = 917 ohm) and benches/own/beta_sweep_nmos.sp (the
sg13_hv_nmos access device in place of R_T), each in build/sweep/<deck>/, and prints every name = value
line the deck must print, prefixed by `resistor.` or `nmos.`. It exits non-zero if build/osdi/mtj.osdi
is missing (make osdi), if ngspice fails or prints an error, or if a name is missing or not a number.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "osdi" / "mtj.osdi"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# prefix: (deck, the names it must print, needs the kit's models)
DECKS = {
    "resistor": ("benches/own/beta_sweep.sp",
                 ["beta_equal", "sm1_mv", "sm0_mv", "i1_ua", "nflipped"], False),
    "nmos": ("benches/own/beta_sweep_nmos.sp",
             ["beta_equal", "sm1_mv", "sm0_mv", "rt_i1", "rt_i2", "beta_equal_917",
              "dbeta_pct", "dsm1_mv", "dsm0_mv", "nflipped"], True),
    "bl": ("benches/own/bl_discharge.sp",
           ["vbl0_v", "peak_float_ua", "peak_dis_ua", "hand_ua", "imax_ua", "nflipped"], True),
    "cstring": ("benches/own/compensated_string.sp",
                ["a_12ns_pct", "b_12ns_pct", "c_12ns_pct", "a_dc_pct", "b_dc_pct", "c_dc_pct"], True),
}

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class SpiceError(RuntimeError):
    """ngspice did not run, or did not print what the deck promises."""


def parse(text, names):
    """The name = value lines of an ngspice run (the last of each name), as floats, for `names`."""
    found = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m:
            found[m.group(1)] = m.group(2)
    out = {}
    for name in names:
        if name not in found:
            raise SpiceError(f"ngspice printed no `{name} = value`")
        try:
            value = float(found[name])
        except ValueError:
            raise SpiceError(f"ngspice printed `{name} = {found[name]}`, not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"ngspice printed `{name} = {found[name]}`")
        out[name] = value
    return out


def run(deck, folder, names, kit=False, osdi=OSDI, timeout=600):
    """Run one deck (a path, or the deck's text) with ngspice -b in its own folder under build/.

    The folder is emptied first and gets a .spiceinit: the kit's (if `kit`) and the osdi line of
    the MTJ model. Returns {name: float}; raises SpiceError on any failure.
    """
    return parse(run_raw(deck, folder, kit, osdi, timeout), names)


def run_raw(deck, folder, kit=False, osdi=OSDI, timeout=600):
    """As run(), but returns what ngspice printed on its standard output, unparsed."""
    folder = Path(folder).resolve()
    if ROOT / "build" not in folder.parents:
        raise SpiceError(f"{folder}: run folders live under {ROOT / 'build'}")
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise SpiceError(f"{osdi} is missing: run `make osdi`")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    init = KIT_SPICEINIT.read_text() if kit else ""
    (folder / ".spiceinit").write_text(init + f"\nosdi '{osdi}'\n")
    if isinstance(deck, Path):
        text = (ROOT / deck).read_text()
    else:
        text = deck
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, text=True,
                          capture_output=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if proc.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed (exit {proc.returncode}) in {folder}: "
                         + "; ".join(errors[:3] or log.splitlines()[-3:]))
    return proc.stdout


def with_params(text, params, deck="deck"):
    """The deck's text with `name=value` of its .param lines replaced (for example {"drl": 100},
    the pessimistic cell). A number must be finite and is written with 9 digits; a string goes in
    as it is. Each name must stand exactly once on the deck's .param lines."""
    lines = text.splitlines(keepends=True)
    for name, value in (params or {}).items():
        if not isinstance(value, str):
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError(f"{deck}: .param {name} = {value!r}: not a finite number")
            value = f"{value:.9g}"
        pattern = re.compile(rf"(?<![\w]){re.escape(name)}=\S+")
        hits = [k for k, line in enumerate(lines) if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1 or len(pattern.findall(lines[hits[0]])) != 1:
            raise SpiceError(f"{deck}: .param {name}: expected once, found on {len(hits)} .param lines")
        lines[hits[0]] = pattern.sub(f"{name}={value}", lines[hits[0]], count=1)
    return "".join(lines)


def sub_once(pattern, repl, text, what, deck):
    """re.subn over the deck's lines that must replace exactly one line."""
    new, n = re.subn(pattern, repl, text, flags=re.M)
    if n != 1:
        raise SpiceError(f"{deck}: expected one {what} line, found {n}")
    return new


def table_rows(text, tag, nfields, label, key=None):
    """The numeric rows `tag f1 f2 ...` of a deck's output and its count `tag_points = N`. Any
    garbled, non-finite or missing line, a point printed twice (its first `key` fields, when key is
    given), or a count that disagrees raises SpiceError."""
    rows, declared, seen = [], None, set()
    for line in text.splitlines():
        if line.startswith(tag + "_points"):
            m = re.fullmatch(rf"{tag}_points = (\d+)", line.strip())
            if not m:
                raise SpiceError(f"{label}: garbled line {line!r}")
            declared = int(m.group(1))
            continue
        fields = line.split()
        if not fields or fields[0] != tag:
            if line.startswith(tag):
                raise SpiceError(f"{label}: garbled line {line!r}")
            continue
        if len(fields) != nfields + 1:
            raise SpiceError(f"{label}: garbled line {line!r}")
        try:
            values = [float(x) for x in fields[1:]]
        except ValueError:
            raise SpiceError(f"{label}: garbled line {line!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise SpiceError(f"{label}: line {line!r} is not finite")
        if key:
            if tuple(values[:key]) in seen:
                raise SpiceError(f"{label}: line {line!r}: this point was printed twice")
            seen.add(tuple(values[:key]))
        rows.append(values)
    if declared is None:
        raise SpiceError(f"{label}: ngspice printed no `{tag}_points = N` (the run did not finish)")
    if declared != len(rows):
        raise SpiceError(f"{label}: {len(rows)} `{tag}` lines read, the deck counted {declared} "
                         "(lines missing or added)")
    return rows


def grid_index(grid, value, what, label, tol):
    """The index of value on a deck's swept grid (within tol); off the grid raises SpiceError."""
    for k, g in enumerate(grid):
        if abs(g - value) <= tol:
            return k
    raise SpiceError(f"{label}: {what} {value!r} is not on the swept grid")


def sweep(prefix, folder=None, params=None):
    """Run one of DECKS in build/sweep/<deck>/ (or `folder`), its .param values replaced by
    `params`; returns {name: float}."""
    deck, names, kit = DECKS[prefix]
    folder = folder or ROOT / "build" / "sweep" / Path(deck).stem
    text = with_params((ROOT / deck).read_text(), params)
    return run(text, folder, names, kit=kit)


def main():
    try:
        for prefix in DECKS:
            for name, value in sweep(prefix).items():
                print(f"{prefix}.{name} = {value:.6g}")
    except (SpiceError, subprocess.TimeoutExpired) as err:
        print(f"kulref.sweep: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
