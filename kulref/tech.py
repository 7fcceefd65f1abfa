"""The kit's own layers and rule values, read from IHP SG13G2's files, never retyped.

Rules come from the techParams of sg13g2_tech.json by rule name (M1_b, Cnt_a, ...); layers from the
kit's KLayout layer properties (sg13g2.lyp), as the kit's own PCell library reads them.
"""

import functools
import json
import os
import shutil
import sys
import tempfile
import xml.dom.minidom
from pathlib import Path

import klayout.db as db


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise FileNotFoundError(f"PDK_ROOT: the kit ihp-sg13g2 is not at {root}")
    return root


@functools.lru_cache(None)
def rules():
    """{rule name: value in um or as the kit writes it}."""
    path = kit_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


def rule(name):
    """One rule value in um, by the kit's name (for example 'M1_b')."""
    value = rules().get(name)
    if not isinstance(value, (int, float)):
        raise KeyError(f"the kit has no numeric rule {name!r}")
    return float(value)


@functools.lru_cache(None)
def layers():
    """{'Metal1.drawing': (8, 0), ...} from the kit's layer properties."""
    found = {}
    dom = xml.dom.minidom.parse(str(kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"))
    for entry in dom.getElementsByTagName("properties"):
        name, source = entry.getElementsByTagName("name"), entry.getElementsByTagName("source")
        if name and source and name[0].firstChild and source[0].firstChild:
            layer, datatype = source[0].firstChild.nodeValue.split("@")[0].split("/")
            found[name[0].firstChild.nodeValue] = (int(layer), int(datatype))
    return found


def layer(name):
    """(layer, datatype) of 'Metal1' (drawing) or 'Metal1.pin', 'Metal1.text', ..."""
    key = name if "." in name else name + ".drawing"
    if key not in layers():
        raise KeyError(f"the kit has no layer {key!r}")
    return layers()[key]


GRID = None  # um, set below from the kit


def snap(value):
    """A length in um on the kit's manufacturing grid (rounded to the nearest step)."""
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


@functools.lru_cache(None)
def load_pcells():
    """Register the kit's SG13_dev PCell library in klayout.db and return it."""
    base = kit_root() / "libs.tech/klayout/python"
    for folder in (base, base / "pycell4klayout-api/source/python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    # The kit's library writes each PCell module through a file of a fixed name in the temporary
    # folder (<tmp>/via_stack_code_pre.py, ...) and deletes it: two processes that load it at once
    # (make -j, signoff's parallel fault builds) race on it. Load it through a folder of our own.
    private = tempfile.mkdtemp(prefix="kulref-pcells-")
    saved, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise RuntimeError("the kit's SG13_dev PCell library did not register")
    return lib


def new_layout():
    """An empty layout in the kit's database unit (1 nm) with the technology named sg13g2."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


GRID = rule("grid")
