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


def with_params(text, params):
    """The deck's text with `name=value` of its .param lines replaced; each name must be on exactly
    one .param line (for example {"drl": "100"}, the pessimistic cell)."""
    lines = text.splitlines(keepends=True)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(?<![\w]){re.escape(name)}=\S+")
        hits = [k for k, line in enumerate(lines) if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise SpiceError(f".param {name}: found on {len(hits)} .param lines of the deck, not one")
        lines[hits[0]] = pattern.sub(f"{name}={value}", lines[hits[0]], count=1)
    return "".join(lines)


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
