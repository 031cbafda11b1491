"""Geometry queries shared by the layout tests."""

import klayout.db as kdb

from gilt.layout import tech


def region(canvas, spec):
    return canvas.region(spec).merged()


def closed_rings(canvas, spec, implant=None, inside_of=None):
    """Polygons of a layer that have a hole, optionally only where an implant covers them."""
    shapes = region(canvas, spec)
    if implant == "ptap":
        shapes = shapes & region(canvas, tech.PSD)
        shapes -= region(canvas, tech.NWELL)
    elif implant == "ntap":
        shapes = (shapes & region(canvas, tech.NWELL)) - region(canvas, tech.PSD)
    rings = [polygon for polygon in shapes.each_merged() if polygon.holes() > 0]
    if inside_of is not None:
        content = kdb.Region(kdb.Box(*inside_of))
        rings = [ring for ring in rings
                 if kdb.Region(kdb.Polygon(list(ring.each_point_hull()))).covering(content).count()
                 and not kdb.Region(ring).overlapping(content).count()]
    return rings
