# RX core layout

import argparse
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "rx_core"

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), TOPMETAL1: (126, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), TOPMETAL1: (126, 25)}

# Wiring pitches (um)
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
DROP_WIDTH = 0.3
DROP_PITCH = 0.8
PAD = 0.4


def load_kit():
    kit = os.environ["KLAYOUT_PATH"]
    sys.path.append(os.path.join(kit, "python"))
    sys.path.append(os.path.join(kit, "python/pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


def snap(value):
    return round(value / 0.005) * 0.005


# Schematic

class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params

    def value(self, key):
        text = self.params[key]
        scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text) * 1e6


def read_subcircuits(path, subcircuits=None):
    """Subcircuits of a SPICE file and of the files it includes."""
    subcircuits = {} if subcircuits is None else subcircuits
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            read_subcircuits(os.path.join(os.path.dirname(path), words[1].strip("'\"")), subcircuits)
        elif head == ".subckt":
            current = {"ports": words[2:], "lines": []}
            subcircuits[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current["lines"].append(words)
    return subcircuits


def flatten(subcircuits, name, prefix="", mapping=None):
    """Return the kit devices of a subcircuit with top-level net names."""
    mapping = mapping or {port: port for port in subcircuits[name]["ports"]}
    devices = []
    for words in subcircuits[name]["lines"]:
        if words[0][0].lower() != "x":
            raise SystemExit(f"{name}: {words[0]} is not a kit device or subcircuit")
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        model, nets = positional[-1], positional[:-1]
        nets = [mapping.get(net, prefix + net) for net in nets]
        if model in subcircuits:
            child = dict(zip(subcircuits[model]["ports"], nets))
            devices += flatten(subcircuits, model, prefix + words[0] + ".", child)
        else:
            devices.append(Device(prefix + words[0], model, nets, params))
    return devices


# Drawing

class Canvas:
    """Boxes, kit PCells and vias in um, through an optional y mirror."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.origin = (0.0, 0.0)
        self.flip = False
        self.pcells = {}

    def at(self, x, y, flip=False):
        self.origin = (x, y)
        self.flip = flip

    def point(self, x, y):
        return self.origin[0] + x, self.origin[1] + (-y if self.flip else y)

    def box(self, layer, x1, y1, x2, y2):
        xa, ya = self.point(x1, y1)
        xb, yb = self.point(x2, y2)
        shape = db.DBox(snap(min(xa, xb)), snap(min(ya, yb)), snap(max(xa, xb)), snap(max(ya, yb)))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y):
        gx, gy = self.point(x, y)
        rotation = db.DTrans.M0 if self.flip else db.DTrans.R0
        trans = db.DTrans(rotation, db.DVector(snap(gx), snap(gy)))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def label(self, layer, text, x, y):
        gx, gy = self.point(x, y)
        self.box(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(gx, gy))))

    # contact on poly with its Metal1 pad
    def poly_contact(self, x, y):
        self.square(CONT, x, y, 0.16)
        self.square(METAL1, x, y, 0.30)

    # via from Metal1 to Metal2 with landing pads
    def via1(self, x, y):
        self.square(VIA1, x, y, 0.19)
        self.square(METAL1, x, y, 0.30)
        self.square(METAL2, x, y, PAD)

    # via onto a 0.16 um source or drain stripe, widened only where the via sits
    def stripe_via(self, x, y):
        self.square(VIA1, x, y, 0.19)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)
        self.square(METAL2, x, y, PAD)
        self.square(METAL3, x, y, PAD)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.19)
        self.square(METAL3, x, y, PAD)
        self.square(METAL4, x, y, PAD)

    def via4(self, x, y):
        self.square(VIA4, x, y, 0.19)
        self.square(METAL4, x, y, PAD)
        self.square(METAL5, x, y, PAD)

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def mos_geometry(cell, layout):
    """Finger and stripe positions of a kit MOS PCell, in its own um."""
    def boxes(layer):
        found = []
        shapes = cell.begin_shapes_rec(layout.layer(*layer))
        while not shapes.at_end():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        return found
    active = max(boxes(ACTIV), key=lambda item: item.area())
    fingers = sorted({(round(item.left, 3), round(item.right, 3)) for item in boxes(GATPOLY)})
    stripes = sorted({round(item.center().x, 3) for item in boxes(METAL1) if item.height() > 0.25})
    return active, fingers, stripes


class Channel:
    """Horizontal Metal2 tracks, one a net, fed by vertical Metal3 drops.

    Drops are collected first and drawn once the band below has set the channel's height.
    """

    def __init__(self, canvas, nets):
        self.canvas = canvas
        self.nets = nets
        self.tracks = {}
        self.drops = []
        self.labels = []

    def place(self, y):
        self.tracks = {net: y + index * TRACK_PITCH for index, net in enumerate(self.nets)}
        self.top = y + (len(self.nets) - 1) * TRACK_PITCH

    def blocker(self, net, x, y, drops=None):
        """The net of a drop that a new one from (x, y) would run into, or None."""
        low, high = sorted((y, self.tracks[net]))
        for other_net, other_x, other_y in self.drops if drops is None else drops:
            other_low, other_high = sorted((other_y, self.tracks[other_net]))
            if abs(other_x - x) < DROP_PITCH - 1e-6 and other_low < high + 0.6 and low < other_high + 0.6:
                return other_net
        return None

    # drop from a Metal2 landing at (x, y) to the net's track
    def drop(self, net, x, y):
        if self.tracks:
            other = self.blocker(net, x, y)
            if other:
                raise SystemExit(f"drop for {net} at x={x:.2f}, y={y:.2f} runs into the drop for {other}")
        self.drops.append((net, x, y))

    def label(self, net):
        self.labels.append(net)

    def draw(self):
        spans = {}
        for index, (net, x, y) in enumerate(self.drops):
            track = self.tracks[net]
            other = self.blocker(net, x, y, self.drops[:index])
            if other:
                raise SystemExit(f"drop for {net} at x={x:.2f}, y={y:.2f} runs into the drop for {other}")
            self.canvas.via2(x, y)
            self.canvas.vline(METAL3, x, y, track, DROP_WIDTH)
            self.canvas.via2(x, track)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            self.canvas.hline(METAL2, low, high, self.tracks[net], TRACK_WIDTH)
        for net in self.labels:
            self.canvas.label(METAL2, net, spans[net][0], self.tracks[net])


def terminal(canvas, channel, net, x, y, drop_x=None, stripe=False):
    """Lift a Metal1 point to Metal2 and drop it to its track, jogging in Metal2 to drop_x.

    A stripe terminal gets a narrow Metal2 stub that stops just past the via, because the
    stripes of a short device are only 0.51 um apart.
    """
    if drop_x is None:
        drop_x = x
    if stripe:
        canvas.stripe_via(x, y)
        end = x + 0.145 if drop_x < x else x - 0.145
        canvas.box(METAL2, min(end, drop_x), y - 0.13, max(end, drop_x), y + 0.13)
    else:
        canvas.via1(x, y)
        if abs(drop_x - x) > 1e-6:
            canvas.hline(METAL2, x, drop_x, y, PAD)
    channel.drop(net, drop_x, y)


def guard_ring(canvas, x1, y1, x2, y2, width=0.8):
    """Substrate tie ring: p+ active, contacts and Metal1, inside edges at the given box."""
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    for side in sides:
        canvas.box(ACTIV, *side)
        canvas.box(METAL1, *side)
        canvas.box(PSD, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    contact_row(canvas, x1 - width, x2 + width, y1 - width / 2, horizontal=True)
    contact_row(canvas, x1 - width, x2 + width, y2 + width / 2, horizontal=True)
    contact_row(canvas, y1, y2, x1 - width / 2, horizontal=False)
    contact_row(canvas, y1, y2, x2 + width / 2, horizontal=False)


def tie_strip(canvas, x1, x2, y, width=0.8, substrate=True):
    """A straight tie: p+ to the substrate, or n+ in a well."""
    canvas.box(ACTIV, x1, y - width / 2, x2, y + width / 2)
    canvas.box(METAL1, x1, y - width / 2, x2, y + width / 2)
    if substrate:
        canvas.box(PSD, x1 - 0.1, y - width / 2 - 0.1, x2 + 0.1, y + width / 2 + 0.1)
    contact_row(canvas, x1, x2, y, horizontal=True)


def contact_row(canvas, start, end, across, horizontal):
    count = int((end - start - 0.3) / 0.4) + 1
    first = (start + end) / 2 - (count - 1) * 0.2
    for index in range(count):
        along = first + index * 0.4
        if horizontal:
            canvas.square(CONT, along, across, 0.16)
        else:
            canvas.square(CONT, across, along, 0.16)


def gate_strap(canvas, x1, x2, top, outward=1):
    """Poly bar joining finger ends beyond the active edge at 'top'."""
    canvas.box(GATPOLY, x1, top + outward * 0.10, x2, top + outward * 0.58)
    return top + outward * 0.38


# Rectifier array

# Each array unit is three 32 um fingers, strapped at both ends. Magic extracts every finger
# as a device of its own, so fewer, longer fingers simulate faster, but the signal gates carry
# the carrier, and a 96 um finger fed from one end loses about a fifth of its gate swing in the poly.
UNIT_FINGERS = 3


def island_nets(first, second):
    """Stripe nets and finger owners of two units on one diffusion, drain shared, a dummy at each end."""
    drain, source_a, source_b = first.nets[0], first.nets[2], second.nets[2]
    nets = [source_a if index % 2 == 0 else drain for index in range(UNIT_FINGERS + 1)]
    nets += [source_b if index % 2 == 0 else drain for index in range(UNIT_FINGERS)][::-1]
    owners = [None] + [first] * UNIT_FINGERS + [second] * UNIT_FINGERS + [None]
    return [source_a] + nets + [source_b], owners


def rectifier_array(canvas, channel, devices, x0, y0):
    """Signal and replica pairs in two rows of drain-sharing islands, common centroid."""
    pairs = [device for device in devices if device.model == "sg13_lv_nmos" and device.value("w") >= 100]
    pairs.sort(key=lambda device: device.name)
    signal = [device for device in pairs if device.nets[0] == pairs[0].nets[0]]
    replica = [device for device in pairs if device not in signal]
    if len(signal) != 2 or len(replica) != 2 or len({device.nets[0] for device in replica}) != 1:
        raise SystemExit("the rectifier array expects two pairs of large devices, each pair on one drain")
    if UNIT_FINGERS % 2 == 0:
        raise SystemExit("two units share a drain only with an odd finger count")
    width = pairs[0].value("w") / (2 * UNIT_FINGERS)
    length = pairs[0].params["l"]

    # one unit of each device in each row, in reverse order in the upper row
    rows = [[signal, replica], [replica[::-1], signal[::-1]]]
    fingers = 2 * UNIT_FINGERS + 2
    island = canvas.pcell("nmos", {"w": f"{width * fingers:g}u", "l": length, "ng": str(fingers)})
    active, poly, stripes = mos_geometry(island, canvas.layout)
    top = active.height()
    pitch = active.width() + 2.0
    right = pitch + active.width()
    gates = [device.nets[1] for device in signal + replica]
    buses = list(dict.fromkeys([signal[0].nets[0], signal[0].nets[2], replica[0].nets[2],
                                signal[1].nets[2], replica[0].nets[0]]))
    bus_y = {net: top * (index + 1) / (len(buses) + 1) for index, net in enumerate(buses)}
    gate_tracks = {net: top + 1.2 + index * 0.8 for index, net in enumerate(gates)}
    row_b_bottom = top + 1.2 + 3 * 0.8 + 1.0
    exits = {net: right + 3.2 + index * DROP_PITCH for index, net in enumerate(buses)}

    centres = {device.name: [] for device in pairs}
    for row, flip in zip(rows, (False, True)):
        origin = y0 + (row_b_bottom + top if flip else 0.0)
        for index, (first, second) in enumerate(row):
            left = x0 + index * pitch
            canvas.at(left, origin, flip)
            canvas.place(island, 0, 0)
            nets, owners = island_nets(first, second)

            # stripes to their buses
            for x, net in zip(stripes, nets):
                canvas.stripe_via(x, bus_y[net])

            # unit gates strapped at both ends
            # the inner strap rises in Metal1, the outer one in Metal3 over the unit, offset by row
            for device in (first, second):
                members = [finger for finger, owner in enumerate(owners) if owner is device]
                low, high = poly[members[0]][0], poly[members[-1]][1]
                track = gate_tracks[device.nets[1]]
                local_track = row_b_bottom + top - track if flip else track
                middle = sum(poly[members[len(members) // 2]]) / 2 + (0.4 if flip else -0.4)
                y = gate_strap(canvas, low, high, top)
                canvas.poly_contact(middle, y)
                canvas.vline(METAL1, middle, y, local_track, 0.3)
                canvas.via1(middle, local_track)
                outer = sum(poly[members[-1] if flip else members[0]]) / 2
                y = gate_strap(canvas, low, high, 0.0, outward=-1)
                canvas.poly_contact(outer, y)
                canvas.via1(outer, y)
                canvas.via2(outer, y)
                canvas.vline(METAL3, outer, y, local_track, DROP_WIDTH)
                canvas.via2(outer, local_track)
                for finger in members:
                    centres[device.name].append((left + sum(poly[finger]) / 2, origin + (-top if flip else top) / 2))

            # dummy gates to their outer stripes, because LVS drops a dummy only when gate, drain and source share a net
            for finger, stripe in ((0, stripes[0]), (-1, stripes[-1])):
                low, high = poly[finger]
                y = gate_strap(canvas, min(low, stripe - 0.15), max(high, stripe + 0.15), 0.0, outward=-1)
                canvas.poly_contact(stripe, y)
                canvas.vline(METAL1, stripe, y, 0.1, 0.16)

        # buses along the row to the exits
        canvas.at(x0, origin, flip)
        for net, y in bus_y.items():
            canvas.hline(METAL2, 0.0, exits[net], y, 0.3)
            canvas.square(VIA2, exits[net], y, 0.19)
            canvas.square(METAL3, exits[net], y, PAD)
    canvas.at(0, 0)

    # check the centroids
    centre = (x0 + right / 2, y0 + (row_b_bottom + top) / 2)
    for name, points in centres.items():
        x = sum(point[0] for point in points) / len(points)
        y = sum(point[1] for point in points) / len(points)
        if abs(x - centre[0]) > 1e-6 or abs(y - centre[1]) > 1e-6:
            raise SystemExit(f"{name} is not centred in the array")

    # gate tracks out to the left
    start = x0 - 2.0 - 3 * DROP_PITCH
    for index, net in enumerate(gates):
        x = start + index * DROP_PITCH
        canvas.hline(METAL2, x, x0 + right, y0 + gate_tracks[net], TRACK_WIDTH)
        channel.drop(net, x, y0 + gate_tracks[net])

    # bus exits joined up the right side
    for net, x in exits.items():
        lowest = bus_y[net]
        highest = row_b_bottom + top - lowest
        canvas.vline(METAL3, x0 + x, y0 + lowest, y0 + highest, DROP_WIDTH)
        channel.drop(net, x0 + x, y0 + highest)

    # guard ring, tied to ground
    ring = (x0 - 1.6, y0 - 1.6, x0 + right + 1.6, y0 + row_b_bottom + top + 1.6)
    guard_ring(canvas, *ring)
    terminal(canvas, channel, pairs[0].nets[3], ring[0] + 2.0, ring[3] + 0.4)
    return (ring[0], ring[1], x0 + exits[buses[-1]], ring[3])


# Bias rows

def bias_row(canvas, channel, units, x0, y0):
    """Unit current sources of one gate in a single multi-finger device, drains paired on stripes."""
    groups = {}
    for device in units:
        groups.setdefault(device.nets[0], []).append(device)
    gate = units[0].nets[1]
    ground = units[0].nets[2]
    odd = [net for net, members in groups.items() if len(members) % 2]
    even = [net for net, members in groups.items() if not len(members) % 2]
    if len(odd) > 1:
        raise SystemExit(f"bias row of {gate}: more than one drain with an odd unit count")

    # stripe nets: an odd group starts the row on its outer stripe
    drains = []
    for net in odd + even:
        drains += [net] * ((len(groups[net]) + 1) // 2)
    stripe_nets = []
    if odd:
        stripe_nets = [drains.pop(0), ground]
    else:
        stripe_nets = [ground]
    for net in drains:
        stripe_nets += [net, ground]
    count = len(stripe_nets) - 1

    unit = units[0]
    row = canvas.pcell("nmos", {"w": f"{unit.value('w') * count:g}u", "l": unit.params["l"], "ng": str(count)})
    active, poly, stripes = mos_geometry(row, canvas.layout)
    top = active.height()
    canvas.at(x0, y0)
    canvas.place(row, 0, 0)

    # gate bar with the diode's contact over its drain stripe
    diode = stripe_nets.index(gate)
    y = gate_strap(canvas, min(poly[0][0], stripes[diode] - 0.15), poly[-1][1], top)
    canvas.poly_contact(stripes[diode], y)
    canvas.vline(METAL1, stripes[diode], top - 0.1, y, 0.16)
    canvas.via1(stripes[diode], y)
    gate_pad = (x0 + stripes[diode], y0 + y)

    # grounded stripes down to the ring, drains to their buses
    # the diode's own stripe reaches the gate bar, so its net needs a bus only for further stripes
    others = [net for net in dict.fromkeys(stripe_nets) if net != ground
              and (net != gate or stripe_nets.count(gate) > 1)]
    bus_y = {net: top * (index + 1) / (len(others) + 1) for index, net in enumerate(others)}
    exit_x = active.right + 1.2
    for x, net in zip(stripes, stripe_nets):
        if net == ground:
            canvas.box(METAL1, x - 0.08, -1.2, x + 0.08, 0.2)
        elif net in bus_y:
            canvas.stripe_via(x, bus_y[net])
    canvas.at(0, 0)
    for index, (net, y) in enumerate(bus_y.items()):
        x = x0 + exit_x + index * DROP_PITCH
        canvas.hline(METAL2, x0 + stripes[0] - 0.1, x, y0 + y, 0.26)
        channel.drop(net, x, y0 + y)
    canvas.hline(METAL2, gate_pad[0], x0 - 1.2, gate_pad[1], PAD)
    channel.drop(gate, x0 - 1.2, gate_pad[1])

    # guard ring, tied to ground
    ring = (x0 - 2.0, y0 - 1.2, x0 + exit_x + len(bus_y) * DROP_PITCH, y0 + top + 1.2)
    guard_ring(canvas, *ring)
    terminal(canvas, channel, ground, ring[0] + 2.0, ring[3] + 0.4)
    return ring


# Comparator input pair

def input_pair(canvas, channel, pair, ground, x0, y0):
    """ABBA pair on one diffusion, with a dummy finger at each end shorted to the outer drain."""
    first, second = pair
    if int(first.params["ng"]) != 2:
        raise SystemExit("the input pair layout expects two fingers a device")
    finger = first.value("w") / 2
    cell = canvas.pcell("nmos", {"w": f"{finger * 6:g}u", "l": first.params["l"], "ng": "6"})
    active, poly, stripes = mos_geometry(cell, canvas.layout)
    top = active.height()
    drain_a, drain_b, tail = first.nets[0], second.nets[0], first.nets[2]
    stripe_nets = [drain_a, drain_a, tail, drain_b, tail, drain_a, drain_a]
    finger_gates = [None, first.nets[1], second.nets[1], second.nets[1], first.nets[1], None]
    buses = {tail: 1.0, drain_a: top / 2, drain_b: top - 1.0}
    tracks = {first.nets[1]: top + 1.2, second.nets[1]: top + 2.0}
    canvas.at(x0, y0)
    canvas.place(cell, 0, 0)

    # stripes to their buses
    for x, net in zip(stripes, stripe_nets):
        canvas.stripe_via(x, buses[net])
    exits = {net: active.right + 3.0 + index * DROP_PITCH for index, net in enumerate(buses)}
    for net, y in buses.items():
        canvas.hline(METAL2, active.left, exits[net], y, 0.6)

    # gates up to their tracks, dummies down to the ring
    for (left, right), net in zip(poly, finger_gates):
        centre = (left + right) / 2
        if net is None:
            outer = stripes[0] if left < stripes[1] else stripes[-1]
            y = gate_strap(canvas, min(left, outer - 0.15), max(right, outer + 0.15), 0.0, outward=-1)
            canvas.poly_contact(outer, y)
            canvas.vline(METAL1, outer, y, 0.1, 0.16)
        else:
            y = gate_strap(canvas, left, right, top)
            canvas.poly_contact(centre, y)
            canvas.vline(METAL1, centre, y, tracks[net], 0.3)
            canvas.via1(centre, tracks[net])
    gate_exits = {net: -3.0 - index * DROP_PITCH for index, net in enumerate(tracks)}
    for net, y in tracks.items():
        canvas.hline(METAL2, gate_exits[net], poly[-1][1], y, TRACK_WIDTH)
    canvas.at(0, 0)
    for net, y in buses.items():
        channel.drop(net, x0 + exits[net], y0 + y)
    for net, y in tracks.items():
        channel.drop(net, x0 + gate_exits[net], y0 + y)

    # guard ring, tied to ground
    ring = (x0 - 1.2, y0 - 1.2, x0 + active.right + 1.2, y0 + top + 2.8)
    guard_ring(canvas, *ring)
    terminal(canvas, channel, ground, ring[0] + 1.0, ring[3] + 0.4)
    return (ring[0] - 4.0 - DROP_PITCH, ring[1], x0 + exits[drain_b], ring[3])


# Single devices

def device_row(canvas, channel, devices, tie_net, x0, y0, well=False):
    """Single-finger devices in a row, each terminal dropped to its own track, with a tie strip below."""
    x = x0 + 1.2
    for device in devices:
        kind = "pmos" if device.model == "sg13_lv_pmos" else "nmos"
        cell = canvas.pcell(kind, {"w": device.params["w"], "l": device.params["l"], "ng": "1"})
        active, poly, stripes = mos_geometry(cell, canvas.layout)
        top = active.top
        canvas.at(x, y0)
        canvas.place(cell, 0, 0)

        # gate pad above the finger, kept narrow on a long one clear of its dogbone ends
        left, right = poly[0]
        centre = (left + right) / 2
        half = min(max((right - left) / 2, 0.15), 0.5)
        canvas.box(GATPOLY, centre - half, top + 0.10, centre + half, top + 0.58)
        canvas.poly_contact(centre, top + 0.38)
        canvas.at(0, 0)
        drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
        middle = y0 + active.center().y
        terminal(canvas, channel, source, x + stripes[0], middle, x + stripes[0] - 0.8, stripe=True)
        terminal(canvas, channel, drain, x + stripes[-1], middle, x + stripes[-1] + 0.8, stripe=True)

        # pad the short stripes of a narrow device up to the Metal1 minimum area
        if active.height() < 0.3:
            for stripe in (stripes[0], stripes[-1]):
                canvas.square(METAL1, x + stripe, middle, 0.32)
        terminal(canvas, channel, gate, x + centre, y0 + top + 0.38)
        x += active.width() + 2.8

    # body tie below the row
    end = x - 1.2
    tie_strip(canvas, x0 - 1.0, end, y0 - 1.2, substrate=not well)
    terminal(canvas, channel, tie_net, x0 - 0.6, y0 - 1.2)
    height = max(device.value("w") for device in devices)
    if well:
        canvas.box(NWELL, x0 - 1.6, y0 - 2.0, end + 0.6, y0 + height + 0.8)
    return (x0 - 1.6, y0 - 2.0, end + 0.6, y0 + height + 1.0)


# Resistors and capacitors

def resistor_row(canvas, channel, resistors, x0, y0):
    """Poly resistors standing on the channel; top terminals jog right and drop beside the body."""
    x = x0
    for device in resistors:
        cell = canvas.pcell("rppd", {"w": device.params["w"], "l": device.params["l"], "b": device.params.get("b", "0")})
        frame = cell.dbbox()
        pins = []
        shapes = cell.begin_shapes_rec(canvas.layout.layer(*PIN[METAL1]))
        while not shapes.at_end():
            pins.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        pins.sort(key=lambda pin: (pin.center().y, pin.center().x))

        # each terminal drops straight down from the bottom, or beside the body from the top
        def drops(x):
            origin = x - frame.left
            for pin, net in zip(pins, device.nets[:2]):
                px, py = origin + pin.center().x, y0 + pin.center().y
                beside = px if pin.center().y < frame.bottom + 1.0 else x + frame.width() + 0.8
                yield net, px, py, beside

        while any(channel.blocker(net, beside, py) for net, _, py, beside in drops(x)):
            x += 0.4
        canvas.place(cell, x - frame.left, y0)
        for net, px, py, beside in drops(x):
            terminal(canvas, channel, net, px, py, beside)
        x += frame.width() + 2.4
    return x


def group_height(units):
    return sum(device.value("l") for device in units) + 2.0 * (len(units) - 1)


def stack_columns(groups, limit, gap):
    """MIM groups in columns under a height limit, largest first.

    Equal groups fill their columns across, so partners such as the two input couplings sit alike.
    """
    columns = []
    runs = {}
    for units in groups:
        runs.setdefault((units[0].params["w"], units[0].params["l"], len(units)), []).append(units)
    for run in runs.values():
        height = group_height(run[0])
        count = -(-len(run) // max(1, int((limit + gap) // (height + gap))))
        columns += [run[index::count] for index in range(count)]

    # merge short columns while they fit
    merged = []
    for column in columns:
        if merged and sum(group_height(units) + gap for units in merged[-1] + column) <= limit + gap:
            merged[-1] = merged[-1] + column
        else:
            merged.append(column)
    return merged


def column_drops(column, x0, y0, gap):
    """Net, lane and height of each plate's drop; the lanes stand right of the column, two a group."""
    lane = x0 + max(units[0].value("w") for units in column) + 1.6
    y = y0
    for units in column:
        yield units[0].nets[1], lane, y + 1.5
        yield units[0].nets[0], lane + DROP_PITCH, y + 4.0
        lane += 2 * DROP_PITCH
        y += group_height(units) + gap


def capacitor_column(canvas, channel, column, x0, y0, gap):
    """MIM groups stacked in a column, parallel units joined, each plate strapped right to its own lane."""
    drops = list(column_drops(column, x0, y0, gap))
    y = y0
    for index, units in enumerate(column):
        width = units[0].value("w")
        base = y
        for unit, device in enumerate(units):
            cell = canvas.pcell("cmim", {"w": device.params["w"], "l": device.params["l"]})
            canvas.place(cell, x0, y)
            if unit:
                canvas.box(METAL5, x0 - 0.6, y - 2.0, x0 + width + 0.6, y)
                canvas.box(TOPMETAL1, x0 + width / 2 - 5.0, y - 3.0, x0 + width / 2 + 5.0, y + 1.0)
            y += device.value("l") + 2.0
        y += gap - 2.0

        # bottom plate strapped in Metal5
        (bottom_net, bottom_lane, bottom_y), (top_net, top_lane, top_y) = drops[2 * index:2 * index + 2]
        canvas.box(METAL5, x0 + width, base + 0.6, bottom_lane + 0.2, base + 2.4)
        canvas.via4(bottom_lane, bottom_y)
        canvas.via3(bottom_lane, bottom_y)

        # top plate strapped in TopMetal1 down to a Metal5 island
        canvas.box(TOPMETAL1, x0 + width - 3.0, base + 4.6, top_lane + 0.8, base + 6.4)
        canvas.box(METAL5, top_lane - 0.5, base + 3.6, top_lane + 0.5, base + 6.4)
        canvas.square(TOPVIA1, top_lane, base + 5.5, 0.42)
        canvas.via4(top_lane, top_y)
        canvas.via3(top_lane, top_y)
    for net, x, y in drops:
        channel.drop(net, x, y)
    return max(x for _, x, _ in drops) + 0.8


# Top cell

PORTS = []


def build(schematic, lifts=None):
    load_kit()
    subcircuits = read_subcircuits(schematic)
    PORTS[:] = subcircuits[TOP]["ports"]
    devices = flatten(subcircuits, TOP)
    ground = "grx"

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    canvas = Canvas(layout, layout.create_cell(TOP))

    # sort the devices into their groups
    mos = [device for device in devices if device.model in ("sg13_lv_nmos", "sg13_lv_pmos")]
    pairs = [device for device in mos if device.value("w") >= 100]
    inputs = [device for device in mos if device not in pairs and device.model == "sg13_lv_nmos"
              and int(device.params["ng"]) == 2 and device.value("l") >= 1]
    # grounded mirror units of one size, four or more on a diode's gate, make a bias row
    diodes = {device.nets[1]: (device.params["w"], device.params["l"]) for device in mos
              if device.model == "sg13_lv_nmos" and device.params["ng"] == "1"
              and device.nets[0] == device.nets[1] and device.nets[2] == ground}
    units = [device for device in mos if device.model == "sg13_lv_nmos" and device.params["ng"] == "1"
             and device.nets[2] == ground and diodes.get(device.nets[1]) == (device.params["w"], device.params["l"])]
    bias_gates = [gate for gate in diodes if sum(device.nets[1] == gate for device in units) >= 4]
    units = [device for device in units if device.nets[1] in bias_gates]
    singles = [device for device in mos if device not in pairs + inputs + units]
    resistors = [device for device in devices if device.model == "rppd"]
    capacitors = [device for device in devices if device.model == "cap_cmim"]
    unknown = [device.name for device in devices if device.model not in
               ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")]
    if unknown:
        raise SystemExit(f"no layout for {', '.join(unknown)}")

    # one track a net: the envelope pair on quiet tracks, other partners at opposite ends
    # the coil ends carry the carrier, so they take the far edge, away from the envelope pair
    envelope = pairs[0].nets[0], pairs[-1].nets[0]
    coil = [device.nets[2] for device in pairs if device.nets[0] == envelope[0]]
    nets = [envelope[0], ground, envelope[1], "vdd"]
    for device in devices:
        nets += [net for net in device.nets if net not in nets + coil]
    partners = {}
    for net in nets:
        for first, second in (("_a", "_b"), ("_p", "_n"), ("_rp", "_rn")):
            if net.endswith(second) and net[:-len(second)] + first in nets:
                partners[net] = net[:-len(second)] + first
    lower = [net for net in nets[4:] if net in partners.values()]
    upper = [net for net in nets[4:] if net in partners]
    nets = nets[:4] + lower + [net for net in nets[4:] if net not in lower + upper] + upper + coil
    channel = Channel(canvas, nets)

    # lower band: arrays and devices under the channel, each lifted to meet it
    lifts = lifts or [0.0] * (4 + len(bias_gates))
    frames = [rectifier_array(canvas, channel, pairs, 6.0, 3.0 + lifts[0])]
    inputs.sort(key=lambda device: device.name)
    frames.append(input_pair(canvas, channel, inputs, ground, frames[-1][2] + 9.0, 3.0 + lifts[1]))
    for index, gate in enumerate(bias_gates):
        row = [device for device in units if device.nets[1] == gate]
        frames.append(bias_row(canvas, channel, row, frames[-1][2] + 6.0, 3.0 + lifts[2 + index]))
    nmos = [device for device in singles if device.model == "sg13_lv_nmos"]
    pmos = [device for device in singles if device.model == "sg13_lv_pmos"]
    frames.append(device_row(canvas, channel, nmos, ground, frames[-1][2] + 4.0, 4.0 + lifts[len(frames)]))
    frames.append(device_row(canvas, channel, pmos, "vdd", frames[-1][2] + 5.0, 4.0 + lifts[len(frames)], well=True))
    channel.place(max(frame[3] for frame in frames) + 3.0)

    # upper band: capacitors in columns two large groups high, resistors between them and the channel
    resistor_base = channel.top + 3.0
    tallest = max(canvas.pcell("rppd", {"w": d.params["w"], "l": d.params["l"], "b": d.params.get("b", "0")})
                  .dbbox().height() for d in resistors)
    mim_base = resistor_base + tallest + 8.0
    groups = {}
    for device in capacitors:
        groups.setdefault((device.nets[0], device.nets[1], device.params["w"], device.params["l"]), []).append(device)
    groups = [sorted(groups[key], key=lambda device: device.name)
              for key in sorted(groups, key=lambda key: (-groups[key][0].value("w"), key))]
    gap = 6.0
    limit = 2 * max(group_height(units) for units in groups) + gap
    x = 6.0
    for column in stack_columns(groups, limit, gap):
        while any(channel.blocker(net, lane, y) for net, lane, y in column_drops(column, x, mim_base, gap)):
            x += 0.4
        x = capacitor_column(canvas, channel, column, x, mim_base, gap) + 6.0
    resistor_row(canvas, channel, resistors, 6.0, resistor_base)

    # label the ports and the other top-level nets, which benches probe by name
    for net in channel.nets:
        if "." not in net:
            channel.label(net)
    channel.draw()
    return layout, frames


def render(gds, png, width=1200):
    """Picture of the drawn core in the kit's colours, text layers hidden."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (129, 0)} | set(PIN.values()) | set(TEXT.values())
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        info = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in hidden:
            node.visible = False
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    frame = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png, width, int(width * frame.height() / frame.width()) + 20)


def main():
    parser = argparse.ArgumentParser(description="Draw the RX core.")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "rx_core.gds"))
    parser.add_argument("--schematic", default=os.path.join(ROOT, "spice", TOP + ".spice"))
    parser.add_argument("--png", help="also write a picture of the layout here (the committed doc/ picture is made so)")
    args = parser.parse_args()
    print(f"rx_core: reading {args.schematic} and its includes")
    layout, frames = build(args.schematic)

    # redraw with the lower blocks raised to the channel, which keeps their drops short
    top = max(frame[3] for frame in frames)
    layout, _ = build(args.schematic, [top - frame[3] for frame in frames])
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    frame = layout.top_cell().dbbox()
    print(f"rx_core: wrote {args.gds}, {frame.width():.1f} um x {frame.height():.1f} um")
    if args.png:
        render(args.gds, args.png)
        print(f"rx_core: wrote {args.png}")


if __name__ == "__main__":
    main()
