"""Boxes, contact and via arrays, pins and the checks every request goes through."""

import klayout.db as kdb

from gilt.layout import tech


class LayoutError(ValueError):
    """A request that the generators cannot draw legally."""


def on_grid(value, what):
    if round(value) != value or int(value) % tech.GRID:
        raise LayoutError(f"{what} = {value} nm is off the {tech.GRID} nm grid")
    return int(value)


def um(value, what):
    """Micrometres to integer nm, refusing values off the manufacturing grid."""
    nm = round(value * 1000, 6)
    return on_grid(nm, what)


class Canvas:
    """A cell in a layout with 1 nm database units."""

    def __init__(self, name, layout=None):
        self.layout = layout or kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def layer(self, spec):
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    def box(self, spec, left, bottom, right, top):
        for value in (left, bottom, right, top):
            on_grid(value, f"edge of a shape on layer {spec[0]}/{spec[1]}")
        if right <= left or top <= bottom:
            raise LayoutError(f"empty box on layer {spec}: {left} {bottom} {right} {top}")
        self.cell.shapes(self.layer(spec)).insert(kdb.Box(left, bottom, right, top))
        return (left, bottom, right, top)

    def region(self, spec):
        return kdb.Region(self.cell.begin_shapes_rec(self.layer(spec)))

    def pin(self, name, metal, box):
        """Pin shape and label on metal, so Magic and KLayout both see the port."""
        left, bottom, right, top = box
        self.box(tech.PINS[metal], left, bottom, right, top)
        centre = kdb.Trans(kdb.Vector((left + right) // 2 // tech.GRID * tech.GRID,
                                      (bottom + top) // 2 // tech.GRID * tech.GRID))
        self.cell.shapes(self.layer(tech.TEXTS[metal])).insert(kdb.Text(name, centre))
        self.cell.shapes(self.layer(tech.PINS[metal])).insert(kdb.Text(name, centre))

    def write(self, path):
        self.layout.write(str(path))


def fit(span, size, space, enclosure):
    """Positions (lower edges) of as many cuts as fit in a span, centred."""
    low, high = span
    room = high - low - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + enclosure + (room - used) // 2
    start -= start % tech.GRID
    return [start + index * (size + space) for index in range(count)]


def contacts(canvas, xspan, yspan):
    """Contacts filling a box that is already legal Activ or GatPoly, with Metal1 over them."""
    xs = fit(xspan, tech.CNT_SIZE, tech.CNT_SPACE, 0)
    ys = fit(yspan, tech.CNT_SIZE, tech.CNT_SPACE, 0)
    if len(xs) > 4 and len(ys) > 4:
        xs = fit(xspan, tech.CNT_SIZE, tech.CNT_SPACE_ARRAY, 0)
        ys = fit(yspan, tech.CNT_SIZE, tech.CNT_SPACE_ARRAY, 0)
    if not xs or not ys:
        raise LayoutError(f"no contact fits in {xspan} by {yspan} nm")
    for x in xs:
        for y in ys:
            canvas.box(tech.CONT, x, y, x + tech.CNT_SIZE, y + tech.CNT_SIZE)
    return (xs[0], ys[0], xs[-1] + tech.CNT_SIZE, ys[-1] + tech.CNT_SIZE)


def vias(canvas, lower, xspan, yspan, enclosure=(tech.VIA_ENDCAP, tech.VIA_ENDCAP)):
    """Vias from Metal<lower> to the metal above, with both metals drawn over the span.

    The line-end enclosure is needed on two opposite sides only, so a narrow
    vertical strap passes enclosure=(tech.VIA_ENC, tech.VIA_ENDCAP).
    """
    xs = fit(xspan, tech.VIA_SIZE, tech.VIA_SPACE, enclosure[0])
    ys = fit(yspan, tech.VIA_SIZE, tech.VIA_SPACE, enclosure[1])
    if len(xs) > 3 and len(ys) > 3:
        xs = fit(xspan, tech.VIA_SIZE, tech.VIA_SPACE_ARRAY, enclosure[0])
        ys = fit(yspan, tech.VIA_SIZE, tech.VIA_SPACE_ARRAY, enclosure[1])
    if not xs or not ys:
        raise LayoutError(f"no via fits in {xspan} by {yspan} nm")
    for x in xs:
        for y in ys:
            canvas.box(tech.VIAS[lower], x, y, x + tech.VIA_SIZE, y + tech.VIA_SIZE)
    box = (xspan[0], yspan[0], xspan[1], yspan[1])
    canvas.box(tech.METALS[lower], *box)
    canvas.box(tech.METALS[lower + 1], *box)
    return box


def via_stack(canvas, lower, upper, xspan, yspan, enclosure=(tech.VIA_ENDCAP, tech.VIA_ENDCAP)):
    for metal in range(lower, upper):
        vias(canvas, metal, xspan, yspan, enclosure)
