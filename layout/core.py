# ----------------------------------------------------------------------------
# core.py  op-amp and CMFB layout from the kit's PCells
# ----------------------------------------------------------------------------

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KLAYOUT_PYTHON, KLAYOUT_PYTHON + "/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

GRID       = 0.005
VIA        = 0.19     # Via1 to Via4
PAD        = 0.31     # Metal1 around a via, 0.09 um2 at least
LINE       = 0.29     # Metal2 to Metal4 via pads
WIRE       = 0.20     # Metal2 to Metal4 wires
TRACK      = 1.00     # Metal3 track pitch
SPINE      = 1.20     # Metal4 spine pitch
MARGIN     = 1.20     # row edge to the first track
DEVICE_GAP = 1.20
TAP        = 1.0
GROUP_GAP  = 4.0
CAP_GAP    = 2.0
MIM_AREA   = 1.5      # fF/um2
MIM_EDGE   = 0.04     # fF/um
SHIELD     = "VSS"

# Supply spines and their Via3 from the SG13G2 Process Specification (Rev.
# 1.2), section 2.15, Maximum Current Densities (11 years at 105 C): 2 mA/um
# of Metal4 wider than 0.3 um and 0.4 mA a Via3 cut. About 156 uA reach one
# spine at ss_cold, which is 0.20 mA/um on 0.8 um and 0.08 mA a cut on two
# cuts, so the spines keep a factor of ten and the vias a factor of five.
SUPPLIES      = ("VDD", "VSS")
SUPPLY_SPINE  = 0.80
SUPPLY_CUTS   = 2

NULLING_LENGTH = 40     # R3 and R4, um of rppd

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# MOS terminals are drain, gate, source. Each row lists well groups, each a
# well net (None on the substrate) and its devices left to right. A tap
# stands between neighbouring devices and at both ends of every group.

def mos(name, kind, drain, gate, source, w, l, ng=1):
    return dict(name=name, kind=kind, d=drain, g=gate, s=source, w=w, l=l, ng=ng)


def res(name, kind, plus, minus, w, l, segments=1):
    return dict(name=name, kind=kind, a=plus, b=minus, w=w, l=l, segments=segments)


def cap(name, top, bottom, w, l):
    return dict(name=name, kind="cmim", top=top, bottom=bottom, w=w, l=l)


# The units of a capacitor are squares whose plate and edge terms add up to
# those of the schematic's single plate, so the value stays while the drawn
# area falls a little short of the schematic's.
def unit_side(w, l, units):
    target = (MIM_AREA * w * l + 2 * MIM_EDGE * (w + l)) / units
    side = (-4 * MIM_EDGE + (16 * MIM_EDGE ** 2 + 4 * MIM_AREA * target) ** 0.5) / (2 * MIM_AREA)
    return round(side / 0.005) * 0.005


# One column of units, bottom to top, with a dummy on VSS at each end
def cap_column(order, plates, side):
    column = [cap("dummy", "VSS", "VSS", side, side)]
    column += [cap(name, *plates[name], side, side) for name in order.split()]
    return column + [cap("dummy", "VSS", "VSS", side, side)]


def interleave(first, second, units):
    return [first, second] * units


N, P = "sg13_hv_nmos", "sg13_hv_pmos"

# The input pair and the stage-1 loads are split in halves (A B B A), and the
# input quad has a dummy at each end with every terminal on TAIL. The stage-2
# devices are interleaved in two-finger units. R1 and R2 are drawn as nine
# straight segments each, so the extracted netlist keeps most of the delay of
# their body capacitance, which one kit device would put at its two ends.
# More segments cost CPU in every whole-filter run for little change.
OPAMP_ROWS = [
    [(None, [
        res("R3", "rppd", "ZP", "G2P", 1, NULLING_LENGTH),
        res("R4", "rppd", "ZN", "G2N", 1, NULLING_LENGTH),
        res("R1", "rhigh", "CMS", "D1A", 0.5, 680, 9),
        res("R2", "rhigh", "CMS", "D1B", 0.5, 680, 9),
    ])],
    [(None, [
        mos("M26", N, "G2P", "HOLD", "CMS", 1, 0.45),
        mos("M22", N, "G2P", "PDH", "VSS", 1, 0.45),
        mos("M23", N, "G2N", "PDH", "VSS", 1, 0.45),
        mos("M27", N, "G2N", "HOLD", "CMS", 1, 0.45),
        mos("M5", N, "D1A", "CMS", "VSS", 4, 2),
        mos("M6", N, "D1B", "CMS", "VSS", 4, 2),
        mos("M6", N, "D1B", "CMS", "VSS", 4, 2),
        mos("M5", N, "D1A", "CMS", "VSS", 4, 2),
        *interleave(
            mos("M8", N, "OUTP", "G2P", "VSS", 4, 1, 2),
            mos("M7", N, "OUTN", "G2N", "VSS", 4, 1, 2), 5),
        mos("M19", N, "X", "CMS", "VSS", 2, 1),
    ])],
    [(None, [
        mos("M15", N, "G2P", "CH1", "D1A", 2, 0.45),
        mos("M18", N, "G2N", "CH2", "D1A", 2, 0.45),
        mos("M17", N, "G2P", "CH2", "D1B", 2, 0.45),
        mos("M16", N, "G2N", "CH1", "D1B", 2, 0.45),
        mos("M11", N, "GA", "CH1", "INP", 2, 0.45),
        mos("M14", N, "GA", "CH2", "INN", 2, 0.45),
        mos("M13", N, "GB", "CH2", "INP", 2, 0.45),
        mos("M12", N, "GB", "CH1", "INN", 2, 0.45),
    ])],
    [("TAIL", [
        mos("MD1", P, "TAIL", "TAIL", "TAIL", 12, 1),
        mos("M3", P, "D1A", "GA", "TAIL", 12, 1),
        mos("M4", P, "D1B", "GB", "TAIL", 12, 1),
        mos("M4", P, "D1B", "GB", "TAIL", 12, 1),
        mos("M3", P, "D1A", "GA", "TAIL", 12, 1),
        mos("MD2", P, "TAIL", "TAIL", "TAIL", 12, 1),
    ]), ("VCMB", [
        mos("M21", P, "X", "X", "VCMB", 8, 1),
    ])],
    [("VDD", [
        *interleave(
            mos("M10", P, "OUTP", "CMC", "VDD", 4, 1, 2),
            mos("M9", P, "OUTN", "CMC", "VDD", 4, 1, 2), 5),
        mos("M1", P, "IBP", "IBP", "VDD", 8, 1),
        mos("M2", P, "TAIL", "IBP", "VDD", 16, 1),
        mos("M24", P, "IBP", "PDHB", "VDD", 1, 0.4),
        mos("M25", P, "VCMB", "PDHB", "VDD", 1, 0.4),
        mos("M20", P, "VCMB", "VCMB", "VDD", 2, 1),
    ])],
]

# C1 and C2 (30 x 30 um each) as four units apiece in common-centroid order
OPAMP_CAPS = cap_column("C1 C2 C2 C1 C2 C1 C1 C2", {"C1": ("ZP", "OUTP"), "C2": ("ZN", "OUTN")},
                        unit_side(30, 30, 4))

# C3 and C4 (4 x 4 um each), the bypass of the CM sense resistors, as one
# unit apiece between dummies
OPAMP_CAPS += cap_column("C3 C4", {"C3": ("CMS", "D1A"), "C4": ("CMS", "D1B")}, 4.0)

OPAMP_PORTS = "INP INN OUTP OUTN CMC VCMB CH1 CH1B CH2 CH2B IBP PDH PDHB HOLD VDD VSS"

# Spines left to right. Each net of one half has the mirror neighbours of its
# twin, and ground spines bracket the gates and stage-1 outputs of each half.
# The plate nets stand left of the clock spines, nearest the MIM column, and
# the clock lines come before every signal, so each clock track crosses the
# spines of both halves alike. CH1B and CH2B reach no device here.
OPAMP_SPINES = """VSS OUTP ZP VSS ZN OUTN VSS HOLD PDH CH1 CH2 PDHB CH1B CH2B
                  VSS GA VSS D1A VSS G2P VSS INP VDD IBP CMS X TAIL CMC VCMB VDD INN
                  VSS G2N VSS D1B VSS GB VSS"""
OPAMP_POSITIVE = "OUTP ZP | INP | GA | D1A | G2P"
OPAMP_NEGATIVE = "OUTN ZN INN GB D1B G2N"
OPAMP_CLOCKS   = "CH1 CH1B CH2 CH2B PDH PDHB HOLD"

CMFB_ROWS = [
    [(None, [
        mos("M1", N, "RAP", "P1", "VCM", 1, 0.45),
        mos("M2", N, "RAP", "P2", "OUTP", 2, 0.45),
        mos("M7", N, "RAN", "P2", "OUTN", 2, 0.45),
        mos("M6", N, "RAN", "P1", "VCM", 1, 0.45),
    ])],
    [("VDD", [
        mos("M3", P, "RAP", "P2B", "OUTP", 4, 0.4),
        mos("M4", P, "RBP", "P1B", "VCMB", 1, 0.4),
        mos("M5", P, "RBP", "P2B", "CMC", 1, 0.4),
        mos("M11", P, "CMC", "RSTB", "RY", 1, 0.4),
        mos("M12", P, "RY", "PDH", "VCMB", 1, 0.4),
        mos("M13", P, "CMC", "PDHB", "VDD", 0.5, 2),
        mos("M10", P, "RBN", "P2B", "CMC", 1, 0.4),
        mos("M9", P, "RBN", "P1B", "VCMB", 1, 0.4),
        mos("M8", P, "RAN", "P2B", "OUTN", 4, 0.4),
    ])],
]

# C1 to C4 (13 x 13 um each) as two units apiece, mirrored about the middle
CMFB_CAPS = cap_column("C3 C1 C2 C4 C4 C2 C1 C3",
                       {"C1": ("CMC", "OUTP"), "C2": ("CMC", "OUTN"), "C3": ("RBP", "RAP"),
                        "C4": ("RBN", "RAN")},
                       unit_side(13, 13, 2))

CMFB_PORTS = "OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B RST RSTB PDH PDHB VDD VSS"

# The clock lines take the last spines here, clear of the plate straps.
CMFB_SPINES = """OUTP RAP RBP VCM VDD CMC VSS RY VCMB RBN RAN OUTN RST PDHB PDH RSTB P1B
                 P2B P1 P2"""
CMFB_POSITIVE = "OUTP RAP RBP"
CMFB_NEGATIVE = "OUTN RAN RBN"
CMFB_CLOCKS   = "P1 P1B P2 P2B RST RSTB PDH PDHB"

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer[layer]).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, x, y, **params):
        variant = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(snap(x), snap(y))))
        return variant.dbbox()

    # Metal1 pad and Via1 at (x, y)
    def via1(self, x, y):
        self.square("Metal1", x, y, PAD)
        self.square("Via1", x, y, VIA)
        self.square("Metal2", x, y, LINE)

    def via2(self, x, y):
        self.square("Metal2", x, y, LINE)
        self.square("Via2", x, y, VIA)
        self.square("Metal3", x, y, LINE)

    def via3(self, x, y):
        self.square("Metal3", x, y, LINE)
        self.square("Via3", x, y, VIA)
        self.square("Metal4", x, y, LINE)

    def via4(self, x, y):
        self.square("Metal4", x, y, LINE)
        self.square("Via4", x, y, VIA)
        self.square("Metal5", x, y, 0.62)

    # Via3 cuts side by side along a track, on a wide spine
    def via3_row(self, x, y, cuts):
        pitch = VIA + 0.22
        half = (cuts - 1) * pitch / 2
        self.box("Metal3", x - half - VIA / 2 - 0.05, y - LINE / 2, x + half + VIA / 2 + 0.05, y + LINE / 2)
        for cut in range(cuts):
            self.square("Via3", x - half + cut * pitch, y, VIA)

    def vertical(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def horizontal(self, layer, y, x1, x2):
        self.box(layer, min(x1, x2) - WIRE / 2, y - WIRE / 2, max(x1, x2) + WIRE / 2, y + WIRE / 2)

# ----------------------------------------------------------------------------
# Device placement
# ----------------------------------------------------------------------------
# Every device returns its pins as (x, y, net, way): "down" pins are wired
# to the channel below the row, "up" pins to the channel above it.

def place_mos(drawing, device, x):
    name = "nmosHV" if device["kind"] == N else "pmosHV"
    w, l, ng = device["w"], device["l"], device["ng"]
    bbox = drawing.pcell(name, x, 0, w=f"{w}u", l=f"{l}u", ng=ng)
    finger = w / ng
    pitch = l + 0.38
    pins = []

    # source and drain strips
    for strip in range(ng + 1):
        sx = x + 0.15 + strip * pitch
        net = device["s"] if strip % 2 == 0 else device["d"]
        sy = min(0.25, finger / 2)
        drawing.via1(sx, sy)
        pins.append((sx, sy, net, "down"))

    # gate bar above the channel, contact on the first finger
    gate_left = x + 0.34
    gate_right = x + 0.34 + (ng - 1) * pitch + l
    drawing.box("GatPoly", gate_left, finger + 0.18, gate_right, finger + 0.62)
    gx = gate_left + l / 2
    gy = finger + 0.40
    drawing.square("Cont", gx, gy, 0.16)
    drawing.via1(gx, gy)
    pins.append((gx, gy, device["g"], "up"))
    return pins, bbox.right + x, finger + 0.62


def place_res(drawing, device, x):
    w, l, segments = device["w"], device["l"], device["segments"]
    length = snap(l / segments)
    pitch = w + 1.6
    pins = []
    for segment in range(segments):
        drawing.pcell(device["kind"], x + segment * pitch, 0, w=f"{w}u", l=f"{length}u")

    # series straps, alternately at the far and the near end
    bottom, top = -0.28, length + 0.28
    for segment in range(segments - 1):
        y = top if segment % 2 == 0 else bottom
        x1 = x + segment * pitch + w / 2
        drawing.box("Metal1", x1 - 0.2, y - 0.13, x1 + pitch + 0.2, y + 0.13)

    first = x + w / 2
    last = x + (segments - 1) * pitch + w / 2
    end_y = bottom if segments % 2 == 0 else top
    drawing.via1(first, bottom)
    drawing.via1(last, end_y)
    pins.append((first, bottom, device["a"], "down"))
    pins.append((last, end_y, device["b"], "down" if end_y == bottom else "up"))
    return pins, x + (segments - 1) * pitch + w + 0.2, length + 0.43


def place_tap(drawing, net, well, x):
    name = "ntap1" if well else "ptap1"
    drawing.pcell(name, x, 0, w=f"{TAP}u", l=f"{TAP}u")
    drawing.via1(x + TAP / 2, TAP / 2)
    return [(x + TAP / 2, TAP / 2, net, "down")], x + TAP

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def place_row(drawing, groups):
    pins = []
    x = 0.0
    top = TAP
    for well, devices in groups:
        group_left = x
        mos_row = devices[0]["kind"] in (N, P)
        tap_net = well or "VSS"
        for device in devices:
            if mos_row:
                tap_pins, x = place_tap(drawing, tap_net, well, x)
                pins += tap_pins
                x += DEVICE_GAP
            placer = place_mos if mos_row else place_res
            device_pins, x, height = placer(drawing, device, x)
            pins += device_pins
            top = max(top, height)
            x += DEVICE_GAP
        if mos_row:
            tap_pins, x = place_tap(drawing, tap_net, well, x)
            pins += tap_pins

        # one well and one thick-oxide region per group
        if mos_row:
            drawing.box("ThickGateOx", group_left - 0.7, -0.7, x + 0.7, top + 0.2)
        if well:
            drawing.box("NWell", group_left - 0.7, -0.7, x + 0.7, top + 0.2)
        x += GROUP_GAP
    return pins, x - GROUP_GAP, top


def build(layout, name, rows, caps, ports, spines, positive, negative, clocks):
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    port_nets = ports.split()
    spine_order = spines.split()

    # Each channel stacks the P nets of one group, then their N twins, then
    # the next group, with ground tracks between groups. Clock lines take the
    # tracks nearest the row their pins come from, between ground tracks, so
    # every P and N pin wire crosses them alike and no P or N track runs
    # beside them. A bar in the P list starts a new group.
    p_order = positive.split()
    positive = [net for net in p_order if net != "|"]
    negative = [net for net in negative.split() if net != "|"]
    twin = dict(zip(positive, negative))
    twin.update(zip(negative, positive))
    clock_nets = set(clocks.split())

    def stack(nets, y, way):
        groups, group = [], []
        for net in p_order + ["|"]:
            if net != "|" and net in nets:
                group.append(net)
            elif net == "|" and group:
                groups.append(group)
                group = []

        # each P group is followed by its N twins in the same order, so the
        # two halves see the same neighbours and nearly the same wire length
        signal = [""]
        for group in groups:
            signal += group + [""] + [twin[net] for net in group if twin[net] in nets] + [""]
        signal += [net for net in negative if net in nets and net not in signal]
        if signal == [""]:
            signal = []
        clock = [net for net in nets if net in clock_nets]
        quiet = [net for net in nets if net not in clock + signal]
        if way == "up":
            order = ([""] + clock + [""] if clock else []) + quiet + signal
        else:
            order = signal + quiet + ([""] + clock + [""] if clock else [])
        order = [net for index, net in enumerate(order) if net != "" or index == 0 or order[index - 1] != ""]

        # a ground track in the quiet group stands in for the shield beside it
        order = [net for index, net in enumerate(order)
                 if net != "" or SHIELD not in order[max(index - 1, 0):index + 2]]
        placed_tracks, shields = {}, []
        for net in order:
            if net == "":
                shields.append(y)
            elif net:
                placed_tracks[net] = y
            y += TRACK
        return placed_tracks, shields, y

    # rows are drawn in their own cells and placed bottom to top
    placed = []
    for index, groups in enumerate(rows):
        row_cell = layout.create_cell(f"{name}_row{index}")
        row_pins, right, top = place_row(Drawing(layout, row_cell), groups)
        placed.append((row_cell, row_pins, right, top))

    # channel tracks: lower half for the pins going up, upper half for down
    spine_nets = set(port_nets)
    tracks = []
    shields = []
    y = 0
    offsets = []
    for index in range(len(placed) + 1):
        up = [] if index == 0 else placed[index - 1][1]
        down = [] if index == len(placed) else placed[index][1]
        up_nets = list(dict.fromkeys(net for *_, net, way in up if way == "up"))
        down_nets = list(dict.fromkeys(net for *_, net, way in down if way == "down"))
        y += MARGIN
        channel = {}
        up_tracks, up_shields, y = stack(up_nets, y, "up")

        # where both stacks meet on a ground track, they share it
        down_start = y + 0.6
        if up_shields and up_shields[-1] == y - TRACK and stack(down_nets, y - TRACK, "down")[1][:1] == [y - TRACK]:
            down_start = y - TRACK
        down_tracks, down_shields, y = stack(down_nets, down_start, "down")

        channel.update({("up", net): ty for net, ty in up_tracks.items()})
        channel.update({("down", net): ty for net, ty in down_tracks.items()})
        tracks.append(channel)
        shields.append(up_shields + down_shields)
        y += MARGIN - TRACK
        if index < len(placed):
            offsets.append(snap(y + 0.8))
            y += 0.8 + placed[index][3] + 0.4

    # nets on more than one track, or on a cap, get a spine
    count = {}
    for channel in tracks:
        for way, net in channel:
            count[net] = count.get(net, 0) + 1
    for entry in caps:
        spine_nets.update((entry["top"], entry["bottom"]))
    spine_nets.update(net for net, n in count.items() if n > 1)
    missing = spine_nets - set(spine_order)
    if missing:
        sys.exit(f"{name}: no spine position for {' '.join(sorted(missing))}")
    spine_order = [net for net in spine_order if net in spine_nets]
    spine_x = {}
    for index, net in enumerate(spine_order):
        spine_x.setdefault(net, []).append(index * SPINE)
    rows_x = len(spine_order) * SPINE + 3.0

    # rows and their pin wires
    span = {}
    for index, (row_cell, row_pins, right, top) in enumerate(placed):
        base = offsets[index]
        cell.insert(pya.DCellInstArray(row_cell.cell_index(), pya.DTrans(rows_x, base)))
        for px, py, net, way in row_pins:
            channel = tracks[index] if way == "down" else tracks[index + 1]
            ty = channel[(way, net)]
            drawing.vertical("Metal2", rows_x + px, base + py, ty)
            drawing.via2(rows_x + px, ty)
            left, right_x = span.get(ty, (rows_x + px, rows_x + px))
            span[ty] = (min(left, rows_x + px), max(right_x, rows_x + px))

    # The port spine of VSS and every VDD spine carry the supply current. The
    # other ground spines shield the signal spines and stay narrow, because
    # a wide one would add ground capacitance to its neighbours.
    def supply(net, x):
        return net in SUPPLIES and (net != SHIELD or x == spine_x[net][0])

    # tracks, extended to their spines, with a via on every spine they pass
    spine_pads = {}
    for channel, channel_shields in zip(tracks, shields):
        extent = {}
        for (way, net), ty in channel.items():
            left, right_x = span[ty]
            if net in spine_x:
                left = spine_x[net][0]
                for x in spine_x[net]:
                    if supply(net, x):
                        drawing.via3_row(x, ty, SUPPLY_CUTS)
                    else:
                        drawing.via3(x, ty)
                    spine_pads.setdefault((net, x), []).append(ty)
            extent[way, net] = [left, max(right_x, left + 0.6)]

        # twin tracks share one extent, so each sees the same length of its
        # neighbours and crosses the same spines
        for (way, net), ends in extent.items():
            other = extent.get((way, twin.get(net)))
            if other:
                ends[0] = other[0] = min(ends[0], other[0])
                ends[1] = other[1] = max(ends[1], other[1])
        ends = [end for pair in extent.values() for end in pair]
        for (way, net), (left, right_x) in extent.items():
            if net == SHIELD:
                left, right_x = min(ends), max(ends)
            drawing.horizontal("Metal3", channel[way, net], left, right_x)

        # shields span the whole channel and hang from every ground spine
        grounds = spine_x[SHIELD]
        for ty in channel_shields:
            for x in grounds:
                if supply(SHIELD, x):
                    drawing.via3_row(x, ty, SUPPLY_CUTS)
                else:
                    drawing.via3(x, ty)
                spine_pads.setdefault((SHIELD, x), []).append(ty)
            drawing.horizontal("Metal3", ty, min(ends + grounds), max(ends + grounds))

    # MIM units in a column left of the spines
    cap_y = 0
    cap_right = -4.0
    for entry in caps:
        w, l = entry["w"], entry["l"]
        x = cap_right - w
        drawing.pcell("cmim", x, cap_y, w=f"{w}u", l=f"{l}u")

        # bottom plate on Metal5 along the lower edge
        bottom_x = spine_x[entry["bottom"]][0]
        by = cap_y + 0.3
        drawing.box("Metal5", x + w, by - 0.3, bottom_x + 0.31, by + 0.3)
        drawing.via4(bottom_x, by)
        spine_pads.setdefault((entry["bottom"], bottom_x), []).append(by)

        # top plate on TopMetal1 along the upper edge, down to Metal5
        top_x = spine_x[entry["top"]][0]
        ty = cap_y + l - 0.2 - 0.82
        drawing.box("TopMetal1", x + w - 2, ty - 0.82, top_x + 0.82, ty + 0.82)
        drawing.square("TopVia1", top_x, ty, 0.42)
        drawing.via4(top_x, ty)
        spine_pads.setdefault((entry["top"], top_x), []).append(ty)
        cap_y += l + CAP_GAP

    # spines and port labels, the label on the first spine of a net
    for net, positions in spine_x.items():
        for x in positions:
            pads = sorted(spine_pads.get((net, x), [0]))
            low, high = pads[0], max(pads[-1], pads[0] + 1)
            drawing.vertical("Metal4", x, low, high, SUPPLY_SPINE if supply(net, x) else WIRE)

            # pads closer than the Metal4 space are joined, or they leave a notch
            for lower, upper in zip(pads, pads[1:]):
                if upper - lower < LINE + 0.21:
                    drawing.box("Metal4", x - LINE / 2, lower, x + LINE / 2, upper)
            if x != positions[0]:
                continue
            label = pya.DText(net, pya.DTrans(x, high - 0.15))
            cell.shapes(drawing.layer["Metal4.text"]).insert(label)

            # inner nets are named on the text layer alone, for the extraction
            if net in port_nets:
                drawing.box("Metal4.pin", x - WIRE / 2, high - 0.5, x + WIRE / 2, high + WIRE / 2)
                cell.shapes(drawing.layer["Metal4.pin"]).insert(label)
    return cell


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for name, *plan in (
        ("opamp", OPAMP_ROWS, OPAMP_CAPS, OPAMP_PORTS, OPAMP_SPINES, OPAMP_POSITIVE, OPAMP_NEGATIVE,
         OPAMP_CLOCKS),
        ("cmfb", CMFB_ROWS, CMFB_CAPS, CMFB_PORTS, CMFB_SPINES, CMFB_POSITIVE, CMFB_NEGATIVE,
         CMFB_CLOCKS),
    ):
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        top = build(layout, name, *plan)
        top.flatten(True)
        layout.write(os.path.join(out, f"{name}.gds"))
        box = top.dbbox()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
