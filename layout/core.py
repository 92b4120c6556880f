"""Layout of the core cells in sky130A, drawn with klayout.db"""

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# Layers and the kit's rules (um)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005

CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
DIFF_ENCLOSURE = 0.06
GATE_ENDCAP = 0.13
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
LVTN_ENCLOSURE = 0.18
TAP_ENCLOSURE = 0.12

# The poly contact sits 0.25 from the diffusion: Magic wants 0.235 to p+ diffusion
# (licon.9 with psdm.5a), and its li pad then clears the S/D li strips.
GATE_CONTACT_GAP = 0.25
GATE_PAD = 0.33

# Cuts between routing layers: (cut, cut size, lower pad, upper pad), pads square
CUTS = {
    ("li", "met1"): ("mcon", 0.17, 0.25, 0.29),
    ("met1", "met2"): ("via", 0.15, 0.32, 0.32),
    ("met2", "met3"): ("via2", 0.20, 0.37, 0.49),
    ("met3", "met4"): ("via3", 0.20, 0.49, 0.49),
}
ROUTING = ["li", "met1", "met2", "met3", "met4"]

DEVICES = {
    "nfet_01v8": ("n", False, 0.15), "pfet_01v8": ("p", False, 0.15),
    "nfet_01v8_lvt": ("n", True, 0.15), "pfet_01v8_lvt": ("p", True, 0.35),
}


def snap(value):
    """Round a coordinate to the 5 nm manufacturing grid."""
    return round(value / GRID) * GRID


def rect(cell, layer, left, bottom, right, top):
    """Draw a rectangle on a named layer, corners snapped to the grid; returns it."""
    box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def centred(cell, layer, x, y, width, height):
    """Draw a rectangle of the given size centred on (x, y)."""
    return rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, x, y, text):
    """Put a net label on a routing layer at (x, y)."""
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))


def via(cell, x, y, lower, upper):
    """Draw one cut between adjacent routing layers at (x, y), with square landing pads."""
    cut, size, lower_pad, upper_pad = CUTS[(lower, upper)]
    centred(cell, cut, x, y, size, size)
    centred(cell, lower, x, y, lower_pad, lower_pad)
    centred(cell, upper, x, y, upper_pad, upper_pad)


def via_stack(cell, x, y, lower, upper):
    """Stack cuts from one routing layer up to another (li to met4) at (x, y)."""
    first, last = ROUTING.index(lower), ROUTING.index(upper)
    for bottom, top in zip(ROUTING[first:last], ROUTING[first + 1:last + 1]):
        via(cell, x, y, bottom, top)


def contact_row(start, stop, pitch):
    """Centres of as many cuts of one size as fit between start and stop, centred."""
    count = max(1, int((stop - start - CONTACT) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


def contact_column(cell, x, bottom, top):
    """Licons, li, mcons and met1 up a strip of diffusion from bottom to top; returns the met1 box."""
    licons = contact_row(bottom, top, CONTACT_PITCH)
    for y in licons:
        centred(cell, "licon", x, y, CONTACT, CONTACT)
    low, high = licons[0] - CONTACT / 2, licons[-1] + CONTACT / 2
    rect(cell, "li", x - CONTACT / 2, low - 0.08, x + CONTACT / 2, high + 0.08)

    mcons = contact_row(low, high, MCON_PITCH)
    for y in mcons:
        centred(cell, "mcon", x, y, CONTACT, CONTACT)
    low, high = mcons[0] - CONTACT / 2 - 0.06, mcons[-1] + CONTACT / 2 + 0.06
    if high - low < 0.37:
        low, high = (low + high) / 2 - 0.185, (low + high) / 2 + 0.185
    return rect(cell, "met1", x - 0.115, low, x + 0.115, high)


@dataclass
class Mosfet:
    """Terminals of a drawn MOSFET, in met1, left to right."""
    diff: db.DBox
    sd: list = field(default_factory=list)
    gates: list = field(default_factory=list)


def mosfet(cell, x, y, device, w, l, fingers=1, sd=None, gate_side="top", well=True):
    """Draw a MOSFET with vertical gates, its diffusion's lower left at (x, y); sd lists S/D lengths."""
    polarity, lvt, l_min = DEVICES[device]
    if l < l_min - 1e-9:
        raise ValueError(f"{device} needs l >= {l_min}")
    pad = max(l, GATE_PAD)
    if sd is None:
        sd = max(0.36, pad + 0.21 - l)  # neighbouring gate pads 0.21 apart (poly.2)
    lengths = sd if isinstance(sd, (list, tuple)) else [sd] * (fingers + 1)
    if len(lengths) != fingers + 1 or min(lengths) < 0.29:
        raise ValueError("sd takes fingers + 1 lengths of at least 0.29 um")

    right = x + sum(lengths) + fingers * l
    diff = rect(cell, "diff", x, y, right, y + w)
    implant = {"n": "nsdm", "p": "psdm"}[polarity]
    rect(cell, implant, x - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE, y + w + IMPLANT_ENCLOSURE)
    if lvt:
        rect(cell, "lvtn", x - LVTN_ENCLOSURE, y - LVTN_ENCLOSURE, right + LVTN_ENCLOSURE, y + w + LVTN_ENCLOSURE)
    if polarity == "p" and well:
        rect(cell, "nwell", x - WELL_ENCLOSURE, y - WELL_ENCLOSURE, right + WELL_ENCLOSURE, y + w + WELL_ENCLOSURE)

    # S/D contacts
    result = Mosfet(diff)
    edge = x
    for length in lengths:
        centre = edge + length / 2
        result.sd.append(contact_column(cell, centre, y + DIFF_ENCLOSURE, y + w - DIFF_ENCLOSURE))
        edge += length + l

    # gates and their contacts
    up = gate_side == "top"
    contact_y = y + w + GATE_CONTACT_GAP + CONTACT / 2 if up else y - GATE_CONTACT_GAP - CONTACT / 2
    pad_near = contact_y - CONTACT / 2 - 0.05 if up else contact_y + CONTACT / 2 + 0.05
    pad_far = contact_y + CONTACT / 2 + 0.05 if up else contact_y - CONTACT / 2 - 0.05
    edge = x
    for length in lengths[:-1]:
        gate_x = edge + length + l / 2
        bottom, top = (y - GATE_ENDCAP, pad_far) if up else (pad_far, y + w + GATE_ENDCAP)
        rect(cell, "poly", gate_x - l / 2, bottom, gate_x + l / 2, top)
        rect(cell, "poly", gate_x - pad / 2, min(pad_near, pad_far), gate_x + pad / 2, max(pad_near, pad_far))
        centred(cell, "licon", gate_x, contact_y, CONTACT, CONTACT)
        centred(cell, "li", gate_x, contact_y, CONTACT, CONTACT + 0.16)
        centred(cell, "mcon", gate_x, contact_y, CONTACT, CONTACT)
        result.gates.append(centred(cell, "met1", gate_x, contact_y, 0.29, 0.29))
        edge += length + l
    first, last = result.gates[0].center().x, result.gates[-1].center().x
    rect(cell, "npc", first - 0.185, contact_y - 0.185, last + 0.185, contact_y + 0.185)
    return result


def tap(cell, left, bottom, right, top, well="p"):
    """Draw a substrate (p) or n-well (n) tap with contacts along its long side; returns its met1 box."""
    if min(right - left, top - bottom) < CONTACT + 2 * TAP_ENCLOSURE - 1e-9:
        raise ValueError("a tap is at least 0.41 um wide")
    rect(cell, "tap", left, bottom, right, top)
    implant = {"p": "psdm", "n": "nsdm"}[well]
    grow = IMPLANT_ENCLOSURE
    rect(cell, implant, left - grow, bottom - grow, right + grow, top + grow)
    if well == "n":
        grow = WELL_ENCLOSURE
        rect(cell, "nwell", left - grow, bottom - grow, right + grow, top + grow)

    horizontal = right - left >= top - bottom
    start, stop = (left, right) if horizontal else (bottom, top)
    middle = (bottom + top) / 2 if horizontal else (left + right) / 2
    licons = contact_row(start + DIFF_ENCLOSURE, stop - DIFF_ENCLOSURE, CONTACT_PITCH)
    mcons = contact_row(licons[0] - CONTACT / 2, licons[-1] + CONTACT / 2, MCON_PITCH)
    ends = (licons[0] - CONTACT / 2 - 0.08, licons[-1] + CONTACT / 2 + 0.08)
    rails = (mcons[0] - CONTACT / 2 - 0.06, mcons[-1] + CONTACT / 2 + 0.06)
    for along in licons:
        xy = (along, middle) if horizontal else (middle, along)
        centred(cell, "licon", *xy, CONTACT, CONTACT)
    for along in mcons:
        xy = (along, middle) if horizontal else (middle, along)
        centred(cell, "mcon", *xy, CONTACT, CONTACT)
    if horizontal:
        rect(cell, "li", ends[0], middle - CONTACT / 2, ends[1], middle + CONTACT / 2)
        return rect(cell, "met1", rails[0], middle - 0.145, rails[1], middle + 0.145)
    rect(cell, "li", middle - CONTACT / 2, ends[0], middle + CONTACT / 2, ends[1])
    return rect(cell, "met1", middle - 0.145, rails[0], middle + 0.145, rails[1])


def write_gds(cell, path):
    """Write one top cell and everything under it to a GDS file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    cell.layout().write(str(path), options)


def new_layout():
    """An empty layout with the kit's 1 nm database unit."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# Commutator
# One diffusion strip per polarity holds all five switches, so that each virtual
# ground is one S/D region between a p1 and a p2 gate, mirrored about x = 0:
#   in | p2 | vgp | p1 | ip | pk | in | p1 | vgn | p2 | ip
# The strips share their S/D columns, so each column is one met1 line from the
# n strip up to the p strip. The two S/D regions beside the park gate are longer,
# which leaves room for the one place where ip and in must cross, on the axis.


def gate_buses(cell, device, nets, bus_y, half_width):
    """Join a strip's gates by net on full-width met2 buses; bus_y maps each net to its height."""
    for gate, net in zip(device.gates, nets):
        x, y = gate.center().x, gate.center().y
        target = bus_y[net]
        if abs(target - y) > 1e-9:
            rect(cell, "met1", x - 0.115, min(y, target), x + 0.115, max(y, target))
        via(cell, x, target, "met1", "met2")
    for net, y in bus_y.items():
        rect(cell, "met2", -half_width, y - 0.15, half_width, y + 0.15)
        label(cell, "met2", -half_width + 0.2, y, net)


def draw_commutator(layout):
    """The transmission-gate commutator with its park switch, mirrored about x = 0."""
    cell = layout.create_cell("commutator")
    half_width = 3.0
    n_w, n_l, p_w, p_l = 3.0, 0.15, 4.0, 0.35
    p_sd, p_middle = 0.36, 0.95
    n_sd, n_middle = p_sd + p_l - n_l, p_middle + p_l - n_l
    p_length = 4 * p_sd + 2 * p_middle + 5 * p_l
    n_length = 4 * n_sd + 2 * n_middle + 5 * n_l

    # switch strips
    n_y, p_y = 0.0, 4.6
    nmos = mosfet(cell, -n_length / 2, n_y, "nfet_01v8_lvt", n_w, n_l, 5,
                  [n_sd, n_sd, n_middle, n_middle, n_sd, n_sd], gate_side="bottom")
    pmos = mosfet(cell, -p_length / 2, p_y, "pfet_01v8_lvt", p_w, p_l, 5,
                  [p_sd, p_sd, p_middle, p_middle, p_sd, p_sd], gate_side="top", well=False)

    # S/D columns
    columns = []
    for low, high in zip(nmos.sd, pmos.sd):
        x = low.center().x
        rect(cell, "met1", x - 0.115, low.top, x + 0.115, high.bottom)
        columns.append(x)

    # ip and in tracks
    # in goes up to met3 to cross ip on the axis; the crossing is the one place
    # where the halves differ, and it touches neither virtual ground.
    upper, lower, step = 4.1, 3.5, 0.215
    label(cell, "met1", columns[1], (upper + lower) / 2, "vgp")
    label(cell, "met1", columns[4], (upper + lower) / 2, "vgn")
    rect(cell, "met2", columns[0], upper - 0.15, -step, upper + 0.15)
    via(cell, columns[0], upper, "met1", "met2")
    via(cell, -step, upper, "met2", "met3")
    rect(cell, "met3", -step - 0.245, lower - 0.15, -step + 0.245, upper)
    rect(cell, "met3", -step - 0.245, lower - 0.15, columns[3], lower + 0.15)
    via_stack(cell, columns[3], lower, "met1", "met3")
    label(cell, "met2", columns[0] + 0.5, upper, "in")

    rect(cell, "met2", step, upper - 0.15, columns[5], upper + 0.15)
    via(cell, columns[5], upper, "met1", "met2")
    rect(cell, "met2", step - 0.1, lower - 0.1, step + 0.1, upper)
    rect(cell, "met2", columns[2], lower - 0.1, step + 0.1, lower + 0.1)
    via(cell, columns[2], lower, "met1", "met2")
    label(cell, "met2", columns[5] - 0.5, upper, "ip")

    # gate buses
    pad_y = nmos.gates[0].center().y
    gate_buses(cell, nmos, ["p2", "p1", "pk", "p1", "p2"],
               {"p1": pad_y, "p2": pad_y - 0.65, "pk": pad_y - 1.3}, half_width)
    pad_y = pmos.gates[0].center().y
    gate_buses(cell, pmos, ["p2b", "p1b", "pkb", "p1b", "p2b"],
               {"p1b": pad_y, "p2b": pad_y + 0.65, "pkb": pad_y + 1.3}, half_width)

    # taps and rails
    vss_y = nmos.gates[0].center().y - 1.865
    tap(cell, -half_width + 0.1, vss_y - 0.205, half_width - 0.1, vss_y + 0.205, "p")
    rect(cell, "met1", -half_width, vss_y - 0.24, half_width, vss_y + 0.24)
    label(cell, "met1", 0, vss_y, "vss")
    vdd_y = pmos.gates[0].center().y + 1.865
    tap(cell, -half_width + 0.1, vdd_y - 0.205, half_width - 0.1, vdd_y + 0.205, "n")
    rect(cell, "met1", -half_width, vdd_y - 0.24, half_width, vdd_y + 0.24)
    label(cell, "met1", 0, vdd_y, "vdd")
    rect(cell, "nwell", -half_width - 0.08, p_y - 0.3, half_width + 0.08, vdd_y + 0.205 + WELL_ENCLOSURE)
    return cell


# Integrating capacitors

# MIM units and array pitch. The 6 um gap holds four met3 tracks 1.34 um clear of capm
# (Magic's capm.11).
UNIT = 30.92
SMALL = 17.8
GAP = 6.0
PITCH = UNIT + GAP
PLATE_ENCLOSURE = 0.14
CAPM_VIA_MARGIN = 0.3
CAPM_VIA_PITCH = 0.8
STRIP = 1.0
OUTER_TAB = 2.2

# Core pattern, top row first. Each n unit is the p unit turned 180 degrees about the
# centre, so the n side's wiring is the p side's turned and both see the same parasitics.
# The main units and bit 2 have their centroids at the centre. A turn can't centre a
# two-unit group of one side: bit 1 is centred across but 1.5 pitches off in height, and
# bit 0 and the small unit half a pitch.
PATTERN = (
    ("nT1", "nT2", "pT2", "pT2", "nT2", "nT1"),
    ("nM", "pM", "pT0", "pS", "pM", "nM"),
    ("pM", "nM", "nS", "nT0", "nM", "pM"),
    ("pT1", "pT2", "nT2", "nT2", "pT2", "pT1"),
)
TOP_NET = {"M": "g", "S": "g", "T2": "t2", "T1": "t1", "T0": "t0"}

# p units send their top plate down (-1) or up (+1) into a channel (centre in pitches)
CHANNEL = {0: (-1, 1.0), 1: (-1, 0.0), 2: (1, 0.0), 3: (-1, -2.0)}
# p tracks fill the lower half of a channel, so the turned n tracks fill the upper half
TRACK_HEIGHTS = (1.75, 2.55)
TRACK = {(1.0, "t2"): 0, (0.0, "g"): 0, (0.0, "t0"): 1, (-2.0, "t1"): 0, (-2.0, "t2"): 1}
BUS_WIDTH = 0.5
STUB_OFFSET = 8.0
STUB_WIDTH = 1.0

# bottom plates: a tab into the gap on the unit's left, down to a met2 track
TAB_OFFSET = 6.0
BOTTOM_TRACK = -0.8
BOTTOM_TRACK_WIDTH = 0.6

# met4 collectors left of the array, nearest first
COLLECTORS = ("g", "t0", "t2", "t1")
COLLECTOR_WIDTH = 1.0
COLLECTOR_PITCH = 1.5

RING_LEFT = -3.5 * PITCH - UNIT / 2
RING_BOTTOM = -2.5 * PITCH - UNIT / 2


def grid(start, stop, size, pitch):
    """Centres of cuts of one size at a pitch between start and stop, centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


def cut_array(cell, layer, left, bottom, right, top, size, pitch):
    """Fill a box with square cuts."""
    for x in grid(left, right, size, pitch):
        for y in grid(bottom, top, size, pitch):
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mim_unit(cell, x, y, side, strips):
    """Draw a MIM unit of side x side centred on (x, y): capm on its met3 plate, via3 up to met4 strips.

    Each strip is ("x", x0) for one running up the unit or ("y", y0) for one across it.
    """
    half = side / 2
    rect(cell, "capm", x - half, y - half, x + half, y + half)
    grow = half + PLATE_ENCLOSURE
    rect(cell, "met3", x - grow, y - grow, x + grow, y + grow)

    # Magic takes met4 over capm for met4 over the met3 plate, which capm in fact shields:
    # a met4 pad over the whole unit added 80 fF a unit. We reach the top plate through a
    # narrow strip, as the kit's generator does.
    inner = half - CAPM_VIA_MARGIN
    for axis, centre in strips:
        if axis == "x":
            rect(cell, "met4", centre - STRIP / 2, y - half, centre + STRIP / 2, y + half)
            cut_array(cell, "via3", centre - 0.1, y - inner, centre + 0.1, y + inner, 0.2, CAPM_VIA_PITCH)
        else:
            rect(cell, "met4", x - half, centre - STRIP / 2, x + half, centre + STRIP / 2)
            cut_array(cell, "via3", x - inner, centre - 0.1, x + inner, centre + 0.1, 0.2, CAPM_VIA_PITCH)


def via3_pair(cell, x, y):
    """Two via3 cuts side by side across (x, y)."""
    for cx in (x - 0.2, x + 0.2):
        rect(cell, "via3", cx - 0.1, y - 0.1, cx + 0.1, y + 0.1)


def via2_pair(cell, x, y):
    """Two via2 cuts one above the other at (x, y)."""
    for cy in (y - 0.2, y + 0.2):
        rect(cell, "via2", x - 0.1, cy - 0.1, x + 0.1, cy + 0.1)


def side_units():
    """The p units: (x, y, side, top net, row)."""
    units = []
    for row, names in enumerate(PATTERN):
        for column, name in enumerate(names):
            if name[0] == "p":
                side = SMALL if name[1:] == "S" else UNIT
                units.append(((column - 2.5) * PITCH, (1.5 - row) * PITCH, side, TOP_NET[name[1:]], row))
    return units


def draw_side(cell, collector_bottom, vop_y):
    """Draw the p units with their wiring into a cell; the n side is this cell turned."""
    buses, bottom_tracks = {}, {}
    for x, y, side, net, row in side_units():
        # top plate: met4 strip and stub into the channel, via3 down to the met3 bus
        direction, channel = CHANNEL[row]
        track = channel * PITCH - GAP / 2 + TRACK_HEIGHTS[TRACK[(channel, net)]]
        stub = x + direction * STUB_OFFSET
        mim_unit(cell, x, y, side, [("x", stub)])
        edge = y + direction * side / 2
        far = track + direction * (BUS_WIDTH / 2 + 0.05)
        rect(cell, "met4", stub - STUB_WIDTH / 2, min(edge, far), stub + STUB_WIDTH / 2, max(edge, far))
        via3_pair(cell, stub, track)
        reach = buses.setdefault((track, net), stub)
        buses[(track, net)] = max(reach, stub)

        # bottom plate: met3 tab left to the gap's met2 track
        gap = x - PITCH / 2
        tab_y = y + TAB_OFFSET
        track_x = gap + BOTTOM_TRACK
        plate = x - side / 2 - PLATE_ENCLOSURE
        rect(cell, "met3", track_x - BOTTOM_TRACK_WIDTH / 2 - 0.1, tab_y - 0.4, plate + 0.1, tab_y + 0.4)
        via2_pair(cell, track_x, tab_y)
        bottom_tracks[track_x] = max(bottom_tracks.get(track_x, tab_y), tab_y)

    # met3 buses out to the left, via3 up to each net's met4 collector
    tops = {}
    for (track, net), reach in buses.items():
        collector = collector_x(net)
        rect(cell, "met3", collector - COLLECTOR_WIDTH / 2, track - BUS_WIDTH / 2, reach + STUB_WIDTH / 2, track + BUS_WIDTH / 2)
        via3_pair(cell, collector, track)
        tops[net] = max(tops.get(net, track), track)
    for net, top in tops.items():
        collector = collector_x(net)
        rect(cell, "met4", collector - COLLECTOR_WIDTH / 2, collector_bottom, collector + COLLECTOR_WIDTH / 2, top + BUS_WIDTH / 2 + 0.1)

    # met2 tracks down to the vop collector below the ring
    for track_x, top in bottom_tracks.items():
        rect(cell, "met2", track_x - BOTTOM_TRACK_WIDTH / 2, vop_y - 0.5, track_x + BOTTOM_TRACK_WIDTH / 2, top + 0.4)
    left = min(bottom_tracks) - BOTTOM_TRACK_WIDTH / 2
    right = max(bottom_tracks) + BOTTOM_TRACK_WIDTH / 2
    rect(cell, "met2", left, vop_y - 0.5, right, vop_y + 0.5)


def collector_x(net):
    """x of a p net's met4 collector."""
    return RING_LEFT - OUTER_TAB - 1.8 - COLLECTOR_WIDTH / 2 - COLLECTORS.index(net) * COLLECTOR_PITCH


def draw_ring(cell):
    """Dummy units round the core, both plates on one net: met3 along the top and bottom rows, met4 on the sides."""
    places = [(column, row) for column in range(-4, 4) for row in (-3, 2)]
    places += [(column, row) for column in (-4, 3) for row in range(-2, 2)]
    half = UNIT / 2
    for column, row in places:
        x, y = (column + 0.5) * PITCH, (row + 0.5) * PITCH
        if column in (-4, 3):
            strip = ("x", x + (1 if column == 3 else -1) * (half - STRIP / 2))
        else:
            strip = ("y", y + (1 if row == 2 else -1) * (half - STRIP / 2))
        mim_unit(cell, x, y, UNIT, [strip])

        # an outer tab shorts the plates; the side tabs also carry the met4 strap
        if column in (-4, 3):
            sign = -1 if column == -4 else 1
            inner, outer = x + sign * half, x + sign * (half + OUTER_TAB)
            low, high = min(inner, outer), max(inner, outer)
            rect(cell, "met3", low, y - half - PLATE_ENCLOSURE, high, y + half + PLATE_ENCLOSURE)
            rect(cell, "met4", low, y - half, high, y + half)
            cut_array(cell, "via3", low + 0.3, y - half + 0.5, high - 0.3, y + half - 0.5, 0.2, CAPM_VIA_PITCH)
        if row in (-3, 2):
            sign = -1 if row == -3 else 1
            inner, outer = y + sign * half, y + sign * (half + OUTER_TAB)
            low, high = min(inner, outer), max(inner, outer)
            rect(cell, "met3", x - half - PLATE_ENCLOSURE, low, x + half + PLATE_ENCLOSURE, high)
            rect(cell, "met4", x - half, low, x + half, high)
            cut_array(cell, "via3", x - half + 0.5, low + 0.3, x + half - 0.5, high - 0.3, 0.2, CAPM_VIA_PITCH)
            if column < 3:
                rect(cell, "met3", x + half, y - 1.5, x + half + GAP, y + 1.5)

    # met4 straps down the sides
    for sign in (-1, 1):
        edge = sign * (3.5 * PITCH + half)
        outer = edge + sign * OUTER_TAB
        rect(cell, "met4", min(edge, outer), -2.5 * PITCH - half, max(edge, outer), 2.5 * PITCH + half)


# Switch block: each pair is an n device under a p device on the same S/D columns
# (n device, p device, finger width, fingers, column nets, n gate, p gate)
PAIRS = (
    ("nfet_01v8", "pfet_01v8", 1, 1, ("vo", "t2"), "g2_b", "g2"),
    ("nfet_01v8_lvt", "pfet_01v8_lvt", 4, 2, ("t2", "g", "t2"), "g2", "g2_b"),
    ("nfet_01v8", "pfet_01v8", 1, 1, ("vo", "t1"), "g1_b", "g1"),
    ("nfet_01v8_lvt", "pfet_01v8_lvt", 4, 1, ("g", "t1"), "g1", "g1_b"),
    ("nfet_01v8", "pfet_01v8", 1, 1, ("vo", "t0"), "g0_b", "g0"),
    ("nfet_01v8_lvt", "pfet_01v8_lvt", 2, 1, ("g", "t0"), "g0", "g0_b"),
    ("nfet_01v8_lvt", "pfet_01v8_lvt", 4, 2, ("vo", "g", "vo"), "dump", "dump_b"),
)
COLUMN_NETS = ("vss", "vdd", "dump", "dump_b", "g2", "g2_b", "g1", "g1_b", "g0", "g0_b")
COLUMN_PITCH = 1.0
COLUMN_WIDTH = 0.5
N_GATE_RAILS = ("g2", "g2_b", "g1", "g1_b", "g0", "g0_b", "dump")
P_GATE_RAILS = ("g2_b", "g2", "g1_b", "g1", "g0_b", "g0", "dump_b")
SD_RAILS = ("g", "t2", "t1", "t0", "vo")
GATE_RAIL_PITCH = 0.6
GATE_RAIL_WIDTH = 0.32
SD_RAIL_PITCH = 0.8
SD_RAIL_WIDTH = 0.4
DEVICE_START = 11.5
DEVICE_GAP = 1.2
P_TOP = 13.0


def sd_rail_y(net):
    return 5.0 + SD_RAILS.index(net) * SD_RAIL_PITCH


def n_gate_rail_y(net):
    return -1.0 - N_GATE_RAILS.index(net) * GATE_RAIL_PITCH


def p_gate_rail_y(net):
    return P_TOP + 1.0 + P_GATE_RAILS.index(net) * GATE_RAIL_PITCH


def column_x(net):
    return COLUMN_NETS.index(net) * COLUMN_PITCH


def draw_switches(cell):
    """Trim, reset and dump switches of one side, in local coordinates; returns the block's bottom and top."""
    x = DEVICE_START
    for n_device, p_device, w, fingers, nets, n_gate, p_gate in PAIRS:
        # The n device's 0.56 um S/D gives the lvt p device's pitch at l = 0.35, so one
        # met1 column serves both.
        lvt = p_device.endswith("lvt")
        p_l, p_sd = (0.35, 0.36) if lvt else (0.15, 0.56)
        n = mosfet(cell, x, 0.0, n_device, w, 0.15, fingers, sd=0.56, gate_side="bottom")
        p = mosfet(cell, x + (0.1 if lvt else 0.0), P_TOP - w, p_device, w, p_l, fingers, sd=p_sd, gate_side="top", well=False)

        # S/D columns straight from the n device to the p device, each onto its rail
        for net, low, high in zip(nets, n.sd, p.sd):
            centre = low.center().x
            rect(cell, "met1", centre - 0.115, low.top - 0.1, centre + 0.115, high.bottom + 0.1)
            via(cell, centre, sd_rail_y(net), "met1", "met2")

        # gates onto their rails
        for device, rail_y in ((n, n_gate_rail_y(n_gate)), (p, p_gate_rail_y(p_gate))):
            first, last = device.gates[0], device.gates[-1]
            rect(cell, "met1", first.left, first.bottom, last.right, last.top)
            centre = first.center().x
            rect(cell, "met1", centre - 0.145, min(first.bottom, rail_y), centre + 0.145, max(first.top, rail_y))
            via(cell, centre, rail_y, "met1", "met2")
        x = n.diff.right + DEVICE_GAP
    right = x - DEVICE_GAP

    # rails, each out to its column
    for net in SD_RAILS:
        y = sd_rail_y(net)
        rect(cell, "met2", DEVICE_START - 1.0, y - SD_RAIL_WIDTH / 2, right + 1.0, y + SD_RAIL_WIDTH / 2)
    for rails, place in ((N_GATE_RAILS, n_gate_rail_y), (P_GATE_RAILS, p_gate_rail_y)):
        for net in rails:
            y, column = place(net), column_x(net)
            rect(cell, "met2", column - 0.2, y - GATE_RAIL_WIDTH / 2, right + 0.5, y + GATE_RAIL_WIDTH / 2)
            via(cell, column, y, "met2", "met3")

    # body taps: substrate under the n gate rails, n-well over the p gate rails
    low = n_gate_rail_y(N_GATE_RAILS[-1]) - 1.0
    high = p_gate_rail_y(P_GATE_RAILS[-1]) + 1.0
    ground = tap(cell, DEVICE_START - 1.0, low - 0.5, right + 1.0, low, well="p")
    supply = tap(cell, DEVICE_START - 1.0, high, right + 1.0, high + 0.5, well="n")
    rect(cell, "nwell", DEVICE_START - 1.5, P_TOP - 4 - 0.4, right + 1.5, high + 0.5 + 0.18)
    for rail, net in ((ground, "vss"), (supply, "vdd")):
        y = rail.center().y
        rect(cell, "met1", column_x(net) - 0.3, rail.bottom, rail.left + 0.1, rail.top)
        via_stack(cell, column_x(net), y, "met1", "met3")

    # columns
    for net in COLUMN_NETS:
        column = column_x(net)
        rect(cell, "met3", column - COLUMN_WIDTH / 2, low - 0.5, column + COLUMN_WIDTH / 2, high + 0.5)
    return low - 0.5, high + 0.5


# Assembly: the p side is drawn once with its switches below the array's left end, the
# devices under the collectors; the n side is the same cell turned 180 degrees.
BLOCK_X = RING_LEFT - 22.3
BLOCK_Y = RING_BOTTOM - 25.1
VOP_Y = RING_BOTTOM - 3.5
VOP_DROP_X = RING_LEFT + 3.2
INVERTER = "sky130_fd_sc_hd__inv_1"
WELL_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
ROW_HEIGHT = 2.72
BUS_PITCH = 1.0
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def mcon_pad(cell, x, y):
    """An mcon from a kit cell's li pin up to met2, with met1 and met2 pads."""
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    via(cell, x, y, "met1", "met2")


def draw_half(layout):
    """The p units, their wiring and their switch block, in the cell's coordinates."""
    half = layout.create_cell("intcap_half")
    switches = layout.create_cell("intcap_switches")
    block_bottom, block_top = draw_switches(switches)
    half.insert(db.CellInstArray(switches.cell_index(), db.Trans(db.DTrans(BLOCK_X, BLOCK_Y).to_itype(layout.dbu))))
    draw_side(half, BLOCK_Y + sd_rail_y("g") - 0.5, VOP_Y)

    # collectors onto the block's rails
    for net in COLLECTORS:
        via_stack(half, collector_x(net), BLOCK_Y + sd_rail_y(net), "met2", "met4")

    # vop: collector out to the block, down in met3 to its rail
    right = -3.0 * PITCH + BOTTOM_TRACK
    rect(half, "met2", VOP_DROP_X - 0.5, VOP_Y - 0.5, right, VOP_Y + 0.5)
    rail = BLOCK_Y + sd_rail_y("vo")
    rect(half, "met3", VOP_DROP_X - 0.25, rail - 0.25, VOP_DROP_X + 0.25, VOP_Y + 0.25)
    via(half, VOP_DROP_X, VOP_Y, "met2", "met3")
    via(half, VOP_DROP_X, rail, "met2", "met3")

    # dummy ring's met4 strap down to the substrate tap
    strap = RING_LEFT - OUTER_TAB / 2
    ground = BLOCK_Y + block_bottom + 0.25
    rect(half, "met4", RING_LEFT - OUTER_TAB, ground - 0.4, RING_LEFT, RING_BOTTOM)
    via_stack(half, strap, ground, "met1", "met4")
    return half, block_bottom, block_top


def kit_cells(layout):
    """Copy the inverter and the well tap from the kit's library into the layout."""
    kit = db.Layout()
    kit.read(os.path.expandvars(KIT_CELLS))
    cells = {}
    for name in (INVERTER, WELL_TAP):
        target = layout.create_cell(name)
        target.copy_tree(kit.cell(name))
        cells[name] = target
    return cells


def draw_inverters(top, layout):
    """The three shared inverters, stacked left of the p block's columns."""
    cells = kit_cells(layout)

    left = BLOCK_X - 1.5 - 1.84
    base = BLOCK_Y + 0.5
    for row, bit in enumerate((2, 1, 0)):
        bottom = base + row * ROW_HEIGHT
        flip = row % 2 == 1
        for name, x in ((WELL_TAP, left), (INVERTER, left + 0.46)):
            trans = db.DTrans(db.DTrans.M0, x, bottom + ROW_HEIGHT) if flip else db.DTrans(x, bottom)
            top.insert(db.CellInstArray(cells[name].cell_index(), trans.to_itype(layout.dbu)))

        # A and Y onto their columns in met2
        for pin_x, pin_y, net in ((0.485, 1.195, f"g{bit}"), (0.885, 1.9, f"g{bit}_b")):
            x = left + 0.46 + pin_x
            y = bottom + ROW_HEIGHT - pin_y if flip else bottom + pin_y
            mcon_pad(top, x, y)
            column = BLOCK_X + column_x(net)
            rect(top, "met2", x - 0.16, y - 0.16, column + 0.2, y + 0.16)
            via(top, column, y, "met2", "met3")

    # row rails onto the supply columns
    for row in range(4):
        y = base + row * ROW_HEIGHT
        net = "vss" if row % 2 == 0 else "vdd"
        column = BLOCK_X + column_x(net)
        rect(top, "met1", left + 1.7, y - 0.24, column + 0.3, y + 0.24)
        via_stack(top, column, y, "met1", "met3")


def draw_bus(top, block_bottom, block_top):
    """The block columns round the array's left side and top to the turned block: nested L paths in met3."""
    count = len(COLUMN_NETS)
    n_top = -(BLOCK_Y + block_bottom)
    for i, net in enumerate(COLUMN_NETS):
        x = BLOCK_X + column_x(net)
        y = n_top + 1.5 + (count - i) * BUS_PITCH
        half = COLUMN_WIDTH / 2
        rect(top, "met3", x - half, BLOCK_Y + block_top - 0.5, x + half, y + half)
        rect(top, "met3", x - half, y - half, -x + half, y + half)
        rect(top, "met3", -x - half, n_top - 0.5, -x + half, y + half)


def draw_intcap(layout):
    """The integrating-capacitor cell: returns its top cell."""
    top = layout.create_cell("intcap")
    draw_ring(top)
    half, block_bottom, block_top = draw_half(layout)
    top.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.R180)))
    draw_inverters(top, layout)
    draw_bus(top, block_bottom, block_top)

    # ports
    for net, x, y, layer in (
        ("vgp", collector_x("g"), RING_BOTTOM, "met4"),
        ("vop", VOP_DROP_X + 2.0, VOP_Y, "met2"),
        ("vss", BLOCK_X + column_x("vss"), BLOCK_Y, "met3"),
        ("vdd", BLOCK_X + column_x("vdd"), BLOCK_Y, "met3"),
        ("dump", BLOCK_X + column_x("dump"), BLOCK_Y, "met3"),
        ("dump_b", BLOCK_X + column_x("dump_b"), BLOCK_Y, "met3"),
        ("g2", BLOCK_X + column_x("g2"), BLOCK_Y, "met3"),
        ("g1", BLOCK_X + column_x("g1"), BLOCK_Y, "met3"),
        ("g0", BLOCK_X + column_x("g0"), BLOCK_Y, "met3"),
    ):
        label(top, layer, x, y, net)
        if net in ("vgp", "vop"):
            label(top, layer, -x, -y, {"vgp": "vgn", "vop": "von"}[net])
    return top


# Transconductor

# Poly resistor units, as the kit's generator draws res_high_po: 2.0 um licon slots in
# heads 2.08 um long, rpm and psdm round the whole array.
SLOT = 0.19
SLOT_LENGTH = 2.0
SLOT_PITCH = 0.71
SLOT_MARGIN = 0.255
HEAD = 2.08
RES_SPACING = 0.48
NPC_GROW = 0.095
PSDM_GROW = 0.11
RPM_GROW = 0.2

# Routing
ROUTE_WIDTH = 0.4
ROUTE_PITCH = 0.8
VERTICAL_WIDTH = 0.5
LINK_WIDTH = 0.4
ISLAND_GAP = 0.7
RAIL_GAP = 1.6


def res_unit(cell, x, y, width, length):
    """One res_high_po unit, its body from y to y + length centred on x; returns its (bottom, top) met1 pads."""
    half = width / 2
    rect(cell, "poly", x - half, y - HEAD, x + half, y + length + HEAD)
    rect(cell, "polyres", x - half, y, x + half, y + length)
    rect(cell, "npc", x - half - NPC_GROW, y - HEAD - NPC_GROW, x + half + NPC_GROW, y + length + HEAD + NPC_GROW)
    count = int((width - 2 * SLOT_MARGIN - SLOT) / SLOT_PITCH + 1e-9) + 1
    slots = [x + (i - (count - 1) / 2) * SLOT_PITCH for i in range(count)]
    pads = []
    for low, high in ((y - SLOT_LENGTH, y), (y + length, y + length + SLOT_LENGTH)):
        for slot in slots:
            rect(cell, "licon", slot - SLOT / 2, low, slot + SLOT / 2, high)
        rect(cell, "li", x - half, low - 0.08, x + half, high + 0.08)
        for mx in contact_row(x - half + 0.06, x + half - 0.06, 0.36):
            for my in contact_row(low, high, 0.36):
                centred(cell, "mcon", mx, my, CONTACT, CONTACT)
        pads.append(rect(cell, "met1", x - half + 0.05, low - 0.055, x + half - 0.05, high + 0.055))
    return pads


def res_array(cell, x, y, width, length, count):
    """A row of count units centred on x, bodies from y up; returns each unit's (bottom, top) pads, left to right."""
    pitch = width + RES_SPACING
    first = x - (count - 1) * pitch / 2
    units = [res_unit(cell, first + i * pitch, y, width, length) for i in range(count)]
    left, right = first - width / 2, first + (count - 1) * pitch + width / 2
    rect(cell, "psdm", left - PSDM_GROW, y - HEAD - PSDM_GROW, right + PSDM_GROW, y + length + HEAD + PSDM_GROW)
    rect(cell, "rpm", left - RPM_GROW, y - HEAD - RPM_GROW, right + RPM_GROW, y + length + HEAD + RPM_GROW)
    return units


class Router:
    """met2 buses that grow to whatever reaches them, met3 verticals between them and met4 links across."""

    def __init__(self, cell):
        self.cell = cell
        self.buses = {}

    def bus(self, key, y):
        """Register a bus at height y, or return the one already there."""
        return self.buses.setdefault(key, [y, []])[0]

    def tap(self, key, x):
        """A via1 from a met1 column at x onto the bus."""
        via(self.cell, x, self.y(key), "met1", "met2")
        self.buses[key][1].append(x)

    def reach(self, key, x):
        self.buses[key][1].append(x)

    def y(self, key):
        return self.buses[key][0]

    def vertical(self, x, keys, span=()):
        """A met3 line at x through the buses in keys (and the heights in span), with a via2 on each."""
        ys = [self.y(key) for key in keys]
        for key, y in zip(keys, ys):
            via(self.cell, x, y, "met2", "met3")
            self.reach(key, x)
        low, high = min(ys + list(span)), max(ys + list(span))
        rect(self.cell, "met3", x - VERTICAL_WIDTH / 2, low - 0.245, x + VERTICAL_WIDTH / 2, high + 0.245)

    def link(self, y, *xs):
        """A met4 line at y between met3 verticals at xs, with a via3 on each."""
        for x in xs:
            via(self.cell, x, y, "met3", "met4")
        rect(self.cell, "met4", min(xs) - 0.3, y - LINK_WIDTH / 2, max(xs) + 0.3, y + LINK_WIDTH / 2)

    def label(self, key, text):
        y, xs = self.buses[key]
        label(self.cell, "met2", min(xs), y, text)

    def finish(self):
        for y, xs in self.buses.values():
            rect(self.cell, "met2", min(xs) - 0.25, y - ROUTE_WIDTH / 2, max(xs) + 0.25, y + ROUTE_WIDTH / 2)


@dataclass
class Island:
    """One diffusion strip: its S/D nets left to right and its gate nets; w and l override the row's."""
    sd: list
    gates: list
    w: float = 0.0
    l: float = 0.0


@dataclass
class Band:
    """What a drawn block leaves for the routing: its extent, diffusion height and tap rail."""
    bottom: float
    top: float
    left: float
    right: float
    y: float = 0.0
    rail: db.DBox = None
    gate_rail: db.DBox = None
    pads: dict = field(default_factory=dict)


def default_sd(l):
    """S/D length that keeps neighbouring gate pads 0.21 apart (poly.2)."""
    return max(0.36, max(l, 0.33) + 0.21 - l)


def mos_row(cell, router, name, device, x_centre, top, w, l, islands, gate_side, gate_nets, sd_nets, supply,
            gap=ISLAND_GAP, span=None, gate_name=None, gate_tap=False):
    """Draw a row of islands below the height top, with its buses and its tap rail on the S/D side.

    gate_nets and sd_nets list each side's buses, nearest first. S/D columns on the supply net run to the
    tap rail; a gate with no bus jogs to the S/D column of its own net beside it (dummies, diodes). A
    tall row takes a second rail beyond its gate buses, since no diffusion may be 15 um from a tap (LU.2, LU.3).
    """
    polarity = device[0]
    sizes = [(one.w or w, one.l or l) for one in islands]
    widths = [len(one.sd) * default_sd(size[1]) + len(one.gates) * size[1] for one, size in zip(islands, sizes)]
    tallest = span or max(size[0] for size in sizes)
    up = gate_side == "top"

    # heights of the diffusion, buses and rail
    gate_reach = 1.1 + max(0, len(gate_nets) - 1) * ROUTE_PITCH + (1.7 if gate_tap else 0.4)
    sd_reach = 0.9 + max(0, len(sd_nets) - 1) * ROUTE_PITCH + RAIL_GAP + 0.5
    y = top - gate_reach - tallest if up else top - sd_reach - tallest
    bottom = y - sd_reach if up else y - gate_reach
    gate_y = {net: (y + tallest + 1.1 + i * ROUTE_PITCH) if up else (y - 1.1 - i * ROUTE_PITCH) for i, net in enumerate(gate_nets)}
    sd_y = {net: (y - 0.9 - i * ROUTE_PITCH) if up else (y + tallest + 0.9 + i * ROUTE_PITCH) for i, net in enumerate(sd_nets)}
    rail_y = y - 0.9 - (len(sd_nets) - 1) * ROUTE_PITCH - RAIL_GAP if up else y + tallest + 0.9 + (len(sd_nets) - 1) * ROUTE_PITCH + RAIL_GAP
    gate_name = gate_name or name
    for net, height in gate_y.items():
        router.bus((gate_name, "g", net), height)
    for net, height in sd_y.items():
        router.bus((name, "sd", net), height)

    # islands
    total = sum(widths) + gap * (len(islands) - 1)
    left = x = x_centre - total / 2
    band = Band(bottom, top, left, left + total, y)
    for island, width, (height, length) in zip(islands, widths, sizes):
        drawn = mosfet(cell, x, y, device, height, length, len(island.gates), sd=default_sd(length), gate_side=gate_side, well=False)
        for net, column in zip(island.sd, drawn.sd):
            cx = column.center().x
            target = rail_y if net == supply else sd_y[net]
            if up:
                rect(cell, "met1", cx - 0.115, target, cx + 0.115, column.bottom)
            else:
                rect(cell, "met1", cx - 0.115, column.top, cx + 0.115, target)
            if net != supply:
                router.tap((name, "sd", net), cx)
        for index, (net, pad) in enumerate(zip(island.gates, drawn.gates)):
            gx, gy = pad.center().x, pad.center().y
            if net in gate_y:
                rect(cell, "met1", gx - 0.115, min(gy, gate_y[net]), gx + 0.115, max(gy, gate_y[net]))
                router.tap((gate_name, "g", net), gx)
                continue
            side = index if island.sd[index] == net else index + 1
            if island.sd[side] != net:
                raise ValueError(f"{name}: gate {net} has no bus and no column beside it")
            column = drawn.sd[side]
            cx = column.center().x
            rect(cell, "met1", min(cx - 0.115, pad.left), pad.bottom, max(cx + 0.115, pad.right), pad.top)
            if up:
                rect(cell, "met1", cx - 0.115, column.top - 0.1, cx + 0.115, pad.top)
            else:
                rect(cell, "met1", cx - 0.115, pad.bottom, cx + 0.115, column.bottom + 0.1)
        x += width + gap

    # row-wide implant and threshold layers, so that islands share one shape of each
    implant = "nsdm" if polarity == "n" else "psdm"
    rect(cell, implant, left - 0.125, y - 0.125, left + total + 0.125, y + tallest + 0.125)
    if device.endswith("lvt"):
        rect(cell, "lvtn", left - 0.18, y - 0.18, left + total + 0.18, y + tallest + 0.18)

    # tap rails, in the row's own well
    well = "n" if polarity == "p" else "p"
    band.rail = tap(cell, left - 0.5, rail_y - 0.25, left + total + 0.5, rail_y + 0.25, well)
    low, high = (rail_y - 0.25, y + tallest) if up else (y, rail_y + 0.25)
    if gate_tap:
        far = y + tallest + 1.1 + (len(gate_nets) - 1) * ROUTE_PITCH + 1.2 if up else y - 1.1 - (len(gate_nets) - 1) * ROUTE_PITCH - 1.2
        band.gate_rail = tap(cell, left - 0.5, far - 0.25, left + total + 0.5, far + 0.25, well)
        low, high = (low, far + 0.25) if up else (far - 0.25, high)
    if polarity == "p":
        rect(cell, "nwell", left - 0.5 - WELL_ENCLOSURE, low - WELL_ENCLOSURE, left + total + 0.5 + WELL_ENCLOSURE,
             high + WELL_ENCLOSURE)
    return band


def rail_to(cell, rail, x):
    """Carry a tap rail in met1 out to a supply vertical at x and up to met3."""
    y = rail.center().y
    rect(cell, "met1", min(x, rail.left), y - 0.24, max(x, rail.right), y + 0.24)
    via(cell, x, y, "met1", "met2")
    via(cell, x, y, "met2", "met3")
    return y


def res_block(cell, router, name, x_centre, top, width, length, pattern, chains, supply, supply_side):
    """Draw a resistor array below the height top and wire its chains; returns its Band and each node's pads.

    pattern gives each place (chain, index), or None for a dummy; chains maps a chain to its nodes, the
    first at the bottom. A node whose two units stand side by side is bridged in met1; any other takes a
    met2 track, and the supply's track lies outermost. Dummies are shorted over their bodies to the supply.
    """
    tracks = {"bottom": [], "top": []}
    nodes = {}
    pitch = width + RES_SPACING
    for place, entry in enumerate(pattern):
        if entry is None:
            nodes.setdefault((supply_side, supply), []).append(place)
            continue
        chain, index = entry
        names = chains[chain]
        sides = ("bottom", "top") if index % 2 == 0 else ("top", "bottom")
        nodes.setdefault((sides[0], names[index]), []).append(place)
        nodes.setdefault((sides[1], names[index + 1]), []).append(place)

    # tracks, by interval colouring on each side; the supply outermost
    bridged, levels = set(), {}
    for (side, net), places in sorted(nodes.items(), key=lambda item: min(item[1])):
        if net == supply:
            continue
        if len(places) == 2 and abs(places[0] - places[1]) == 1:
            bridged.add((side, net))
            continue
        low, high = min(places), max(places)
        level = 0
        while any(not (high < a - 0.6 or low > b + 0.6) for a, b, other in tracks[side] if other == level):
            level += 1
        tracks[side].append((low, high, level))
        levels[(side, net)] = level
    for side in tracks:
        count = max((level for _, _, level in tracks[side]), default=-1) + 1
        if (side, supply) in nodes:
            levels[(side, supply)] = count

    inner = {side: max((level for (s, _), level in levels.items() if s == side), default=-1) + 1 for side in tracks}
    body_y = top - HEAD - 1.0 - inner["top"] * ROUTE_PITCH - length
    units = res_array(cell, x_centre, body_y, width, length, len(pattern))
    pad_top, pad_bottom = body_y + length + HEAD, body_y - HEAD
    first = x_centre - (len(pattern) - 1) * pitch / 2

    for (side, net), places in nodes.items():
        pads = [units[place][0 if side == "bottom" else 1] for place in places]
        if (side, net) in bridged:
            rect(cell, "met1", min(p.left for p in pads), pads[0].bottom, max(p.right for p in pads), pads[0].top)
            continue
        level = levels[(side, net)]
        y = pad_top + 0.9 + level * ROUTE_PITCH if side == "top" else pad_bottom - 0.9 - level * ROUTE_PITCH
        key = (name, net if net == supply else f"{side}:{net}")
        router.bus(key, y)
        for place, pad in zip(places, pads):
            x = first + place * pitch
            if side == "top":
                rect(cell, "met1", x - 0.15, pad.top - 0.1, x + 0.15, y)
            else:
                rect(cell, "met1", x - 0.15, y, x + 0.15, pad.bottom + 0.1)
            router.tap(key, x)

    for place, entry in enumerate(pattern):
        if entry is None:
            low, high = units[place]
            rect(cell, "met1", low.left, low.bottom, low.right, high.top)

    outer_bottom = pad_bottom - 0.9 - inner["bottom"] * ROUTE_PITCH
    band = Band(outer_bottom - 0.2, top, first - width / 2, first + (len(pattern) - 1) * pitch + width / 2, body_y)
    band.pads = {(side, net): [(first + p * pitch, units[p][0 if side == "bottom" else 1]) for p in places]
                 for (side, net), places in nodes.items()}
    return band


# Floorplan. The main column is mirrored about x = 0, from the top: load resistors, loads,
# input pair, range switch, degeneration, the two tail rows and the tail resistors. The
# CMFB, the hold switch with its capacitor and the input short stand in a side column on
# the right, reached over met4.
VSS_X = -60.0
VDD_X = 60.0
SIDE_X = 98.0
SIDE_VDD_X = 63.5
SIDE_VSS_X = 133.0
ROW_GAP = 2.0
SIDE_PITCH = 1.2
LOOP_BREAK = 0.52
SIDE_NETS = ("outp", "outn", "inp", "inn", "fa", "fb", "fx", "fy", "fyw", "cg", "pk", "pk_b", "short", "short_b")
OUT_X = 1.2
IN_X = 1.2


def interleave(first, second, count):
    """Two chains of count units alternating, the second running the other way so that it is the first mirrored."""
    return [(first, (place - 1) // 2) if place % 2 else (second, (2 * count - place) // 2) for place in range(1, 2 * count + 1)]


def chain(start, stem, count, end):
    return [start] + [f"{stem}_{i}" for i in range(1, count)] + [end]


def side_column_x(net):
    return SIDE_X - 22.0 + SIDE_NETS.index(net) * SIDE_PITCH


def draw_gm_main(cell, router, vdd, vss):
    """The main column, with its supply rails and buses noted in vdd and vss."""
    # load resistors
    rl = res_block(cell, router, "rl", 0.0, 0.0, 5.73, 72.86, [None] + interleave("RL1", "RL2", 6) + [None],
                   {"RL1": chain("vdd", "rl1", 6, "l1"), "RL2": chain("vdd", "rl2", 6, "l2")}, "vdd", "bottom")
    vdd["keys"].append(("rl", "vdd"))

    # loads: XMLP (A) and XMLN (B) finger by finger, ABBA with dummies
    dummy = Island(["vdd", "vdd"], ["vdd"])
    a1, aa = Island(["l1", "outp"], ["vbpr"]), Island(["l1", "outp", "l1"], ["vbpr"] * 2)
    b1, bb = Island(["outn", "l2"], ["vbpr"]), Island(["l2", "outn", "l2"], ["vbpr"] * 2)
    loads = mos_row(cell, router, "load", "pfet_01v8_lvt", 0.0, rl.bottom - ROW_GAP, 10, 4,
                    [dummy, a1] + [bb, aa] * 4 + [b1, dummy], "top", ["vbpr"], ["l1", "outp", "outn", "l2"], "vdd")
    vdd["rails"].append(rail_to(cell, loads.rail, VDD_X))

    # input pair: XM1 (A) and XM2 (B), ABBA five times with dummies
    dummy = Island(["vss", "vss"], ["vss"])
    a1, aa, a2 = Island(["s1", "outp"], ["inp"]), Island(["s1", "outp", "s1"], ["inp"] * 2), Island(["outp", "s1"], ["inp"])
    bb = Island(["s2", "outn", "s2"], ["inn"] * 2)
    pair = mos_row(cell, router, "pair", "nfet_01v8_lvt", 0.0, loads.bottom - ROW_GAP, 20, 1,
                   [dummy, a1] + [bb, aa] * 4 + [bb, a2, dummy], "bottom", ["inp", "inn"], ["s1", "outp", "outn", "s2"], "vss",
                   gate_tap=True)
    vss["rails"] += [rail_to(cell, pair.rail, VSS_X), rail_to(cell, pair.gate_rail, VSS_X)]

    # range switch, centred over the degeneration
    top = pair.bottom - ROW_GAP
    switch_n = mos_row(cell, router, "sw", "nfet_01v8", -3.0, top, 10, 0.15, [Island(["ra", "rb", "ra", "rb", "ra"], ["lf_b"] * 4)],
                       "bottom", ["lf_b"], ["ra", "rb"], "vss", span=10)
    switch_p = mos_row(cell, router, "sw", "pfet_01v8", 3.0, top, 5, 0.15, [Island(["ra", "rb", "ra"], ["lf"] * 2)],
                       "bottom", ["lf"], ["ra", "rb"], "vdd", span=10)
    vss["rails"].append(rail_to(cell, switch_n.rail, VSS_X))
    vdd["rails"].append(rail_to(cell, switch_p.rail, VDD_X))

    # degeneration: R1A, R2A, R2B, R1B in one row, unit by unit, with two dummies at each end
    nodes = (["s1", "r1a_1", "r1a_2", "ra"] + [f"r2a_{i}" for i in range(1, 14)] + ["rm"]
             + [f"r2b_{i}" for i in range(1, 14)] + ["rb", "r1b_1", "r1b_2", "s2"])
    deg = res_block(cell, router, "deg", 0.0, switch_n.bottom - ROW_GAP, 1.41, 16.0,
                    [None, None] + [("deg", i) for i in range(34)] + [None, None], {"deg": nodes}, "vss", "bottom")
    vss["keys"].append(("deg", "vss"))
    for net in ("ra", "rb"):
        places = deg.pads[("top", net)]
        x = sum(place for place, _ in places) / 2
        y = router.y(("sw", "sd", net))
        rect(cell, "met1", x - 0.15, places[0][1].top - 0.1, x + 0.15, y)
        router.tap(("sw", "sd", net), x)

    # split tails in two rows, each the other's mirror: XMT1 (A), XMT2 (B)
    a1, aa, a2 = Island(["t1", "s1"], ["vbnr"]), Island(["t1", "s1", "t1"], ["vbnr"] * 2), Island(["s1", "t1"], ["vbnr"])
    b1, bb, b2 = Island(["t2", "s2"], ["vbnr"]), Island(["t2", "s2", "t2"], ["vbnr"] * 2), Island(["s2", "t2"], ["vbnr"])
    tail1 = mos_row(cell, router, "tail1", "nfet_01v8", 0.0, deg.bottom - ROW_GAP, 10, 8,
                    [dummy, a1, bb, aa, bb, aa, b2, dummy], "bottom", ["vbnr"], ["s1", "t1", "t2", "s2"], "vss", gate_name="tail")
    tail2 = mos_row(cell, router, "tail2", "nfet_01v8", 0.0, tail1.bottom + 0.8, 10, 8,
                    [dummy, b1, aa, bb, aa, bb, a2, dummy], "top", ["vbnr"], ["s2", "t2", "t1", "s1"], "vss", gate_name="tail")
    vss["rails"] += [rail_to(cell, tail1.rail, VSS_X), rail_to(cell, tail2.rail, VSS_X)]

    # tail resistors
    rt = res_block(cell, router, "rt", 0.0, tail2.bottom - ROW_GAP, 5.73, 72.86, [None] + interleave("RT1", "RT2", 5) + [None],
                   {"RT1": chain("vss", "rt1", 5, "t1"), "RT2": chain("vss", "rt2", 5, "t2")}, "vss", "bottom")
    vss["keys"].append(("rt", "vss"))

    # verticals between the rows
    for net, sign in (("1", 1), ("2", -1)):
        router.vertical(rl.pads[("bottom", "l" + net)][0][0], [("rl", "bottom:l" + net), ("load", "sd", "l" + net)])
        router.vertical(-sign * OUT_X, [("load", "sd", ("outp", "outn")[sign < 0]), ("pair", "sd", ("outp", "outn")[sign < 0])])
        router.vertical(deg.pads[("bottom", "s" + net)][0][0],
                        [("pair", "sd", "s" + net), ("deg", "bottom:s" + net), ("tail1", "sd", "s" + net), ("tail2", "sd", "s" + net)])
        router.vertical(rt.pads[("top", "t" + net)][0][0], [("tail1", "sd", "t" + net), ("tail2", "sd", "t" + net), ("rt", "top:t" + net)])


def draw_gm_side(cell, router, vdd, vss):
    """The side column; returns the bus keys of its verticals and the heights that each must reach."""
    # CMFB resistors RC1 (A), RDX (B), RDY (C), RC2 (D): ABCDDCBA four times
    names = {"A": "RC1", "B": "RDX", "C": "RDY", "D": "RC2"}
    counts, pattern = {}, [None]
    for letter in "ABCDDCBA" * 4:
        pattern.append((names[letter], counts.get(letter, 0)))
        counts[letter] = counts.get(letter, 0) + 1
    pattern.append(None)
    chains = {"RC1": chain("vdd", "rc1", 8, "c1"), "RC2": chain("vdd", "rc2", 8, "c2"),
              "RDX": chain("vdd", "rdx", 8, "dx"), "RDY": chain("vdd", "rdy", 8, "dy")}
    rc = res_block(cell, router, "rc", SIDE_X, 0.0, 1.41, 66.73, pattern, chains, "vdd", "bottom")
    vdd["keys"].append(("rc", "vdd"))
    vdd["side_keys"] = [("rc", "vdd")]

    # CMFB loads XMCP (A), XMDX (B), XMDY (C), XMCN (D): ABCDDCBA with dummies
    dummy = Island(["vdd", "vdd"], ["vdd"])
    left = [Island(["c1", "outp"], ["cg"]), Island(["dx", "fx"], ["fx"]), Island(["dy", "fy"], ["fy"]), Island(["c2", "outn"], ["cg"])]
    right = [Island(one.sd[::-1], one.gates) for one in reversed(left)]
    loads = mos_row(cell, router, "cmp", "pfet_01v8_lvt", SIDE_X, rc.bottom - ROW_GAP, 10, 4, [dummy] + left + right + [dummy],
                    "bottom", ["cg"], ["c1", "dx", "dy", "c2", "outp", "outn", "fx", "fy"], "vdd", gate_tap=True)
    vdd["side"] += [rail_to(cell, loads.rail, SIDE_VDD_X), rail_to(cell, loads.gate_rail, SIDE_VDD_X)]
    for net in ("c1", "dx", "dy", "c2"):
        router.vertical(rc.pads[("bottom", net)][0][0], [("rc", "bottom:" + net), ("cmp", "sd", net)])

    # p side of the input short and of the hold switch
    switches_p = mos_row(cell, router, "swp", "pfet_01v8", SIDE_X - 12.0, loads.bottom - ROW_GAP, 2, 0.15,
                         [Island(["inp", "inn"], ["short_b"]), Island(["fyw", "cg"], ["pk"], w=0.42)],
                         "bottom", ["short_b", "pk"], ["inp", "inn", "fyw", "cg"], "vdd", gap=2.0)
    vdd["side"].append(rail_to(cell, switches_p.rail, SIDE_VDD_X))

    # CMFB sense pairs XFA1, XFA2 (three fingers), XFB2 (three), XFB1 on one strip; the hold diodes beside them
    dummy = Island(["vss", "vss"], ["vss"])
    sense = mos_row(cell, router, "cmn", "nfet_01v8_lvt", SIDE_X - 4.0, switches_p.bottom - ROW_GAP, 4, 2,
                    [dummy, Island(["fx", "fa", "fy", "fa", "fy", "fb", "fy", "fb", "fx"],
                                   ["outp"] + ["vxref"] * 6 + ["outn"]), dummy,
                     Island(["fyw", "cg", "fyw"], ["fyw", "cg"], w=1, l=0.35)],
                    "top", ["outp", "vxref", "outn", "fyw", "cg"], ["fx", "fa", "fy", "fb", "fyw", "cg"], "vss", gap=1.5)
    vss["side"].append(rail_to(cell, sense.rail, SIDE_VSS_X))

    # CMFB tails, n side of the input short and of the hold switch
    tails = mos_row(cell, router, "cmt", "nfet_01v8", SIDE_X - 4.0, sense.bottom - ROW_GAP, 8, 2,
                    [Island(["fa", "vss", "fb"], ["vbn", "vbn"]), Island(["inp", "inn"], ["short"], w=2, l=0.15),
                     Island(["fyw", "cg"], ["pk_b"], w=0.42, l=0.15)],
                    "top", ["vbn", "short", "pk_b"], ["fa", "fb", "inp", "inn", "fyw", "cg"], "vss", gap=2.0)
    vss["side"].append(rail_to(cell, tails.rail, SIDE_VSS_X))

    # inverters for pk and short, two flipped rows right of the verticals
    kit = kit_cells(cell.layout())
    base = tails.bottom - ROW_GAP - 0.3 - 2 * ROW_HEIGHT
    left = side_column_x(SIDE_NETS[-1]) + 2.0
    pins = {}
    for row, (a_net, y_net) in enumerate((("pk", "pk_b"), ("short", "short_b"))):
        bottom = base + row * ROW_HEIGHT
        flip = row % 2 == 1
        for name, x in ((WELL_TAP, left), (INVERTER, left + 0.46)):
            trans = db.DTrans(db.DTrans.M0, x, bottom + ROW_HEIGHT) if flip else db.DTrans(x, bottom)
            cell.insert(db.CellInstArray(kit[name].cell_index(), trans.to_itype(cell.layout().dbu)))
        for pin_x, pin_y, net in ((0.485, 1.195, a_net), (0.885, 1.9, y_net)):
            x = left + 0.46 + pin_x
            y = bottom + ROW_HEIGHT - pin_y if flip else bottom + pin_y
            mcon_pad(cell, x, y)
            rect(cell, "met2", side_column_x(net) - 0.2, y - 0.15, x + 0.16, y + 0.15)
            via(cell, side_column_x(net), y, "met2", "met3")
            pins[net] = y
    for row in range(3):
        y = base + row * ROW_HEIGHT
        if row % 2:
            rect(cell, "met1", SIDE_VDD_X, y - 0.24, left + 0.2, y + 0.24)
            via(cell, SIDE_VDD_X, y, "met1", "met2")
            via(cell, SIDE_VDD_X, y, "met2", "met3")
            vdd["side"].append(y)
        else:
            rect(cell, "met1", left + 1.7, y - 0.24, SIDE_VSS_X, y + 0.24)
            via(cell, SIDE_VSS_X, y, "met1", "met2")
            via(cell, SIDE_VSS_X, y, "met2", "met3")
            vss["side"].append(y)

    # loop-break resistor: fy on its upper contact, fyw on its lower one
    x = (side_column_x("fy") + side_column_x("fyw")) / 2
    body = base - 4.0
    low, high = res_array(cell, x, body, 5.73, LOOP_BREAK, 1)[0]
    ends = {"fy": high.center().y, "fyw": low.center().y}
    for net, y in ends.items():
        via(cell, side_column_x(net), y, "met1", "met2")
        via(cell, side_column_x(net), y, "met2", "met3")

    # hold capacitor: top plate cg over met4 from the cg vertical, bottom plate vdd
    cap_y = body - HEAD - 4.0 - 7.5
    cap_x = SIDE_X + 2.0
    strip = cap_x - 6.0
    mim_unit(cell, cap_x, cap_y, 15.0, [("x", strip)])
    reach = cap_y + 7.5 + 2.0
    via(cell, side_column_x("cg"), reach, "met3", "met4")
    rect(cell, "met4", side_column_x("cg") - 0.3, reach - 0.5, strip + 0.5, reach + 0.3)
    rect(cell, "met4", strip - 0.5, cap_y, strip + 0.5, reach + 0.3)
    rect(cell, "met3", SIDE_VDD_X - 0.25, cap_y - 1.0, cap_x - 7.6, cap_y + 1.0)
    vdd["side"].append(cap_y)

    # verticals
    spans = {"pk": [pins["pk"]], "pk_b": [pins["pk_b"]], "short": [pins["short"]], "short_b": [pins["short_b"]],
             "fy": [ends["fy"]], "fyw": [ends["fyw"]], "cg": [reach]}
    keys = {
        "outp": [("cmp", "sd", "outp"), ("cmn", "g", "outp")],
        "outn": [("cmp", "sd", "outn"), ("cmn", "g", "outn")],
        "inp": [("swp", "sd", "inp"), ("cmt", "sd", "inp")],
        "inn": [("swp", "sd", "inn"), ("cmt", "sd", "inn")],
        "fa": [("cmn", "sd", "fa"), ("cmt", "sd", "fa")],
        "fb": [("cmn", "sd", "fb"), ("cmt", "sd", "fb")],
        "fx": [("cmp", "sd", "fx"), ("cmn", "sd", "fx")],
        "fy": [("cmp", "sd", "fy"), ("cmn", "sd", "fy")],
        "fyw": [("swp", "sd", "fyw"), ("cmn", "g", "fyw"), ("cmn", "sd", "fyw"), ("cmt", "sd", "fyw")],
        "cg": [("cmp", "g", "cg"), ("swp", "sd", "cg"), ("cmn", "g", "cg"), ("cmn", "sd", "cg"), ("cmt", "sd", "cg")],
        "pk": [("swp", "g", "pk")], "pk_b": [("cmt", "g", "pk_b")],
        "short": [("cmt", "g", "short")], "short_b": [("swp", "g", "short_b")],
    }
    return keys, spans


def draw_gm(layout):
    """The transconductor: returns its top cell."""
    cell = layout.create_cell("gm")
    router = Router(cell)
    vdd, vss = {"keys": [], "rails": [], "side": []}, {"keys": [], "rails": [], "side": []}
    draw_gm_main(cell, router, vdd, vss)
    keys, spans = draw_gm_side(cell, router, vdd, vss)

    # links from the main column over met4, each at the height of a main bus
    for net, x, key in (("outp", -OUT_X, ("load", "sd", "outp")), ("outn", OUT_X, ("load", "sd", "outn")),
                        ("inp", -IN_X, ("pair", "g", "inp")), ("inn", IN_X, ("pair", "g", "inn"))):
        y = router.y(key)
        if net in ("inp", "inn"):
            router.vertical(x, [key])
        router.link(y, x, side_column_x(net))
        spans.setdefault(net, []).append(y)
    for net, net_keys in keys.items():
        router.vertical(side_column_x(net), net_keys, spans.get(net, ()))

    # supplies
    router.vertical(VDD_X, vdd["keys"], vdd["rails"])
    router.vertical(SIDE_VDD_X, vdd["side_keys"], vdd["side"])
    router.vertical(VSS_X, vss["keys"], vss["rails"])
    router.vertical(SIDE_VSS_X, [("rt", "vss")], vss["side"])
    label(cell, "met3", VDD_X, vdd["rails"][0], "vdd")
    label(cell, "met3", VSS_X, vss["rails"][0], "vss")

    # ports and the inner nets that benches probe
    for key, text in (
        (("pair", "g", "inp"), "inp"), (("pair", "g", "inn"), "inn"), (("cmt", "g", "short"), "short"),
        (("load", "sd", "outp"), "outp"), (("load", "sd", "outn"), "outn"), (("swp", "g", "pk"), "pk"),
        (("sw", "g", "lf"), "lf"), (("sw", "g", "lf_b"), "lf_b"), (("tail", "g", "vbnr"), "vbnr"),
        (("load", "g", "vbpr"), "vbpr"), (("cmt", "g", "vbn"), "vbn"), (("cmn", "g", "vxref"), "vxref"),
        (("tail1", "sd", "t1"), "t1"), (("tail1", "sd", "t2"), "t2"), (("pair", "sd", "s1"), "s1"),
        (("pair", "sd", "s2"), "s2"), (("cmp", "g", "cg"), "cg"), (("cmp", "sd", "fy"), "fy"), (("swp", "sd", "fyw"), "fyw"),
    ):
        router.label(key, text)
    router.finish()
    return cell


CELLS = {"gm": draw_gm, "commutator": draw_commutator, "intcap": draw_intcap}


def main(argv):
    """Write build/layout/CELL.gds for each named cell, or for every cell drawn here."""
    folder = Path(argv[0]) if argv else Path("build/layout")
    for name in argv[1:] or list(CELLS):
        layout = new_layout()
        write_gds(CELLS[name](layout), folder / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
