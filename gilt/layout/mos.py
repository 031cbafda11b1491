"""Multi-finger MOS rows drawn from Activ, GatPoly, pSD, contacts and Metal1."""

from dataclasses import dataclass, field

from gilt.layout import tech
from gilt.layout.draw import LayoutError, contacts, um

HEAD_GAP = 300     # contact on a gate head, from the Activ edge (Metal1 space to the columns)
HEAD_PITCH = 500   # between two levels of gate straps
HEAD_WIDTH = tech.CNT_SIZE + 2 * tech.CNT_GAT_ENC
CONTACTED_WIDTH = tech.CNT_SIZE + 2 * tech.CNT_ACT_ENC


@dataclass
class Gate:
    net: str
    side: str = "top"   # where the gate head and its contact are
    level: int = 0      # strap level, 0 nearest the Activ


@dataclass
class Row:
    device: str
    width: int                                    # finger width, nm
    length: int                                   # gate length, nm
    active: tuple
    regions: list = field(default_factory=list)  # (left, right) of each diffusion
    gates: list = field(default_factory=list)    # (left, right) of each gate
    columns: list = field(default_factory=list)  # Metal1 box over each diffusion
    heads: list = field(default_factory=list)    # Metal1 box over each gate head
    implant: tuple = None                        # pSD box of a PMOS row


def check_request(device, finger_width_um, length_um):
    """Refuse what the kit cannot build before anything is drawn."""
    if device not in tech.DEVICES:
        raise LayoutError(f"unknown device '{device}': the generators draw {sorted(tech.DEVICES)}")
    width = um(finger_width_um, "finger width")
    length = um(length_um, "gate length")
    if width < tech.ACT_WIDTH:
        raise LayoutError(f"finger width {width} nm is below the kit minimum of {tech.ACT_WIDTH} nm (Act.a)")
    if width < CONTACTED_WIDTH:
        raise LayoutError(f"finger width {width} nm leaves no room for a source/drain contact "
                          f"(needs {CONTACTED_WIDTH} nm, Cnt.a and Cnt.c)")
    if length < tech.GAT_WIDTH:
        raise LayoutError(f"gate length {length} nm is below the kit minimum of {tech.GAT_WIDTH} nm (Gat.a1)")
    return width, length


def mos_row(canvas, device, finger_width_um, length_um, gates, x0=0, y0=0):
    """One Activ strip with a gate per entry of gates, diffusions shared between fingers.

    Diffusion i lies left of gate i. Every diffusion gets a contacted Metal1
    column, and every gate a contacted head on its side at its strap level.
    """
    width, length = check_request(device, finger_width_um, length_um)
    if not gates:
        raise LayoutError("a MOS row needs at least one gate")
    pitch = length + tech.SD_WIDTH
    total = len(gates) * pitch + tech.SD_WIDTH
    active = canvas.box(tech.ACTIV, x0, y0, x0 + total, y0 + width)
    row = Row(device, width, length, active)

    for index in range(len(gates) + 1):
        left = x0 + index * pitch
        row.regions.append((left, left + tech.SD_WIDTH))
        centre = left + tech.SD_WIDTH // 2
        cut = contacts(canvas, (centre - tech.CNT_SIZE // 2, centre + tech.CNT_SIZE // 2),
                       (y0 + tech.CNT_ACT_ENC, y0 + width - tech.CNT_ACT_ENC))
        half = (tech.CNT_SIZE + 2 * tech.M1_CNT_ENDCAP) // 2
        row.columns.append(canvas.box(tech.METAL1, centre - half, cut[1] - tech.M1_CNT_ENDCAP,
                                      centre + half, cut[3] + tech.M1_CNT_ENDCAP))

    for index, gate in enumerate(gates):
        left = x0 + index * pitch + tech.SD_WIDTH
        right = left + length
        row.gates.append((left, right))
        offset = HEAD_GAP + gate.level * HEAD_PITCH
        if gate.side == "top":
            cut_bottom = y0 + width + offset
            far = cut_bottom + tech.CNT_SIZE + tech.CNT_GAT_ENC
            canvas.box(tech.GATPOLY, left, y0 - tech.GAT_ENDCAP, right, far)
        elif gate.side == "bottom":
            cut_bottom = y0 - offset - tech.CNT_SIZE
            far = cut_bottom - tech.CNT_GAT_ENC
            canvas.box(tech.GATPOLY, left, far, right, y0 + width + tech.GAT_ENDCAP)
        else:
            raise LayoutError(f"gate side '{gate.side}' is neither top nor bottom")
        head_width = max(length, HEAD_WIDTH)
        head_left = (left + right - head_width) // 2
        head_left -= head_left % tech.GRID
        canvas.box(tech.GATPOLY, head_left, cut_bottom - tech.CNT_GAT_ENC,
                   head_left + head_width, cut_bottom + tech.CNT_SIZE + tech.CNT_GAT_ENC)
        cut = contacts(canvas, (head_left + tech.CNT_GAT_ENC, head_left + head_width - tech.CNT_GAT_ENC),
                       (cut_bottom, cut_bottom + tech.CNT_SIZE))
        row.heads.append(canvas.box(tech.METAL1, cut[0] - tech.M1_CNT_ENDCAP, cut[1] - tech.M1_CNT_ENDCAP,
                                    cut[2] + tech.M1_CNT_ENDCAP, cut[3] + tech.M1_CNT_ENDCAP))

    if tech.DEVICES[device] == "pmos":
        grow = tech.PSD_ENC_PGATE
        row.implant = canvas.box(tech.PSD, active[0] - grow, active[1] - grow,
                                 active[2] + grow, active[3] + grow)
    return row
