import os

import pya

# device sizes and nets, as in spice/csa.sp and spice/testcap.sp
# name: (kind, drain, gate, source, bulk, w, l, ng), lengths in um
CSA_DEVICES = {
    "xtail": ("pmos", "tail", "vbp", "vdda", "vdda", 38, 2, 8),
    "xin1": ("pmos", "fold1", "in", "tail", "tail", 20, 0.25, 4),
    "xin2": ("pmos", "fold2", "vref_pair", "tail", "tail", 20, 0.25, 4),
    "xsink1": ("nmos", "fold1", "vbns", "vssa", "vssa", 4, 16, 1),
    "xsink2": ("nmos", "fold2", "vbns", "vssa", "vssa", 4, 16, 1),
    "xcasn1": ("nmos", "ota", "vcn", "fold1", "vssa", 2, 0.5, 1),
    "xcasn2": ("nmos", "mirror", "vcn", "fold2", "vssa", 2, 0.5, 1),
    "xtop1": ("pmos", "top1", "mirror", "vdda", "vdda", 1.5, 2.5, 1),
    "xtop2": ("pmos", "top2", "mirror", "vdda", "vdda", 1.5, 2.5, 1),
    "xcasp1": ("pmos", "ota", "vcp", "top1", "vdda", 4, 0.5, 1),
    "xcasp2": ("pmos", "mirror", "vcp", "top2", "vdda", 4, 0.5, 1),
    "xkrum_out": ("nmos", "diode", "out", "ksrc", "vssa", 0.5, 20, 1),
    "xkrum_fbk": ("nmos", "in", "vfbk", "ksrc", "vssa", 0.5, 20, 1),
    "xktail": ("nmos", "ksrc", "vkrum", "vssa", "vssa", 0.5, 80, 1),
    "xdiode": ("pmos", "diode", "diode", "vdda", "vdda", 0.2, 12, 1),
    "xcomp": ("pmos", "in", "hold", "vdda", "vdda", 0.2, 12, 1),
    "xseries": ("pmos", "filter_tap", "rgate", "hold", "vdda", 0.5, 10, 1),
    "xreplica": ("pmos", "rgate", "rgate", "diode", "vdda", 1, 1, 1),
    "xrsink": ("nmos", "rgate", "vbr", "vssa", "vssa", 1, 8, 1),
    "xrcancel": ("nmos", "in", "vbr", "vssa", "vssa", 1, 8, 1),
    "xasleep": ("pmos", "diode", "pdb", "filter_tap", "vdda", 0.15, 0.13, 1),
    "xsettle": ("pmos", "diode", "settle", "filter_tap", "vdda", 0.15, 0.13, 1),
    "xsettle_up": ("pmos", "settle", "pdb", "vdda", "vdda", 0.15, 0.5, 1),
    "xsettle_sink": ("nmos", "settle", "vbns", "vssa", "vssa", 0.15, 80, 1),
    "xdecap_bp": ("pmos", "vdda", "vbp", "vdda", "vdda", 10, 10, 2),
    "xdecap_bns": ("nmos", "vssa", "vbns", "vssa", "vssa", 10, 10, 2),
    "xdecap_cn": ("nmos", "vssa", "vcn", "vssa", "vssa", 5, 10, 1),
    "xdecap_br": ("nmos", "vssa", "vbr", "vssa", "vssa", 5, 10, 1),
    "xdamp": ("pmos", "out", "pdb", "damp", "damp", 0.15, 16, 1),
    "xdamp_pre": ("nmos", "damp", "pdb", "vfbk", "vssa", 0.15, 0.13, 1),
    "xdamp_pre_p": ("pmos", "damp", "pd_local", "vfbk", "vdda", 0.15, 0.13, 1),
    "xinv_p": ("pmos", "pd_local", "pdb", "vdda", "vdda", 0.15, 0.13, 1),
    "xinv_n": ("nmos", "pd_local", "pdb", "vssa", "vssa", 0.15, 0.13, 1),
    "xref_series": ("pmos", "vref_pair", "vssa", "vref", "vdda", 0.15, 20, 1),
    "xref_bypass": ("nmos", "vref_pair", "pd_local", "vref", "vssa", 0.15, 0.13, 1),
}

# name: (top plate, bottom plate, w, l, row at whose foot the capacitor stands)
CSA_CAPS = {
    "xcf": ("in", "out", 4.05, 4.05, 6),
    "xfilter": ("hold", "vdda", 16, 16, 0),
    "xdamp_cap": ("damp", "vssa", 40, 40, 0),
    "xref_cap": ("vref_pair", "vssa", 26, 26, 0),
    "xsettle_cap": ("settle", "vssa", 8.6, 8.6, 7),
}

TESTCAP_DEVICES = {
    "xinvp": ("pmos", "test_en_b", "test_en", "vddd", "vddd", 0.5, 0.13, 1),
    "xinvn": ("nmos", "test_en_b", "test_en", "vssd", "vssa", 0.3, 0.13, 1),
    "xgatep": ("pmos", "vtest", "test_en_b", "plate", "vddd", 1, 0.13, 1),
    "xgaten": ("nmos", "vtest", "test_en", "plate", "vssa", 0.5, 0.13, 1),
    "xclamp": ("nmos", "plate", "test_en_b", "vssa", "vssa", 0.3, 0.13, 1),
}

TESTCAP_CAPS = {
    "xctest": ("inj", "plate", 2.26, 2.26, 0),
}

# placement, bottom row first, a row being one segment or a list of segments side by side
# A device named n times is split into n equal units, so a pair named ABBA is common-centroid.
# "dummy:X" is one unit of X with every terminal on the row's well net. Ties are added to every row,
# and a row with no devices is a row of ties.
CSA_ROWS = [
    ("nmos", "vssa", ["xsettle_sink"]),
    ("nmos", "vssa", ["xktail"]),
    ("nmos", "vssa", ["xsink1", "xsink2", "xsink2", "xsink1", "xdecap_cn"]),
    ("nmos", "vssa", ["xcasn1", "xcasn2", "xdamp_pre", "xinv_n", "xref_bypass", "xdecap_bns", "xdecap_br"]),
    ("nmos", "vssa", ["xrcancel", "xkrum_fbk", "xkrum_out", "xrsink"]),
    [("pmos", "damp", ["xdamp"]),
     ("pmos", "vdda", ["xdamp_pre_p", "xinv_p", "xref_series", "xcasp1", "xcasp2", "xtop1", "xtop2", "xtop2", "xtop1"])],
    ("pmos", "vdda", ["xsettle_up", "xasleep", "xsettle", "xseries", "xcomp", "xdiode", "xreplica"]),
    ("pmos", "tail", ["dummy:xin1", "xin1", "xin2", "xin2", "xin1", "xin1", "xin2", "xin2", "xin1", "dummy:xin1"]),
    ("pmos", "vdda", ["xtail", "xdecap_bp"]),
]

TESTCAP_ROWS = [
    [("nmos", "vssa", ["xinvn", "xgaten", "xclamp"]), ("pmos", "vddd", ["xinvp", "xgatep"])],
]

CSA_PORTS = "in out ota vref vfbk vkrum vbp vbns vcn vcp vbr pdb vdda vssa".split()
TESTCAP_PORTS = "vtest inj test_en vddd vssd vssa".split()

# layers
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = {2: (10, 25), 3: (30, 25)}

TRACK_PITCH = 0.6
TRUNK_PITCH = 0.7
SHIELD = 1.5
TIE_PITCH = 12.0
TIE_REACH = 36.0
UNIT_GAP = 0.8
SEGMENT_GAP = 2.0
WELL_GAP = 1.4
WIRE = 0.3


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, lower, x, y):
        self.square(VIA[lower], x, y, 0.095)
        self.square(METAL[lower], x, y, 0.145)
        self.square(METAL[lower + 1], x, y, 0.145)

    def label(self, metal, name, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[metal])).insert(pya.DText(name, x, y))

    def place(self, pcell, x, y):
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def merged_boxes(layout, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


def make_pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def length(value):
    return f"{round(value * 1000)}n"


class Unit:
    """One PCell instance of a row, with the places where its terminals are reached."""

    def __init__(self, layout, kind, nets, w, l, ng):
        self.nets = nets
        if kind == "space":
            self.pcell, self.width, self.height, self.top, self.strips, self.gates = None, w, 0.0, 0.0, [], []
            return
        if kind == "tap":
            self.pcell = make_pcell(layout, nets["tap"], {"w": "1u", "l": "1u"} if nets["tap"] == "ntap1" else {})
            metal = merged_boxes(layout, self.pcell, METAL[1])[0]
            activ = merged_boxes(layout, self.pcell, ACTIV)[0]
            self.width, self.height = activ.right, activ.top
            self.strips, self.gates, self.top = [metal], [], metal.top
            return
        if abs(w / ng * 100 - round(w / ng * 100)) > 1e-6:
            raise RuntimeError(f"finger width {w / ng:g} um is no multiple of 10 nm, which the PCell draws without contacts")
        self.pcell = make_pcell(layout, kind, {"w": length(w), "l": length(l), "ng": str(ng)})
        activ = merged_boxes(layout, self.pcell, ACTIV)[0]
        self.width, self.height = activ.right, activ.top
        self.strips = merged_boxes(layout, self.pcell, METAL[1])
        self.gates = merged_boxes(layout, self.pcell, GATPOLY)
        self.bar = max(gate.top for gate in self.gates)
        self.top = self.bar + 0.36

    def strip_net(self, index):
        if "tap" in self.nets:
            return self.nets["well"]
        return self.nets["s"] if index % 2 == 0 else self.nets["d"]


def gaps(segments):
    """Room before each segment of a row: none before the first, SEGMENT_GAP before the others, and
    WELL_GAP more between two wells of different nets, which then stand 3.2 um apart and keep NW.b1
    (1.8 um) and NBL.c (3.2 um from the buried layer that the kit derives inside a wide well)."""
    room = [0.0]
    for (kind, well, _), (next_kind, next_well, _) in zip(segments, segments[1:]):
        room.append(SEGMENT_GAP + (WELL_GAP if kind == next_kind == "pmos" and well != next_well else 0.0))
    return room


def unit_size(device, count):
    *_, w, l, ng = device
    if ng % count == 0:
        return w / count, l, ng // count
    if ng != 1:
        raise RuntimeError(f"{count} units cannot share {ng} fingers")
    return w / count, l, 1


def spread(nets, start, pitch, quiet):
    """Positions at a pitch, with more room on either side of a quiet net."""
    places, at = {}, start
    for index, net in enumerate(nets):
        if index and (net in quiet or nets[index - 1] in quiet):
            at += SHIELD - pitch
        places[net] = at
        at += pitch
    return places


def build(layout, name, devices, caps, rows, ports, quiet):
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    bands = [row if isinstance(row, list) else [row] for row in rows]
    counts = {}
    for band in bands:
        for _, _, tokens in band:
            for token in tokens:
                if token in devices:
                    counts[token] = counts.get(token, 0) + 1
    if missing := set(devices) - set(counts):
        raise RuntimeError(f"{name}: not placed: {sorted(missing)}")

    # units of each segment
    def tap(kind, well):
        return Unit(layout, "tap", {"tap": "ptap1" if kind == "nmos" else "ntap1", "well": well}, 0, 0, 0)

    placed = []
    for band in bands:
        segments = []
        for kind, well, tokens in band:
            units = []
            for token in tokens:
                reference = token.split(":")[-1]
                size = unit_size(devices[reference], counts[reference])
                if token.startswith("dummy:"):
                    nets = {"d": well, "g": well, "s": well}
                else:
                    _, drain, gate, source, bulk, *_ = devices[token]
                    if bulk != well:
                        raise RuntimeError(f"{token}: bulk {bulk} in a segment on {well}")
                    nets = {"d": drain, "g": gate, "s": source}
                units.append(Unit(layout, kind, nets, *size))
            segments.append((kind, well, units))
        placed.append(segments)

    # well and substrate ties, so that no diffusion is farther than LU.a and LU.b allow from one
    def extent(units):
        return sum(unit.width + UNIT_GAP for unit in units)

    widest = max(sum(extent(units) for _, _, units in segments) + sum(gaps(segments)) for segments in placed)
    for segments in placed:
        for kind, well, units in segments:
            if not units:
                while extent(units) < widest:
                    units += [tap(kind, well), Unit(layout, "space", {}, TIE_PITCH, 0, 0)]
                continue
            tied = [tap(kind, well)]
            end = last = tied[0].width
            for unit in units:
                if end + UNIT_GAP + unit.width - last > TIE_REACH and unit.width < TIE_REACH:
                    tied.append(tap(kind, well))
                    end += UNIT_GAP + tied[-1].width
                    last = end
                tied.append(unit)
                end += UNIT_GAP + unit.width
            tied.append(tap(kind, well))
            units[:] = tied

    # nets of each channel, to find those that need a trunk
    channels = []
    for segments in placed:
        units = [unit for _, _, units in segments for unit in units]
        lower = list(dict.fromkeys(unit.strip_net(index) for unit in units for index in range(len(unit.strips))))
        upper = list(dict.fromkeys(unit.nets["g"] for unit in units if "g" in unit.nets))
        channels += [lower, upper]
    plates = [net for top, bottom, *_ in caps.values() for net in (top, bottom)]
    uses = {}
    for channel in channels + [[net] for net in plates]:
        for net in channel:
            uses[net] = uses.get(net, 0) + 1
    trunks = [net for net in uses if (uses[net] > 1 or net in ports) and net not in quiet]
    trunks += [net for net in uses if (uses[net] > 1 or net in ports) and net in quiet]
    trunk_x = spread(trunks, 0.5, TRUNK_PITCH, quiet)
    left = max(trunk_x.values()) + (SHIELD if trunks[-1] in quiet else 1.2)
    reach = {net: [] for net in trunks}

    def track(net, y, xs):
        start = trunk_x.get(net, min(xs))
        end = max(max(xs) + 0.15, start + 1.0)
        draw.box(METAL[2], start - 0.15, y - WIRE / 2, end, y + WIRE / 2)
        if net in trunk_x:
            draw.via(2, start, y)
            reach[net].append(y)

    # bands of segments, each band between its own two channels
    y = 0.5
    row_y, right_of_array = [], left
    for segments, lower, upper in zip(placed, channels[0::2], channels[1::2]):
        row_y.append(y)
        lower_y = spread(lower, y + 0.3, TRACK_PITCH, quiet)
        device_y = max(lower_y.values()) + 0.9
        top = max(unit.top for _, _, units in segments for unit in units)
        upper_y = spread(upper, device_y + top + 0.6, TRACK_PITCH, quiet)
        lower_x = {net: [] for net in lower}
        upper_x = {net: [] for net in upper}
        x = left
        for (kind, well, units), room in zip(segments, gaps(segments)):
            x += room
            start, runs = x, []
            for unit in units:
                if unit.pcell:
                    draw.place(unit.pcell, x, device_y)

                # source and drain strips down to their tracks
                for index, strip in enumerate(unit.strips):
                    net = unit.strip_net(index)
                    center = x + strip.center().x
                    track_y = lower_y[net]
                    draw.box(METAL[1], x + strip.left, track_y, x + strip.right, device_y + strip.bottom + 0.05)
                    draw.via(1, center, track_y)
                    lower_x[net].append(center)

                # gate bar, contacts and a strap up to the gate track
                if unit.gates:
                    if runs and abs(runs[-1][1] + UNIT_GAP - x) < 1e-6:
                        runs[-1][1] = x + unit.width
                    else:
                        runs.append([x, x + unit.width])
                    bar_y = device_y + unit.bar
                    first, last = unit.gates[0], unit.gates[-1]
                    middle = (first.left + last.right) / 2
                    span = max(last.right - first.left, 0.36)
                    draw.box(GATPOLY, x + middle - span / 2, bar_y, x + middle + span / 2, bar_y + 0.36)
                    centers = [x + gate.center().x for gate in unit.gates]
                    for center in centers:
                        draw.square(CONT, center, bar_y + 0.18, 0.08)
                    draw.box(METAL[1], centers[0] - 0.13, bar_y + 0.05, centers[-1] + 0.13, bar_y + 0.31)
                    strap = centers[len(centers) // 2]
                    net = unit.nets["g"]
                    draw.box(METAL[1], strap - 0.08, bar_y + 0.18, strap + 0.08, upper_y[net])
                    draw.via(1, strap, upper_y[net])
                    upper_x[net].append(strap)
                x += unit.width + UNIT_GAP
            right = x - UNIT_GAP
            right_of_array = max(right_of_array, right)

            # well over the whole segment, implant over each run of devices between ties
            if kind == "pmos":
                height = max(unit.height for unit in units)
                draw.box(NWELL, start - 0.5, device_y - 0.5, right + 0.5, device_y + height + 0.4)
                for first, last in runs:
                    draw.box(PSD, first - 0.3, device_y - 0.3, last + 0.3, device_y + height + 0.3)

        for net, xs in lower_x.items():
            track(net, lower_y[net], xs)
        for net, xs in upper_x.items():
            track(net, upper_y[net], xs)
        y = (max(upper_y.values()) if upper_y else device_y + top) + 1.2

    # capacitors over the array, each plate reached on metal4 at a height of its own
    following, index = {}, {}
    for cap, (top_net, bottom_net, w, l, row) in caps.items():
        pcell = make_pcell(layout, "cmim", {"w": length(w), "l": length(l)})
        cap_x, cap_y = following.get(row, left + 3.0), row_y[row] + 1.0
        draw.place(pcell, cap_x, cap_y)
        following[row], index[row] = cap_x + w + 4.6, index.get(row, -1) + 1
        bottom_y = cap_y - 0.4 + 2.2 * index[row]
        plate = merged_boxes(layout, pcell, TOPMETAL1)[0].moved(cap_x, cap_y)
        if plate.height() >= 3 * 1.64:
            top_y = min(max(bottom_y + 1.4, plate.bottom + 0.82), plate.top - 0.82)
            reach_in = plate.left + 1.0
        else:
            top_y, reach_in = plate.center().y, plate.right
        if top_y - 0.82 < cap_y - 0.6 or bottom_y + 0.2 > cap_y + l + 0.6 or abs(top_y - bottom_y) < 0.9:
            raise RuntimeError(f"{cap} is too small for its plate taps")

        # bottom plate
        draw.box(METAL[5], cap_x - 1.6, bottom_y - 0.2, cap_x - 0.5, bottom_y + 0.2)
        draw.square(VIA[4], cap_x - 1.2, bottom_y, 0.095)
        draw.box(METAL[4], trunk_x[bottom_net] - 0.15, bottom_y - WIRE / 2, cap_x - 0.95, bottom_y + WIRE / 2)

        # top plate
        draw.box(TOPMETAL1, cap_x - 2.9, top_y - 0.82, reach_in, top_y + 0.82)
        draw.square(TOPVIA1, cap_x - 2.1, top_y, 0.21)
        draw.square(METAL[5], cap_x - 2.1, top_y, 0.4)
        draw.square(VIA[4], cap_x - 2.1, top_y, 0.095)
        draw.box(METAL[4], trunk_x[top_net] - 0.15, top_y - WIRE / 2, cap_x - 1.85, top_y + WIRE / 2)

        for net, at in ((bottom_net, bottom_y), (top_net, top_y)):
            draw.via(3, trunk_x[net], at)
            reach[net].append(at)

    # trunks and port labels
    for net, heights in reach.items():
        low, high = min(heights), max(heights)
        high = max(high, low + 1.0)
        draw.box(METAL[3], trunk_x[net] - WIRE / 2, low - 0.15, trunk_x[net] + WIRE / 2, high + 0.15)
        if net in ports:
            draw.label(3, net, trunk_x[net], (low + high) / 2)
    if unlabelled := [port for port in ports if port not in reach]:
        raise RuntimeError(f"{name}: ports without metal: {unlabelled}")

    print(f"{name}: {right_of_array:.1f} um x {y:.1f} um")


def write(cell_builder, name, path):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell_builder(layout, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


write(lambda layout, name: build(layout, name, CSA_DEVICES, CSA_CAPS, CSA_ROWS, CSA_PORTS, {"in"}), "csa", "build/layout/csa.gds")
write(lambda layout, name: build(layout, name, TESTCAP_DEVICES, TESTCAP_CAPS, TESTCAP_ROWS, TESTCAP_PORTS, {"inj"}), "testcap", "build/layout/testcap.gds")
