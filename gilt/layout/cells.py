"""The chopper of the amplifier and a provisional thin-oxide ABBA pair that the amplifier does not use."""

from gilt.layout import tech
from gilt.layout.draw import Canvas, LayoutError, vias
from gilt.layout.mos import Gate, mos_row
from gilt.layout.ring import tap_ring

COLUMN_VIA = (tech.VIA_ENC, tech.VIA_ENDCAP)


def strap(canvas, heads, indices, metal=tech.METAL1):
    """One Metal1 bar over the gate heads of the given fingers."""
    boxes = [heads[index] for index in indices]
    return canvas.box(metal, min(box[0] for box in boxes), min(box[1] for box in boxes),
                      max(box[2] for box in boxes), max(box[3] for box in boxes))


def abba_order(fingers_per_side):
    """Finger nets from left to right: a dummy, then units of two fingers A B B A, then a dummy."""
    if fingers_per_side < 2 or fingers_per_side % 2:
        raise LayoutError(f"ABBA needs an even number of fingers a side, not {fingers_per_side}")
    units = fingers_per_side // 2
    pattern = "".join("AB" if index % 2 == 0 else "BA" for index in range(units))
    return ["D"] + [side for side in pattern for _ in range(2)] + ["D"]


def inpair(sizes):
    canvas = Canvas("inpair")
    order = abba_order(sizes["fingers_per_side"])
    heads = {"A": Gate("gp", "top"), "B": Gate("gn", "bottom"), "D": Gate("tail", "top")}
    row = mos_row(canvas, sizes["device"], sizes["finger_width_um"], sizes["length_um"],
                  [heads[side] for side in order])

    # Diffusion nets: each pair of same-side fingers shares its drain
    nets = []
    for index in range(len(order) + 1):
        left = order[index - 1] if index > 0 else "D"
        right = order[index] if index < len(order) else "D"
        if left == right and left in "AB" and index % 2 == 0:
            nets.append("dp" if left == "A" else "dn")
        else:
            nets.append("tail")

    # Gate straps
    gp = strap(canvas, row.heads, [i for i, side in enumerate(order) if side == "A"])
    gn = strap(canvas, row.heads, [i for i, side in enumerate(order) if side == "B"])

    # Dummy gates tied to the outer diffusions
    for finger, region in ((0, 0), (len(order) - 1, len(order))):
        head, column = row.heads[finger], row.columns[region]
        canvas.box(tech.METAL1, min(head[0], column[0]), head[1], max(head[2], column[2]), head[3])
        canvas.box(tech.METAL1, column[0], column[3] - tech.M1_WIDTH, column[2], head[3])

    # Metal2 buses across the fingers, one a net
    active = row.active
    height = active[3] - active[1]
    bus_height = 1200
    buses = {}
    for net, fraction in (("dp", 0.15), ("tail", 0.5), ("dn", 0.85)):
        centre = active[1] + int(height * fraction)
        centre -= centre % tech.GRID
        buses[net] = canvas.box(tech.METAL2, active[0], centre - bus_height // 2,
                                active[2], centre + bus_height // 2)
    for column, net in zip(row.columns, nets):
        bus = buses[net]
        vias(canvas, 1, (column[0], column[2]), (bus[1], bus[3]), COLUMN_VIA)

    ring = tap_ring(canvas, "ptap")
    for net, bus in buses.items():
        canvas.pin(net, 2, bus)
    canvas.pin("gp", 1, gp)
    canvas.pin("gn", 1, gn)
    canvas.pin("vss", 1, (ring[0], ring[1], ring[2], ring[1] + tech.TAP_WIDTH))
    canvas.nets = nets
    canvas.order = order
    canvas.row = row
    return canvas


CHOPPER_NETS = ["bp", "ap", "bn", "an", "bp"]   # diffusions left to right
NMOS_CLOCKS = ["ck", "ckb", "ck", "ckb"]        # straight pair on ck, crossed pair on ckb
PMOS_CLOCKS = ["ckb", "ck", "ckb", "ck"]
VIA_ZONE = 400
SEPARATION = 1500   # ptap ring to NWell


def chopper(sizes):
    canvas = Canvas("chopper")
    nmos_size, pmos_size = sizes["nmos"], sizes["pmos"]

    # NMOS row, heads below, diffusions leave upwards
    nmos = mos_row(canvas, nmos_size["device"], nmos_size["finger_width_um"], nmos_size["length_um"],
                   [Gate(net, "bottom", 0 if net == "ck" else 1) for net in NMOS_CLOCKS])
    n_top = nmos.active[3] + tech.GAT_ENDCAP + 20 + VIA_ZONE
    for column in nmos.columns:
        canvas.box(tech.METAL1, column[0], column[1], column[2], n_top)
    n_straps = {net: strap(canvas, nmos.heads, [i for i, clock in enumerate(NMOS_CLOCKS) if clock == net])
                for net in ("ck", "ckb")}
    n_ring = tap_ring(canvas, "ptap")

    # PMOS row above, heads above, diffusions leave downwards
    ring_depth = tech.TAP_WIDTH + 500 + tech.NW_ENC_NTAP + 60
    p_bottom_content = n_ring[3] + SEPARATION + ring_depth
    p_y0 = p_bottom_content + tech.GAT_ENDCAP + 20 + VIA_ZONE
    pmos = mos_row(canvas, pmos_size["device"], pmos_size["finger_width_um"], pmos_size["length_um"],
                   [Gate(net, "top", 0 if net == "ckb" else 1) for net in PMOS_CLOCKS], y0=p_y0)
    for column in pmos.columns:
        canvas.box(tech.METAL1, column[0], p_bottom_content, column[2], column[3])
    p_straps = {net: strap(canvas, pmos.heads, [i for i, clock in enumerate(PMOS_CLOCKS) if clock == net])
                for net in ("ck", "ckb")}
    content = (pmos.implant[0], p_bottom_content, pmos.implant[2], max(box[3] for box in pmos.heads))
    p_ring = tap_ring(canvas, "ntap", content)

    # Diffusion columns joined on Metal2 through the channel
    stubs = []
    for n_column, p_column in zip(nmos.columns, pmos.columns):
        xspan = (n_column[0], n_column[2])
        vias(canvas, 1, xspan, (n_top - VIA_ZONE, n_top), COLUMN_VIA)
        vias(canvas, 1, xspan, (p_bottom_content, p_bottom_content + VIA_ZONE), COLUMN_VIA)
        stubs.append(canvas.box(tech.METAL2, xspan[0], n_top - VIA_ZONE, xspan[1], p_bottom_content + VIA_ZONE))

    # The two bp diffusions joined on Metal3 in the channel
    channel = (n_ring[3] + 200, n_ring[3] + 800)
    for index in (0, len(stubs) - 1):
        vias(canvas, 2, (stubs[index][0], stubs[index][2]), channel, COLUMN_VIA)
    bp = canvas.box(tech.METAL3, stubs[0][0], channel[0], stubs[-1][2], channel[1])

    # Clocks: ck up the left side, ckb up the right side, on Metal2
    outside = {"ck": n_ring[0] - 1000, "ckb": n_ring[2] + 1000}
    clock_pins = {}
    for net, x_far in outside.items():
        ends = []
        for box in (n_straps[net], p_straps[net]):
            if net == "ck":
                via_x = (box[0], box[0] + 400)
                canvas.box(tech.METAL2, x_far - 300, box[1], via_x[1], box[3])
            else:
                via_x = (box[2] - 400, box[2])
                canvas.box(tech.METAL2, via_x[0], box[1], x_far + 300, box[3])
            vias(canvas, 1, via_x, (box[1], box[3]), (tech.VIA_ENDCAP, tech.VIA_ENC))
            ends.append(box)
        clock_pins[net] = canvas.box(tech.METAL2, x_far - 300, ends[0][1], x_far + 300, ends[1][3])

    # Pins
    for net, stub in zip(CHOPPER_NETS[1:4], stubs[1:4]):
        canvas.pin(net, 2, (stub[0], channel[0], stub[2], channel[1]))
    canvas.pin("bp", 3, bp)
    for net, box in clock_pins.items():
        canvas.pin(net, 2, box)
    canvas.pin("vss", 1, (n_ring[0], n_ring[1], n_ring[2], n_ring[1] + tech.TAP_WIDTH))
    canvas.pin("vdd", 1, (p_ring[0], p_ring[3] - tech.TAP_WIDTH, p_ring[2], p_ring[3]))
    canvas.rows = (nmos, pmos)
    return canvas


GENERATORS = {"inpair": inpair, "chopper": chopper}
