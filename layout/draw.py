# braidmon layout: pulse_gate and ring_core from the kit's PCells, run by `make layout`

import os

import klayout.db as db

# device sizes: kind, W (total over fingers) and L in um, fingers
SIZES = {
    # pulse_gate
    "MNIN": ("nmos", 1.27, 0.13, 1),
    "MNINJ": ("nmos", 1.27, 0.13, 1),
    "MNG": ("nmos", 4.72, 0.13, 2),
    "MNF": ("nmos", 7.6, 0.13, 4),
    "MNK": ("nmos", 1.56, 0.13, 1),
    "MNR": ("nmos", 3.37, 0.13, 2),
    "MNE": ("nmos", 1.79, 0.13, 1),
    "MNO1": ("nmos", 0.78, 0.13, 1),
    "MNO2": ("nmos", 0.41, 0.13, 1),
    "MPK": ("pmos", 1.44, 0.13, 1),
    "MPH": ("pmos", 0.32, 0.13, 1),
    "MPR": ("pmos", 1.11, 0.13, 1),
    "MPRST": ("pmos", 1.5, 0.13, 1),
    "MPE": ("pmos", 0.43, 0.13, 1),
    "MPO1": ("pmos", 4.84, 0.13, 4),
    "MPO2": ("pmos", 4.84, 0.13, 4),
    "XCR": ("cmim", 3.8, 3.8),
    # 1.14 x 1.14 would be below MIM.f (1.30 um2)
    "XCO": ("cmim", 1.15, 1.14),
    "XRL": ("rppd", 0.9, 13.0),
    # injector: eleven trigger and three width inverters, then the NOR
    "MPT": ("pmos", 0.3, 0.13, 1),
    "MNT": ("nmos", 0.15, 0.13, 1),
    "MPA": ("pmos", 6.0, 0.13, 2),
    "MPB": ("pmos", 6.0, 0.13, 2),
    "MNA": ("nmos", 1.0, 0.13, 2),
    "MNB": ("nmos", 1.0, 0.13, 2),
    # enable_buffer
    "MPE1": ("pmos", 2.0, 0.13, 1),
    "MNE1": ("nmos", 1.0, 0.13, 1),
    "MPE2": ("pmos", 1.8, 2.0, 6),
    "MNE2": ("nmos", 3.0, 2.0, 6),
}

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
}
PIN_PURPOSE = 2

# rule values, um
VIA = 0.19
WIRE = 0.2
BUS = 0.4
TRACK_PITCH = 0.42
TV1 = 0.42
TM1_MIN = 1.64
MIN_WIRE_LENGTH = 0.72

# pulse gate floorplan, um
GATE_WIDTH = 15.3
GATE_HEIGHT = 11.0
VSS_RAIL = (0.0, 0.78)
NMOS_TOP = 3.5
PMOS_BOTTOM = 6.26
VDD_RAIL = (8.5, 9.28)
NWELL_Y = (5.95, 9.52)
RESISTOR_BODY_Y = 10.12
RESISTOR_RIGHT = 14.15
PTAP_X = [0.6, 2.6, 4.6, 6.6, 8.6, 10.6, 12.6, 14.3]
NTAP_SPAN = (3.6, 14.85)

# lower left Activ corner x of each device and the net on each strip
NMOS_ROW = {
    "MNF": (0.40, ["f", "vss", "f", "vss", "f"]),
    "MNG": (3.14, ["f", "g", "f"]),
    "MNIN": (4.86, ["g", "x"]),
    "MNINJ": (6.07, ["x", "g"]),
    "MNK": (7.28, ["vss", "xb"]),
    "MNE": (8.49, ["vss", "e"]),
    "MNR": (9.70, ["vss", "r", "vss"]),
    "MNO1": (12.44, ["vss", "out"]),
    "MNO2": (13.97, ["out", "vss"]),
}
PMOS_ROW = {
    "MPR": (3.65, ["r", "vdd"]),
    "MPRST": (4.86, ["vdd", "x"]),
    "MPH": (6.07, ["x", "vdd"]),
    "MPK": (7.28, ["vdd", "xb"]),
    "MPE": (8.49, ["vdd", "e"]),
    "MPO1": (9.70, ["o1", "vdd", "o1", "vdd", "o1"]),
    "MPO2": (12.44, ["o1", "out", "o1", "out", "o1"]),
}

# gate contact: device, strip column it sits over, net
NMOS_GATES = {
    "MNF": (0, "en"),
    "MNG": (1, "r"),
    "MNIN": (0, "in"),
    "MNINJ": (1, "inj"),
    "MNK": (0, "x"),
    "MNE": (0, "x"),
    "MNR": (0, "xb"),
    "MNO1": (0, "x"),
    "MNO2": (1, "e"),
}
PMOS_GATES = {
    "MPR": (1, "xb"),
    "MPRST": (0, "rl"),
    "MPH": (1, "xb"),
    "MPO1": (4, "e"),
}
# PMOS gates on x taken by poly straight from the NMOS below, so x needs no wire across
SHARED_GATES = {"MPK": "MNK", "MPE": "MNE", "MPO2": "MNO1"}

# Metal3 tracks: in and out over the NMOS row, the rest from the NMOS gate contacts up
# to the PMOS ones. x has a level of its own and nothing alongside it (rl stops short).
LEVEL = {name: NMOS_TOP + 0.33 + TRACK_PITCH * step for step, name in enumerate(
    ["pads", "x", "rl", "e", "r", "xb"])}
LEVEL.update(en=LEVEL["pads"], inj=LEVEL["pads"], **{"in": NMOS_TOP - 0.4, "out": NMOS_TOP - 0.4})
R_LANDING_X = 2.5

# logic rows (injector, enable buffer), y from the bottom of the shared vss rail
LOGIC_NMOS_TOP = 2.18
LOGIC_PMOS_BOTTOM = 2.88
LOGIC_PAD = LOGIC_NMOS_TOP + 0.35
LOGIC_VDD_RAIL = (6.62, 7.40)
LOGIC_STAGE_PITCH = 1.2

# ring core floorplan
CORE_MARGIN = 2.0
MIDDLE_HEIGHT = 7.4
CORE_WIDTH = 2 * CORE_MARGIN + 4 * GATE_WIDTH
CORE_HEIGHT = 2 * GATE_HEIGHT + MIDDLE_HEIGHT
CENTRE = (CORE_WIDTH / 2, CORE_HEIGHT / 2)
LOGIC_BASE = GATE_HEIGHT - VSS_RAIL[1]
ENABLE_BUFFER_X = 3.0
EN_BUS_Y = CENTRE[1] + 1.0
EN_TAP_Y = EN_BUS_Y + 0.6


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, level, x, y, lower="v", upper="v"):
        # Via<level> between Metal<level> and Metal<level + 1>; "v" and "h" give a
        # 0.05 end cap along that axis, a number gives a square pad of that size
        half = VIA / 2
        self.box(f"Via{level}", x - half, y - half, x + half, y + half)
        for metal, shape, enclosure in ((level, lower, 0.01 if level == 1 else 0.005),
                                        (level + 1, upper, 0.005)):
            layer = f"Metal{metal}"
            side = half + enclosure
            end = half + 0.05
            if shape == "v":
                self.box(layer, x - side, y - end, x + side, y + end)
            elif shape == "h":
                self.box(layer, x - end, y - side, x + end, y + side)
            else:
                self.box(layer, x - shape / 2, y - shape / 2, x + shape / 2, y + shape / 2)

    def stack(self, x, y, bottom, top, pad=0.38):
        # pads of minimum area on every metal in between
        for level in range(bottom, top):
            lower = pad if level > bottom else "v"
            upper = pad
            self.via(level, x, y, lower, upper)

    def vertical(self, layer, x, y1, y2, width=WIRE):
        low, high = min(y1, y2) - 0.145, max(y1, y2) + 0.145
        short = MIN_WIRE_LENGTH - (high - low)
        if short > 0:
            low, high = low - short / 2, high + short / 2
        self.box(layer, x - width / 2, low, x + width / 2, high)

    def horizontal(self, layer, y, x1, x2, width=WIRE):
        low, high = min(x1, x2) - 0.145, max(x1, x2) + 0.145
        short = MIN_WIRE_LENGTH - (high - low)
        if short > 0:
            low, high = low - short / 2, high + short / 2
        self.box(layer, low, y - width / 2, high, y + width / 2)

    def label(self, layer, text, x, y, size=0.2):
        number, _ = LAYERS[layer]
        pin = self.layout.layer(number, PIN_PURPOSE)
        self.cell.shapes(pin).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        self.cell.shapes(pin).insert(db.DText(text, db.DTrans(x, y)))

    def place(self, child, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev (is KLAYOUT_PATH set?)")
    return cell


def boxes(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each_merged()),
                  key=lambda box: box.left)


class Mos:
    """A MOS PCell placed by its Activ, with its strips and gates in cell coordinates."""

    def __init__(self, layout, device, x, nets, top=None, bottom=None, name=None):
        kind, width, length, fingers = SIZES[device]
        self.name = name or device
        self.nets = nets
        self.fingers = fingers
        self.cell = pcell(layout, kind, w=f"{width}u", l=f"{length}u", ng=fingers)
        if len(nets) != fingers + 1:
            raise RuntimeError(f"{self.name} has {fingers + 1} strips, {len(nets)} nets given")
        activ = boxes(layout, self.cell, "Activ")
        height = max(box.top for box in activ)
        self.x = x
        self.y = top - height if top is not None else bottom
        self.bottom = self.y
        self.top = self.y + height
        self.right = x + max(box.right for box in activ)
        self.strips = [box.moved(db.DVector(x, self.y))
                       for box in boxes(layout, self.cell, "Metal1")]
        self.gates = [box.moved(db.DVector(x, self.y))
                      for box in boxes(layout, self.cell, "GatPoly")]

    def column(self, strip):
        return self.strips[strip].center().x


def supplies(canvas, devices, vss_top, vdd_bottom):
    # sources to the rails
    for device in devices:
        for strip, net in enumerate(device.nets):
            box = device.strips[strip]
            if net == "vss":
                canvas.box("Metal1", box.left, vss_top - 0.1, box.right, box.bottom + 0.1)
            elif net == "vdd":
                canvas.box("Metal1", box.left, box.top - 0.1, box.right, vdd_bottom + 0.1)


def fill_neighbours(canvas, row):
    # neighbouring strips on one signal net
    ordered = sorted(row, key=lambda device: device.x)
    for first, second in zip(ordered, ordered[1:]):
        net = first.nets[-1]
        if net == second.nets[0] and net not in ("vss", "vdd"):
            left, right = first.strips[-1], second.strips[0]
            canvas.box("Metal1", left.right - 0.01, max(left.bottom, right.bottom),
                       right.left + 0.01, min(left.top, right.top))


def gate_contact(canvas, device, strip, side):
    # poly bar over all fingers on one side of the device, contact above one strip
    x = device.column(strip)
    edge = device.top if side > 0 else device.bottom
    left = min(device.gates[0].left, x - 0.15)
    right = max(device.gates[-1].right, x + 0.15)
    canvas.box("GatPoly", left, edge + side * 0.15, right, edge + side * 0.48)
    centre = edge + side * 0.33
    canvas.box("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
    canvas.box("Metal1", x - 0.16, centre - 0.145, x + 0.16, centre + 0.145)
    canvas.via(1, x, centre, "h", "v")
    return x, centre


def joiner(canvas, devices, net, y):
    # one net's strips tied on Metal2 across the row
    xs = []
    for device in devices:
        for strip, strip_net in enumerate(device.nets):
            if strip_net == net:
                x = device.column(strip)
                canvas.via(1, x, y, "v", "h")
                xs.append(x)
    canvas.horizontal("Metal2", y, min(xs), max(xs))
    return xs


def draw_pulse_gate(layout, name="pulse_gate", output_cap=True):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    nmos = {name: Mos(layout, name, x, nets, top=NMOS_TOP) for name, (x, nets) in NMOS_ROW.items()}
    pmos = {name: Mos(layout, name, x, nets, bottom=PMOS_BOTTOM) for name, (x, nets) in PMOS_ROW.items()}
    for device in [*nmos.values(), *pmos.values()]:
        canvas.place(device.cell, device.x, device.y)

    # rails, ties and well
    canvas.box("Metal1", 0, VSS_RAIL[0], GATE_WIDTH, VSS_RAIL[1])
    canvas.box("Metal1", 0, VDD_RAIL[0], GATE_WIDTH, VDD_RAIL[1])
    ptap = pcell(layout, "ptap1", w="0.78u", l="0.78u")
    for x in PTAP_X:
        canvas.place(ptap, x, VSS_RAIL[0])
    # One long tie, so its nBuLay merges with the one the deck derives from NWell
    # into a single shape, with no neck under NBL.a.
    ntap = pcell(layout, "ntap1", w=f"{NTAP_SPAN[1] - NTAP_SPAN[0]:.2f}u", l="0.78u")
    canvas.place(ntap, NTAP_SPAN[0], VDD_RAIL[0])
    well_left = min(device.x for device in pmos.values()) - 0.31
    well_right = max(device.right for device in pmos.values()) + 0.31
    canvas.box("NWell", well_left, NWELL_Y[0], well_right, NWELL_Y[1])
    # one pSD over the PMOS row, as the devices' own pSD are closer than pSD.b
    canvas.box("pSD", well_left + 0.13, PMOS_BOTTOM - 0.30,
               well_right - 0.13, max(device.top for device in pmos.values()) + 0.30)

    supplies(canvas, [*nmos.values(), *pmos.values()], VSS_RAIL[1], VDD_RAIL[0])
    fill_neighbours(canvas, nmos.values())
    fill_neighbours(canvas, pmos.values())

    # gate contacts
    risers = {}
    for row, gates, side in ((nmos, NMOS_GATES, 1), (pmos, PMOS_GATES, -1)):
        for name, (strip, net) in gates.items():
            x, y = gate_contact(canvas, row[name], strip, side)
            risers.setdefault((round(x, 3), net), []).append(y)

    # PMOS gates on x by poly from the NMOS
    for upper, lower in SHARED_GATES.items():
        device = pmos[upper]
        if device.fingers > 1:
            canvas.box("GatPoly", device.gates[0].left, device.bottom - 0.48,
                       device.gates[-1].right, device.bottom - 0.15)
        gate = nmos[lower].gates[0]
        canvas.box("GatPoly", gate.left, nmos[lower].top + 0.40, gate.right, device.bottom - 0.15)

    # drain vias (MNINJ and MPH reach theirs through the fill to MNIN and MPRST)
    for row, side in ((nmos, 1), (pmos, -1)):
        for device in row.values():
            for strip, net in enumerate(device.nets):
                if net not in ("x", "xb", "e", "r", "out") or device.name in ("MNINJ", "MPH"):
                    continue
                x = device.column(strip)
                edge = device.top if side > 0 else device.bottom
                y = edge - side * 0.145
                canvas.via(1, x, y)
                # room for M1.d on the shortest devices
                canvas.box("Metal1", x - 0.13, edge, x + 0.13, edge - side * 0.40)
                risers.setdefault((round(x, 3), net), []).append(y)

    # local nets inside the rows
    joiner(canvas, [nmos["MNF"], nmos["MNG"]], "f", nmos["MNF"].bottom + 0.145)
    joiner(canvas, [nmos["MNG"], nmos["MNIN"], nmos["MNINJ"]], "g", nmos["MNIN"].bottom + 0.145)
    joiner(canvas, [pmos["MPO1"], pmos["MPO2"]], "o1", pmos["MPO1"].top - 0.145)

    # risers on Metal2 up or down to the Metal3 tracks
    tracks = {}
    for (x, net), ys in risers.items():
        level = LEVEL[net]
        ys = ys + [level]
        if max(ys) - min(ys) < 0.3:
            canvas.box("Metal2", x - 0.19, level - 0.19, x + 0.19, level + 0.19)
        else:
            canvas.vertical("Metal2", x, min(ys), max(ys))
        canvas.via(2, x, level, "v", "h")
        tracks.setdefault(net, []).append(x)

    # resistor across the top, rl end on the left
    _, res_width, res_length = SIZES["XRL"]
    resistor = pcell(layout, "rppd", w=f"{res_width}u", l=f"{res_length}u", b=0, ps="0.18u")
    # Turned by 270 degrees the body runs along x from the instance origin. The r end
    # stays put when the length changes, as its Metal4 drop passes the out stack.
    res_x = RESISTOR_RIGHT - res_length
    res_y = RESISTOR_BODY_Y + res_width
    turn = db.DCplxTrans(1.0, 270, False, res_x, res_y)
    canvas.place(resistor, res_x, res_y, rotation=270)
    heads = sorted((box.transformed(turn).center() for box in boxes(layout, resistor, "Metal1")),
                   key=lambda point: point.x)
    rl_head, r_head = heads[0], heads[-1]

    canvas.via(1, rl_head.x, rl_head.y, "h", "v")
    canvas.vertical("Metal2", rl_head.x, rl_head.y, LEVEL["rl"])
    canvas.via(2, rl_head.x, LEVEL["rl"], "v", "h")
    tracks["rl"].append(rl_head.x)

    canvas.stack(r_head.x, r_head.y, 1, 4)
    canvas.vertical("Metal4", r_head.x, r_head.y, LEVEL["r"])
    canvas.via(3, r_head.x, LEVEL["r"], "h", "v")
    tracks["r"] += [r_head.x, R_LANDING_X]

    # in and out run to the cell edges, so abutted gates chain
    tracks["in"].append(0.145)
    tracks["out"].append(GATE_WIDTH - 0.145)

    for net, xs in tracks.items():
        if net in ("en", "inj"):
            x = xs[0]
            canvas.box("Metal3", x - 0.36, LEVEL[net] - 0.1, x + 0.36, LEVEL[net] + 0.1)
        else:
            canvas.horizontal("Metal3", LEVEL[net], min(xs), max(xs))

    # MIM capacitors, bottom plates on vss
    caps = {}
    places = {"XCR": (0.9, 0.6), "XCO": (13.1, 0.6)} if output_cap else {"XCR": (0.9, 0.6)}
    for name, (x, y) in places.items():
        _, width, length = SIZES[name]
        canvas.place(pcell(layout, "cmim", w=f"{width}u", l=f"{length}u"), x, y)
        caps[name] = db.DBox(x, y, x + width, y + length)
    for x in (2.0, 13.3):
        canvas.stack(x, sum(VSS_RAIL) / 2, 1, 5)

    def top_plate(name, x, track):
        # Metal5 island above the bottom plate, with TopVia1 up to the top plate
        mim = caps[name]
        y = max(track, mim.top + 0.6 + 0.24 + 0.31)
        canvas.via(3, x, track, "h", 0.38)
        canvas.via(4, x, track, 0.38, "v")
        canvas.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        canvas.box("TopVia1", x - TV1 / 2, y - TV1 / 2, x + TV1 / 2, y + TV1 / 2)
        plate = mim.enlarged(db.DVector(0.01, 0.01))
        if plate.width() < TM1_MIN:
            grow = (TM1_MIN - plate.width()) / 2
            plate = plate.enlarged(db.DVector(grow, grow))
        half = TM1_MIN / 2
        joined = plate + db.DBox(x - half, y - half, x + half, y + half)
        canvas.box("TopMetal1", joined.left, joined.bottom, joined.right, joined.top)

    top_plate("XCR", R_LANDING_X, LEVEL["r"])
    if output_cap:
        top_plate("XCO", 13.7, LEVEL["out"])

    pins = {"en": tracks["en"][0], "inj": tracks["inj"][0]}
    canvas.label("Metal3", "in", 0.2, LEVEL["in"])
    canvas.label("Metal3", "out", GATE_WIDTH - 0.2, LEVEL["out"])
    canvas.label("Metal3", "en", pins["en"], LEVEL["en"])
    canvas.label("Metal3", "inj", pins["inj"], LEVEL["inj"])
    canvas.label("Metal1", "vss", 0.3, sum(VSS_RAIL) / 2)
    canvas.label("Metal1", "vdd", 0.3, sum(VDD_RAIL) / 2)
    return cell, pins


class LogicRow:
    """NMOS and PMOS paired column by column with shared gates, as in the injector."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.nmos = []
        self.pmos = []

    def stage(self, x, n_device, p_device, n_nets, p_nets, pad_strip=0, name=None):
        pmos = Mos(self.layout, p_device, x, p_nets, bottom=LOGIC_PMOS_BOTTOM, name=name)
        nmos = Mos(self.layout, n_device, x, n_nets, top=LOGIC_NMOS_TOP, name=name)
        # line the NMOS gates up with the PMOS ones (small NMOS have a wider pitch)
        shift = pmos.gates[0].left - nmos.gates[0].left
        nmos = Mos(self.layout, n_device, x + shift, n_nets, top=LOGIC_NMOS_TOP, name=name)
        canvas = self.canvas
        for device in (nmos, pmos):
            canvas.place(device.cell, device.x, device.y)
        self.nmos.append(nmos)
        self.pmos.append(pmos)

        # shared gates and their contact between the rows
        for lower, upper in zip(nmos.gates, pmos.gates):
            canvas.box("GatPoly", min(lower.left, upper.left), lower.top - 0.05,
                       max(lower.right, upper.right), upper.bottom + 0.05)
        x_pad = pmos.column(pad_strip)
        left = min(nmos.gates[0].left, x_pad - 0.15)
        right = max(nmos.gates[-1].right, x_pad + 0.15)
        canvas.box("GatPoly", left, LOGIC_PAD - 0.15, right, LOGIC_PAD + 0.15)
        canvas.box("Cont", x_pad - 0.08, LOGIC_PAD - 0.08, x_pad + 0.08, LOGIC_PAD + 0.08)
        canvas.box("Metal1", x_pad - 0.16, LOGIC_PAD - 0.145, x_pad + 0.16, LOGIC_PAD + 0.145)

        # drains on one net straight through between the rows
        outputs = []
        for strip, (n_net, p_net) in enumerate(zip(n_nets, p_nets)):
            if n_net == p_net and n_net not in ("vss", "vdd"):
                lower, upper = nmos.strips[strip], pmos.strips[strip]
                canvas.box("Metal1", min(lower.left, upper.left), lower.top - 0.05,
                           max(lower.right, upper.right), upper.bottom + 0.05)
                outputs.append(pmos.column(strip))
        return nmos, pmos, x_pad, outputs

    def link(self, x_from, x_to):
        # output of one stage into the next one's gate contact
        self.canvas.box("Metal1", min(x_from, x_to) - 0.08, LOGIC_PAD - 0.145,
                        max(x_from, x_to) + 0.08, LOGIC_PAD + 0.145)

    def finish(self, width):
        canvas = self.canvas
        supplies(canvas, [*self.nmos, *self.pmos], VSS_RAIL[1], LOGIC_VDD_RAIL[0])
        fill_neighbours(canvas, self.nmos)
        fill_neighbours(canvas, self.pmos)
        canvas.box("Metal1", 0, VSS_RAIL[0], width, VSS_RAIL[1])
        canvas.box("Metal1", 0, LOGIC_VDD_RAIL[0], width, LOGIC_VDD_RAIL[1])
        well_left = min(device.x for device in self.pmos) - 0.31
        well_right = max(device.right for device in self.pmos) + 0.31
        top = LOGIC_VDD_RAIL[1] + 0.24
        canvas.box("NWell", well_left, LOGIC_PMOS_BOTTOM - 0.31, well_right, top)
        canvas.box("pSD", well_left + 0.13, LOGIC_PMOS_BOTTOM - 0.30, well_right - 0.13,
                   max(device.top for device in self.pmos) + 0.30)
        ntap = pcell(self.layout, "ntap1", w=f"{well_right - well_left - 0.48:.2f}u", l="0.78u")
        canvas.place(ntap, well_left + 0.24, LOGIC_VDD_RAIL[0])
        return self.cell


def draw_injector(layout):
    row = LogicRow(layout, "injector")
    canvas = row.canvas
    chain = [f"T{k}" for k in range(1, 12)] + ["W1", "W2", "W3"]
    previous = None
    pads = {}
    for index, name in enumerate(chain):
        x = 0.5 + LOGIC_STAGE_PITCH * index
        _, _, pad, outputs = row.stage(x, "MNT", "MPT", ["vss", "out"], ["vdd", "out"], name=name)
        if previous is not None:
            row.link(previous, pad)
        pads[name] = pad
        previous = outputs[0]
        if name == "T11":
            d11 = outputs[0]

    # NOR: w3 on the B pair, d11 on the A pair
    x_b = 0.5 + LOGIC_STAGE_PITCH * len(chain) + 0.1
    mnb, mpb, pad_b, _ = row.stage(x_b, "MNB", "MPB", ["vss", "inj", "vss"], ["pa", "inj", "pa"])
    row.link(previous, pad_b)
    x_a = mpb.right + 0.4
    mna, mpa, pad_a, _ = row.stage(x_a, "MNA", "MPA", ["vss", "inj", "vss"], ["pa", "vdd", "pa"])
    canvas.via(1, d11, LOGIC_PAD, "v", "h")
    canvas.via(1, pad_a, LOGIC_PAD, "h", "h")
    canvas.horizontal("Metal2", LOGIC_PAD, d11, pad_a)

    joiner(canvas, [mpb, mpa], "pa", mpa.top - 0.145)
    inj_y = LOGIC_NMOS_TOP - 0.145
    joiner(canvas, [mnb, mna], "inj", inj_y)
    inj_x = (mpb.right + x_a) / 2
    canvas.via(2, inj_x, inj_y, "h", 0.38)
    canvas.stack(inj_x, inj_y, 3, 5)

    cell = row.finish(mpa.right + 0.5)
    return cell, {"en": (pads["T1"], LOGIC_PAD), "inj": (inj_x, inj_y)}


def draw_enable_buffer(layout):
    row = LogicRow(layout, "enable_buffer")
    canvas = row.canvas
    _, _, pad_1, out_1 = row.stage(0.5, "MNE1", "MPE1", ["vss", "enb"], ["vdd", "enb"])
    x_2 = 0.5 + LOGIC_STAGE_PITCH + 0.1
    drains = ["vss", "en_buf"] * 3 + ["vss"]
    _, mpe2, pad_2, outputs = row.stage(x_2, "MNE2", "MPE2", drains,
                                        [net.replace("vss", "vdd") for net in drains])
    row.link(out_1[0], pad_2)
    for x in outputs:
        canvas.via(1, x, LOGIC_PAD, "v", "h")
    canvas.horizontal("Metal2", LOGIC_PAD, outputs[0], outputs[-1])
    out_x = outputs[1]
    cell = row.finish(mpe2.right + 0.5)
    return cell, {"en": (pad_1, LOGIC_PAD), "en_buf": (out_x, LOGIC_PAD)}


def draw_ring_core(layout, gate, tap_gate, gate_pins):
    cell = layout.create_cell("ring_core")
    canvas = Canvas(layout, cell)

    # gates: top row 0 1 2 3, bottom row 7 6 5 4, stage k + 4 the point reflection of stage k
    frames = {}
    for column in range(4):
        x = CORE_MARGIN + column * GATE_WIDTH
        top_y = GATE_HEIGHT + MIDDLE_HEIGHT
        canvas.place(gate, x, top_y)
        frames[column] = db.DCplxTrans(1.0, 0, False, x, top_y)
        bottom = db.DCplxTrans(1.0, 180, False, x + GATE_WIDTH, GATE_HEIGHT)
        bottom_gate = tap_gate if 7 - column == 7 else gate
        cell.insert(db.DCellInstArray(bottom_gate.cell_index(), bottom))
        frames[7 - column] = bottom

    def at(stage, x, y):
        return frames[stage] * db.DPoint(x, y)

    # ring connections at the ends; abutted gates chain the rest
    for stage_out, stage_in, x in ((7, 0, 1.0), (3, 4, CORE_WIDTH - 1.0)):
        start = at(stage_out, GATE_WIDTH, LEVEL["out"])
        end = at(stage_in, 0, LEVEL["in"])
        for point in (start, end):
            canvas.horizontal("Metal3", point.y, point.x, x)
            canvas.via(3, x, point.y, "h", "v")
        canvas.vertical("Metal4", x, start.y, end.y)

    # supplies: straps down both ends
    rails = {
        "vdd": [at(stage, 0, sum(VDD_RAIL) / 2).y for stage in (0, 7)]
        + [LOGIC_BASE + sum(LOGIC_VDD_RAIL) / 2],
        "vss": [at(stage, 0, sum(VSS_RAIL) / 2).y for stage in (0, 7)],
    }
    rail_half = (VSS_RAIL[1] - VSS_RAIL[0]) / 2
    for net, inset in (("vdd", 0.4), ("vss", 1.5)):
        for x in (inset, CORE_WIDTH - inset):
            ys = rails[net]
            canvas.vertical("Metal2", x, min(ys), max(ys), width=0.4)
            for y in ys:
                edge = CORE_MARGIN if x < CORE_WIDTH / 2 else CORE_WIDTH - CORE_MARGIN
                canvas.box("Metal1", min(x - 0.2, edge), y - rail_half, max(x + 0.2, edge), y + rail_half)
                for offset in (-0.21, 0.21):
                    canvas.via(1, x, y + offset, "v", 0.38)
    canvas.box("Metal1", CORE_MARGIN, LOGIC_BASE + LOGIC_VDD_RAIL[0],
               CORE_WIDTH - CORE_MARGIN, LOGIC_BASE + LOGIC_VDD_RAIL[1])

    # enable buffer on the left, injector mirrored so its NOR output sits at the centre
    buffer_cell, buffer_pins = draw_enable_buffer(layout)
    canvas.place(buffer_cell, ENABLE_BUFFER_X, LOGIC_BASE)
    injector_cell, injector_pins = draw_injector(layout)
    injector_x = CENTRE[0] + injector_pins["inj"][0]
    canvas.place(injector_cell, injector_x, LOGIC_BASE, rotation=180, mirror=True)

    def in_buffer(pin):
        x, y = buffer_pins[pin]
        return db.DPoint(ENABLE_BUFFER_X + x, LOGIC_BASE + y)

    def in_injector(pin):
        x, y = injector_pins[pin]
        return db.DPoint(injector_x - x, LOGIC_BASE + y)

    # en from the left edge into the buffer
    en = in_buffer("en")
    canvas.via(1, en.x, en.y, "h", 0.38)
    canvas.via(2, en.x, en.y, 0.38, "h")
    canvas.horizontal("Metal3", en.y, 0.145, en.x)
    canvas.label("Metal3", "en", 0.2, en.y)

    # en_buf: bus on Metal5 above the centre, Metal4 drops to every foot and the injector
    en_buf = in_buffer("en_buf")
    feet = [at(stage, gate_pins["en"], LEVEL["en"]) for stage in range(8)]
    inj_in = in_injector("en")
    drops = feet + [en_buf]
    far = max(point.x for point in drops)
    canvas.horizontal("Metal5", EN_BUS_Y, min(point.x for point in drops), far, width=BUS)
    for point in drops:
        canvas.via(4, point.x, EN_BUS_Y, "v", BUS)
        canvas.vertical("Metal4", point.x, EN_BUS_Y, point.y)
    # the injector takes en_buf at the far end of the bus, after the last foot
    canvas.vertical("Metal4", far, EN_BUS_Y, EN_TAP_Y)
    canvas.horizontal("Metal4", EN_TAP_Y, inj_in.x, far)
    canvas.vertical("Metal4", inj_in.x, EN_TAP_Y, inj_in.y)
    for point in feet:
        canvas.via(3, point.x, point.y, "h", "v")
    canvas.via(2, en_buf.x, en_buf.y, "v", 0.38)
    canvas.via(3, en_buf.x, en_buf.y, 0.38, "v")
    canvas.via(1, inj_in.x, inj_in.y, "h", 0.38)
    canvas.via(2, inj_in.x, inj_in.y, 0.38, 0.38)
    canvas.via(3, inj_in.x, inj_in.y, 0.38, "v")

    # inj: equal routes from the centre to stages 0 and 4
    inj = in_injector("inj")
    pins = [at(stage, gate_pins["inj"], LEVEL["inj"]) for stage in (0, 4)]
    canvas.vertical("Metal5", inj.x, inj.y, CENTRE[1], width=BUS)
    canvas.horizontal("Metal5", CENTRE[1], pins[0].x, pins[1].x, width=BUS)
    for point in pins:
        canvas.via(4, point.x, CENTRE[1], "v", BUS)
        canvas.vertical("Metal4", point.x, CENTRE[1], point.y)
        canvas.via(3, point.x, point.y, "h", "v")

    # the other stages tie inj to their own vss rail
    for stage in (1, 2, 3, 5, 6, 7):
        pin = at(stage, gate_pins["inj"], LEVEL["inj"])
        rail = at(stage, gate_pins["inj"], sum(VSS_RAIL) / 2)
        canvas.via(3, pin.x, pin.y, "h", "v")
        canvas.vertical("Metal4", pin.x, pin.y, rail.y)
        canvas.stack(rail.x, rail.y, 1, 4)

    # ports and ring nets
    for stage in range(7):
        point = at(stage, GATE_WIDTH, LEVEL["out"])
        canvas.label("Metal3", f"s{stage}", point.x, point.y)
    canvas.label("Metal4", "s7", 1.0, CENTRE[1])
    canvas.label("Metal2", "vdd", 0.4, CENTRE[1])
    canvas.label("Metal2", "vss", 1.5, CENTRE[1])
    return cell


def main():
    out_dir = globals().get("gds_dir") or os.environ.get("GDS_DIR") or "build/gds"
    os.makedirs(out_dir, exist_ok=True)

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    gate, gate_pins = draw_pulse_gate(layout)
    tap_gate, _ = draw_pulse_gate(layout, "pulse_gate_tap", output_cap=False)
    ring = draw_ring_core(layout, gate, tap_gate, gate_pins)

    for top in (gate, tap_gate, ring):
        path = os.path.join(out_dir, f"{top.name}.gds")
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(path, options)
        box = top.dbbox()
        print(f"draw.py: wrote {path}, {top.name} {box.width():.2f} x {box.height():.2f} um")


main()
