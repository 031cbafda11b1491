"""Closed tap guard rings: ptap around NMOS, ntap in NWell around PMOS."""

import klayout.db as kdb

from gilt.layout import tech
from gilt.layout.draw import LayoutError, contacts

CLEARANCE = 500    # ring Activ from the content it guards (pSD.j plus the ring's pSD margin)
PSD_MARGIN = 100   # pSD beyond the ptap Activ (pSD.c1, Cnt.g2)


def bounding_box(canvas):
    box = canvas.cell.bbox()
    return (box.left, box.bottom, box.right, box.top)


def tap_ring(canvas, kind, content=None, clearance=CLEARANCE):
    """Draw a ring around content (default: everything in the cell) and return its outer box."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"unknown tap kind '{kind}'")
    left, bottom, right, top = content or bounding_box(canvas)
    inner = (left - clearance, bottom - clearance, right + clearance, top + clearance)
    width = tech.TAP_WIDTH
    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)
    ring = kdb.Region(kdb.Box(*outer)) - kdb.Region(kdb.Box(*inner))
    canvas.cell.shapes(canvas.layer(tech.ACTIV)).insert(ring)
    canvas.cell.shapes(canvas.layer(tech.METAL1)).insert(ring)

    sides = [
        ((outer[0], outer[2]), (outer[1], inner[1])),
        ((outer[0], outer[2]), (inner[3], outer[3])),
        ((outer[0], inner[0]), (inner[1], inner[3])),
        ((inner[2], outer[2]), (inner[1], inner[3])),
    ]
    for xspan, yspan in sides:
        margin = tech.CNT_ACT_ENC + 30
        contacts(canvas, (xspan[0] + margin, xspan[1] - margin), (yspan[0] + margin, yspan[1] - margin))

    if kind == "ptap":
        implant = kdb.Region(kdb.Box(*outer).enlarged(PSD_MARGIN, PSD_MARGIN)) - \
            kdb.Region(kdb.Box(*inner).enlarged(-PSD_MARGIN, -PSD_MARGIN))
        canvas.cell.shapes(canvas.layer(tech.PSD)).insert(implant)
    else:
        grow = tech.NW_ENC_NTAP + 60
        canvas.box(tech.NWELL, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer
