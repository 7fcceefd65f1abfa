"""Wires, contacts, via stacks, pins and labels. Coordinates are in nm (the layout's database unit)."""

import klayout.db as db

from . import tech
from .devices import nm

# Rule values in nm, from the kit's techParams
CNT = nm(tech.rule("Cnt_a"))          # contact size
CNT_SPACE = nm(tech.rule("Cnt_b"))    # contact to contact
CNT_IN_ACT = nm(tech.rule("Cnt_c"))   # Activ enclosure of Cont
CNT_IN_POLY = nm(tech.rule("Cnt_d"))  # GatPoly enclosure of Cont
M1_END = nm(tech.rule("M1_c1"))       # Metal1 end enclosure of Cont
VIA = nm(tech.rule("V1_a"))           # Via1 size (Via2 the same: Vn_a)
VIA_SPACE = nm(tech.rule("V1_b"))
VIA_END = nm(tech.rule("V1_c1"))      # end enclosure of a via by the metal below or above (Vn_c1 the same)
M1_MIN = nm(tech.rule("M1_a"))
MN_MIN = nm(tech.rule("Mn_a"))


def shapes(cell, name):
    return cell.shapes(cell.layout().layer(*tech.layer(name)))


def rect(cell, name, x1, y1, x2, y2):
    """A rectangle on a kit layer ('Metal1', 'Metal2.pin', ...), corners in nm in any order."""
    box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise ValueError(f"an empty {name} rectangle {box}")
    shapes(cell, name).insert(box)
    return box


def cuts(lo, hi, size, space, inset):
    """Centres of as many cuts of the given size as fit between lo and hi with the inset at both ends."""
    room = hi - lo - 2 * inset
    if room < size:
        return []
    n = (room - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    grid = round(tech.GRID * 1000)
    start = lo + inset + (room - used) // 2 // grid * grid + size // 2  # centred, on the kit's grid
    return [start + k * (size + space) for k in range(n)]


def cut_array(cell, layer, box, size, space, inset):
    """Fill a box (nm) with square cuts on `layer` (Cont, TopVia1, ...), the inset from its edges;
    returns the count."""
    xs = cuts(box.left, box.right, size, space, inset)
    ys = cuts(box.bottom, box.top, size, space, inset)
    for x in xs:
        for y in ys:
            rect(cell, layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)
    return len(xs) * len(ys)


def contacts(cell, box, inset):
    """Fill a box (nm) with a contact array, the inset from its edges; returns the count."""
    return cut_array(cell, "Cont", box, CNT, CNT_SPACE, inset)


VIAS = {1: ("Metal1", "Via1", "Metal2"), 2: ("Metal2", "Via2", "Metal3"),
        3: ("Metal3", "Via3", "Metal4"), 4: ("Metal4", "Via4", "Metal5")}
MN_AREA = tech.rule("Mn_d")           # um^2, least area of Metal2 to Metal5 (a stack's lone pads)


def via(cell, level, x, y):
    """A single Via1 .. Via4 (level 1 .. 4) centred at (x, y) with its metal pads."""
    below, cut, above = VIAS[level]
    h = VIA // 2
    pad = h + VIA_END
    rect(cell, cut, x - h, y - h, x + h, y + h)
    rect(cell, below, x - pad, y - pad, x + pad, y + pad)
    rect(cell, above, x - pad, y - pad, x + pad, y + pad)


def stack(cell, x, y, top, bottom=1):
    """Vias from Metal`bottom` (1 .. 4) up to Metal`top` (2 .. 5) at (x, y); each metal above the bottom
    gets a pad of at least the least area (Mn.d), since a stack's middle pads join nothing else."""
    if not 1 <= bottom < top <= 5:
        raise ValueError(f"a stack from Metal{bottom} to Metal{top}: 1 <= bottom < top <= 5")
    side = (int((MN_AREA ** 0.5) * 1000) // 10 + 1) * 10
    for level in range(bottom, top):
        via(cell, level, x, y)
        rect(cell, VIAS[level][2], x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def pin(cell, metal, text, box):
    """A port: the pin shape and its label, on a metal of the top cell."""
    rect(cell, f"{metal}.pin", box.left, box.bottom, box.right, box.top)
    shapes(cell, f"{metal}.text").insert(db.Text(text, box.center().x, box.center().y))


def write(layout, cell, path):
    """Write the layout of one top cell to GDS, with the kit's PCell variants as plain cells."""
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_all_cells()
    layout.write(str(path), options)
