# Layout of the reference block from the kit's PCells, with explicit routing

import os
import re

import pya

SCHEMATIC = "ip/reference.spice"
OUTPUT = "build/gds/reference.gds"
TOP = "reference"

SEGMENT = {"w": "1u", "l": "37.6u", "b": "0"}

# Each row is one schematic device: name, PCell, parameters, position.
# A MOS position is (row, order); a tuple of orders splits the device into
# single-finger units placed at those orders. HBTs sit at (row, column) of
# the 14x14 array or beside it, and resistors at an index of the segment array;
# free places in either array become shorted dummies.
DEVICES = [
    # mirror row, branches and output in common centroid
    ("Xpa", "pmosHV", {"w": "10u", "l": "10u", "ng": "5"}, ("mirror", (1, 5, 8, 11, 15))),
    ("Xpb", "pmosHV", {"w": "10u", "l": "10u", "ng": "5"}, ("mirror", (2, 6, 9, 10, 13))),
    ("Xpout", "pmosHV", {"w": "10u", "l": "10u", "ng": "5"}, ("mirror", (3, 4, 7, 12, 14))),
    ("Xpload", "pmosHV", {"w": "8u", "l": "5u", "ng": "8"}, ("mirror", (0, 16, 17, 18, 19, 20, 21, 22))),
    ("Xptail", "pmosHV", {"w": "4u", "l": "5u", "ng": "4"}, ("mirror", (23, 24, 25, 26))),

    # OTA input pair and start-up
    ("Xin1", "pmosHV", {"w": "40u", "l": "8u", "ng": "4"}, ("pair", (0, 3, 4, 7))),
    ("Xin2", "pmosHV", {"w": "40u", "l": "8u", "ng": "4"}, ("pair", (1, 2, 5, 6))),
    ("Xinj", "pmosHV", {"w": "0.5u", "l": "20u", "ng": "1"}, ("pair", 8)),
    ("Xpsense", "pmosHV", {"w": "1u", "l": "8u", "ng": "1"}, ("pair", 9)),
    ("Xpsw", "pmosHV", {"w": "1u", "l": "1u", "ng": "1"}, ("pair", 10)),
    ("Xinjen", "pmosHV", {"w": "1u", "l": "1u", "ng": "1"}, ("pair", 11)),
    ("Xinvp", "pmosHV", {"w": "0.5u", "l": "2u", "ng": "1"}, ("pair", 12)),

    # hold copy and power-down
    ("Xphold", "pmosHV", {"w": "0.5u", "l": "100u", "ng": "1"}, ("hold", 0)),
    ("Xpdout", "pmosHV", {"w": "1u", "l": "0.5u", "ng": "1"}, ("hold", 1)),
    ("Xpdgate", "pmosHV", {"w": "1u", "l": "0.5u", "ng": "1"}, ("hold", 2)),
    ("Xpddet", "pmosHV", {"w": "1u", "l": "0.5u", "ng": "1"}, ("hold", 3)),

    # NMOS, first-stage loads between the halves of the second stage
    ("Xcs", "nmosHV", {"w": "8u", "l": "16u", "ng": "4"}, ("nmos", (0, 1, 4, 5))),
    ("Xld1", "nmosHV", {"w": "4u", "l": "32u", "ng": "1"}, ("nmos", 2)),
    ("Xld2", "nmosHV", {"w": "4u", "l": "32u", "ng": "1"}, ("nmos", 3)),
    ("Xinvn", "nmosHV", {"w": "0.5u", "l": "2u", "ng": "1"}, ("nmos", 6)),
    ("Xpdo1", "nmosHV", {"w": "1u", "l": "0.6u", "ng": "1"}, ("nmos", 7)),


    # compensation and branch node capacitors
    ("Xcc", "cmim", {"w": "45u", "l": "45u"}, ("caps", 0)),
    ("Xcva", "cmim", {"w": "8u", "l": "8u"}, ("caps", 1)),
    ("Xcvb", "cmim", {"w": "8u", "l": "8u"}, ("caps", 2)),

    # start-up capacitors
    ("Xcdetb", "cmim", {"w": "12u", "l": "12u"}, ("startcaps", 0)),
    ("Xccp", "cmim", {"w": "24u", "l": "24u"}, ("startcaps", 1)),

]

# HBTs: the 16 area-1 units in the centre of the 12x12 core, the 128 area-8 units around
# them, a ring of dummies, and the detector's 16 units in a block at the right
AREA1 = [(row, column) for row in range(5, 9) for column in range(5, 9)]
AREA8 = [(row, column) for row in range(1, 13) for column in range(1, 13) if (row, column) not in AREA1]
DETECTOR = [(row, column) for row in range(5, 9) for column in range(14, 18)]
DEVICES += [(f"Xqa{k}", "npn13G2", {}, ("hbt", place)) for k, place in enumerate(AREA1)]
DEVICES += [(f"Xqb{k}", "npn13G2", {}, ("hbt", place)) for k, place in enumerate(AREA8)]
DEVICES += [(f"Xqdet{k}", "npn13G2", {}, ("hbt", place)) for k, place in enumerate(DETECTOR)]

# resistors: R1 on the row's centre, the two R2 strings in pairs mirrored about it,
# two dummies at each end
R1_SLOTS = (19, 23, 27)
LEFT = [slot for slot in range(2, 23) if slot not in R1_SLOTS]
R2A_SLOTS = sorted([slot for k, slot in enumerate(LEFT) if k % 4 in (0, 3)] + [46 - slot for k, slot in enumerate(LEFT) if k % 4 in (0, 3)])
R2B_SLOTS = sorted([slot for k, slot in enumerate(LEFT) if k % 4 in (1, 2)] + [46 - slot for k, slot in enumerate(LEFT) if k % 4 in (1, 2)])
DEVICES += [(f"Xr2a{k}", "rppd", SEGMENT, ("resistors", slot)) for k, slot in enumerate(R2A_SLOTS)]
DEVICES += [(f"Xr2b{k}", "rppd", SEGMENT, ("resistors", slot)) for k, slot in enumerate(R2B_SLOTS)]
DEVICES += [(f"Xr1{k}", "rppd", SEGMENT, ("resistors", slot)) for k, slot in enumerate(R1_SLOTS)]

# Rows of groups from the bottom up. Each row has a band of routing tracks
# above it, and nets that reach several bands meet on trunks at the right.
FLOORPLAN = [["resistors"], ["hbt", "caps"], ["nmos"], ["mirror"], ["pair", "startcaps"], ["hold"]]
HBT_ARRAY = 14
RESISTOR_SLOTS = 47

MODELS = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "npn13g2": "npn13G2", "rppd": "rppd", "cap_cmim": "cmim"}
COMPARED = {"pmosHV": ("w", "l", "ng"), "nmosHV": ("w", "l", "ng"), "rppd": ("w", "l", "b"), "cmim": ("w", "l"), "npn13G2": ()}

# layers
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
PSD, NWELL, TGO = (14, 0), (31, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
M1, M2, M3, M4, M5 = METALS
LABEL = 25

# routing pitches in um
PITCH = 0.8
PAD = 0.39
VIA = 0.19
WIRE = 0.3
TRUNK = 0.4
TRUNK_PITCH = 1.0


class LayoutError(Exception):
    pass


def nm(value):
    """um to database units on the kit's 5 nm grid."""
    return int(round(value * 200)) * 5


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text.strip().lower())
    return float(match[1]) * scale.get(match[2], 1)


def micron(value):
    return f"{value:.6g}u"


# schematic

def read_schematic(path):
    devices, inside = {}, False
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == TOP:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if not words[0][0] in "Xx":
                raise LayoutError(f"{path}: {words[0]} is not a kit device; a drawn block has no ideal elements")
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = (nodes[-1].lower(), nodes[:-1], values)
    return ports, devices


def checked_table(schematic):
    rows = {name: row for name, *row in DEVICES}
    missing = sorted(set(schematic) - set(rows))
    extra = sorted(set(rows) - set(schematic))
    if missing or extra:
        raise LayoutError(f"device table and schematic differ: missing {missing}, not in the schematic {extra}")
    devices = {}
    for name, (pcell, parameters, position) in rows.items():
        model, nets, values = schematic[name]
        if MODELS.get(model) != pcell:
            raise LayoutError(f"{name} is {model} in the schematic, not {pcell}")
        for key in COMPARED[pcell]:
            if abs(number(values.get(key, "1" if key == "ng" else "0")) - number(parameters[key])) > 1e-12:
                raise LayoutError(f"{name}: {key}={parameters[key]} in the table, {values.get(key)} in the schematic")
        devices[name] = (pcell, parameters, position, [net.lower() for net in nets])
    return devices


# drawing

class Group:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = []  # (net, x, y, metal index)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        x, y, half = nm(x), nm(y), int(round(size * 1000)) // 2
        self.cell.shapes(self.layout.layer(*layer)).insert(pya.Box(x - half, y - half, x + half, y + half))

    def place(self, pcell, parameters, x, y):
        variant = self.layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise LayoutError(f"the kit has no PCell {pcell}")
        self.cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(pya.Point(nm(x), nm(y)))))
        return variant

    def via(self, x, y, bottom, top):
        """Via stack from metal index bottom to top, with a pad on each metal."""
        for level in range(bottom, top + 1):
            self.square(METALS[level], x, y, PAD)
        for level in range(bottom, top):
            self.square(VIAS[level], x, y, VIA)

    def bbox(self):
        return self.cell.dbbox()


def shapes_of(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index))
    return sorted((box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in region.each_merged())),
                  key=lambda box: (box.left, box.bottom))


# MOS rows

GATE_BAR = (-0.96, -0.6)
TAP_ROW = (-2.4, -1.62)
SLOT = 2.4
SLOT_GAP = 0.8
TAP_MARGIN = 2.0


def mos_row(layout, name, units, pmos):
    """units: (device, PCell, finger width, l, fingers, nets) in order along the row."""
    group = Group(layout, name)
    x, height = TAP_MARGIN, 0.0
    for device, pcell, finger, length, fingers, nets in units:
        parameters = {"w": micron(finger * fingers), "l": micron(length), "ng": str(fingers)}
        probe = layout.create_cell(pcell, "SG13_dev", parameters)
        active = shapes_of(probe, ACTIV)[0]
        slot = max(active.width(), SLOT)
        left = round((x + (slot - active.width()) / 2 - active.left) * 100) / 100
        variant = group.place(pcell, parameters, left, 0)
        strips = [box.moved(left, 0) for box in shapes_of(variant, M1)]
        gates = [box.moved(left, 0) for box in shapes_of(variant, GATPOLY)]
        top = active.top
        drain, gate, source, _ = nets

        # gate contacts on a poly bar below the channel
        for box in gates:
            group.box(GATPOLY, box.left, GATE_BAR[0], box.right, box.bottom)
            count = max(1, int((box.width() - 0.5) / 1.0) + 1)
            step = (box.width() - 0.5) / max(count - 1, 1)
            for k in range(count):
                centre = box.left + 0.25 + step * k if count > 1 else box.center().x
                group.square(CONT, centre, sum(GATE_BAR) / 2, 0.16)
        group.box(GATPOLY, gates[0].left, GATE_BAR[0], gates[-1].right, GATE_BAR[1])
        group.box(M1, x, GATE_BAR[0], x + slot, GATE_BAR[1])

        # even strips to a Metal1 bar, odd strips up to a Metal2 bar
        for k, box in enumerate(strips):
            centre = box.center().x
            if k % 2 == 0:
                group.box(M1, box.left, top - 0.05, box.right, top + 1.19)
            else:
                group.box(M1, box.left, top - 0.05, box.right, top + 0.2)
                group.via(centre, top + 0.295, 0, 1)
        group.box(M1, x, top + 0.8, x + slot, top + 1.19)
        group.box(M2, x, top + 0.1, x + slot, top + 0.49)

        group.pins += [(gate, x + 0.4, sum(GATE_BAR) / 2, 0),
                       (source, x + slot / 2, top + 0.995, 0),
                       (drain, x + slot - 0.4, top + 0.295, 1)]
        height = max(height, top)
        x += slot + SLOT_GAP

    # well or substrate tie along the row, with a pin at each end
    length = x - SLOT_GAP + TAP_MARGIN
    tie = "vdda" if pmos else "vss"
    group.place("ntap1" if pmos else "ptap1", {"w": micron(length), "l": "0.78u"}, 0, TAP_ROW[0])
    for end in (0.6, length - 0.6):
        group.pins.append((tie, end, sum(TAP_ROW) / 2, 0))

    # one well and one thick-oxide region for the row
    if pmos:
        group.box(NWELL, -1.0, TAP_ROW[0] - 1.0, length + 1.0, height + 0.8)
    group.box(TGO, -1.0, TAP_ROW[0] - 1.0, length + 1.0, height + 0.8)
    return group


# HBT array

HBT_PITCH = (7.4, 7.8)


def hbt_array(layout, devices):
    group = Group(layout, "hbt")
    where = {position[1]: (name, nets) for name, (pcell, _, position, nets) in devices.items() if position[0] == "hbt"}
    columns = max(column for _, column in where) + 1
    centre = {}
    for row in range(HBT_ARRAY):
        for column in range(columns):
            inside = column < HBT_ARRAY
            if (row, column) in where or inside:
                centre[row, column] = (column * HBT_PITCH[0], row * HBT_PITCH[1])
    diode = {}
    for (row, column), (x, y) in centre.items():
        group.place("npn13G2", {}, x, y)
        name, nets = where.get((row, column), (None, ["vss", "vss", "vss", "vss"]))
        collector, base, emitter, substrate = nets
        if emitter != "vss" or substrate != "vss":
            raise LayoutError(f"{name}: the array's emitters and substrate are vss")
        if collector == base:
            # collector and base strapped on the right
            group.box(M1, x + 0.9, y + 1.01, x + 1.6, y + 1.25)
            group.box(M1, x + 0.9, y - 1.26, x + 1.6, y - 1.02)
            group.box(M1, x + 1.2, y - 1.26, x + 1.6, y + 1.25)
            if collector == "vss":
                group.box(M1, x + 0.3, y - 0.2, x + 1.6, y + 0.2)
            else:
                diode[row, column] = collector
        else:
            # detector: collector pin on the right, base pin on the left
            group.box(M1, x + 0.9, y + 1.01, x + 1.6, y + 1.25)
            group.box(M1, x + 1.2, y + 0.7, x + 1.6, y + 1.25)
            group.via(x + 1.4, y + 0.9, 0, 2)
            group.pins.append((collector, x + 1.4, y + 0.9, 2))
            group.box(M1, x - 1.6, y - 1.26, x - 0.9, y - 1.02)
            group.box(M1, x - 1.6, y - 1.26, x - 1.2, y - 0.7)
            group.via(x - 1.4, y - 0.9, 0, 2)
            group.pins.append((base, x - 1.4, y - 0.9, 2))

    # emitters on a Metal2 bar along each row, joined at the left
    left = -3.35 - 1.0
    for row in range(HBT_ARRAY):
        xs = [x for (r, _), (x, _) in centre.items() if r == row]
        y = row * HBT_PITCH[1]
        group.box(M2, left, y - 0.4, max(xs) + 0.5, y + 0.4)
    group.box(M2, left, -0.4, left + 0.6, (HBT_ARRAY - 1) * HBT_PITCH[1] + 0.4)
    top = (HBT_ARRAY - 1) * HBT_PITCH[1]
    group.via(left + 0.3, top + 1.2, 1, 2)
    group.box(M2, left, top, left + 0.6, top + 1.4)
    group.pins.append(("vss", left + 0.3, top + 1.2, 2))

    # substrate tie beside the array, on the emitters' bar
    group.place("ptap1", {"w": "0.78u", "l": micron(top + 7.0)}, left - 1.6, -3.3)
    for row in range(HBT_ARRAY):
        y = row * HBT_PITCH[1]
        group.box(M1, left - 1.4, y - 0.2, left + 0.6, y + 0.2)
        group.via(left + 0.3, y, 0, 1)

    # like diodes joined to their neighbours in Metal1
    for (row, column), net in diode.items():
        x, y = centre[row, column]
        if diode.get((row, column + 1)) == net:
            group.box(M1, x + 1.2, y + 1.01, x + HBT_PITCH[0] - 0.9, y + 1.25)
        if diode.get((row + 1, column)) == net:
            group.box(M1, x + 1.2, y, x + 1.6, y + HBT_PITCH[1])
    pinned = set()
    for (row, column), net in sorted(diode.items(), key=lambda item: (-item[0][0], item[0][1])):
        if net not in pinned:
            x, y = centre[row, column]
            group.via(x + 1.4, y + 0.9, 0, 2)
            group.pins.append((net, x + 1.4, y + 0.9, 2))
            pinned.add(net)
    return group


# resistor array

RESISTOR_PITCH = 2.0


def chain_of(start, segments, internal):
    found, queue = {start}, [start]
    while queue:
        index = queue.pop()
        for net in segments[index][1]:
            for other in internal.get(net, []):
                if other not in found:
                    found.add(other)
                    queue.append(other)
    return found


def resistor_array(layout, devices):
    group = Group(layout, "resistors")
    segments = {}
    for name, (pcell, parameters, position, nets) in devices.items():
        if position[0] == "resistors":
            if nets[2] != "vss":
                raise LayoutError(f"{name}: the resistors' substrate is vss")
            segments[position[1]] = (name, nets[:2], parameters)
    unit = next(iter(segments.values()))[2]
    for index in range(RESISTOR_SLOTS):
        segments.setdefault(index, (None, ["vss", "vss"], unit))
    internal = {}
    for index, (name, nets, _) in segments.items():
        for net in nets:
            internal.setdefault(net, []).append(index)
    used_elsewhere = {net for name, (_, _, position, nets) in devices.items() if position[0] != "resistors" for net in nets}
    internal = {net: ends for net, ends in internal.items() if len(ends) == 2 and net not in used_elsewhere}

    # turn each segment so that a series node has both ends on one side
    side, flip = {}, {"bottom": "top", "top": "bottom"}
    for start in sorted(segments):
        if start in side:
            continue
        side[start] = {segments[start][1][0]: "bottom", segments[start][1][1]: "top"}
        queue = [start]
        while queue:
            index = queue.pop()
            for net, where in side[index].items():
                for other in internal.get(net, []):
                    if other not in side:
                        first, second = segments[other][1]
                        side[other] = {net: where, (second if first == net else first): flip[where]}
                        queue.append(other)

    # every string shares the array's centre
    strings = {}
    for index, (name, nets, _) in segments.items():
        if name:
            strings.setdefault(min(chain_of(index, segments, internal)), []).append(index)
    for indices in strings.values():
        centroid = sum(indices) / len(indices)
        if abs(centroid - (RESISTOR_SLOTS - 1) / 2) > 1e-6:
            names = sorted(segments[index][0] for index in indices)
            raise LayoutError(f"the string of {names[0]} has its centroid at {centroid}, not at the array's centre")

    # place the segments and find their heads
    heads = {"bottom": [], "top": []}
    for index, (name, nets, parameters) in segments.items():
        x = index * RESISTOR_PITCH
        variant = group.place("rppd", parameters, x, 0)
        lower, upper = sorted(shapes_of(variant, M1), key=lambda box: box.bottom)
        ends = {"bottom": lower.moved(x, 0), "top": upper.moved(x, 0)}
        for net in nets:
            where = side[index][net] if len(set(nets)) == 2 else None
            for place in ([where] if where else ["bottom", "top"]):
                heads[place].append((net, ends[place]))
    external = sorted({net for place in heads.values() for net, _ in place if net not in internal})
    pin_x = {net: -2.0 - k * PITCH for k, net in enumerate(external)}

    # tracks on each side, packed so that no two spans on one track meet
    edge = {"bottom": min(box.bottom for _, box in heads["bottom"]), "top": max(box.top for _, box in heads["top"])}
    for place, found in heads.items():
        spans = {}
        for net, box in found:
            spans.setdefault(net, []).append(box.center().x)
        intervals = []
        for net, xs in spans.items():
            low, high = min(xs), max(xs)
            if net in pin_x:
                low = min(low, pin_x[net])
            intervals.append((low, high, net))
        tracks = []
        level = {}
        for low, high, net in sorted(intervals):
            for k, end in enumerate(tracks):
                if low > end + 1.2:
                    tracks[k] = high
                    level[net] = k
                    break
            else:
                tracks.append(high)
                level[net] = len(tracks) - 1
        direction = 1 if place == "top" else -1
        for low, high, net in intervals:
            y = edge[place] + direction * (0.8 + level[net] * PITCH)
            group.box(M2, low - 0.2, y - 0.2, high + 0.2, y + 0.2)
            for other, box in found:
                if other == net:
                    centre = box.center().x
                    group.box(M1, centre - 0.2, box.center().y, centre + 0.2, y)
                    group.via(centre, y, 0, 1)
            if net in pin_x:
                group.via(pin_x[net], y, 1, 2)
                group.pins.append((net, pin_x[net], y, 2))
    return group


# capacitors

def capacitor_row(layout, row, devices):
    group = Group(layout, row)
    x = 0.6
    found = [(position[1], name, parameters, nets) for name, (_, parameters, position, nets) in devices.items() if position[0] == row]
    for _, name, parameters, nets in sorted(found):
        width, length = number(parameters["w"]) * 1e6, number(parameters["l"]) * 1e6
        group.place("cmim", parameters, x, 0)
        top_plate, bottom_plate = nets

        # bottom plate: Metal5 leaves at the upper edge
        group.pins.append((bottom_plate, x + 0.2, length + 0.4, 4))

        # top plate: TopMetal1 tab down to a Metal5 pad above the plate
        centre, level = x + width - 1.33, length + 1.6
        group.box(TOPMETAL1, centre - 1.0, length - 1.0, centre + 1.0, level + 1.0)
        group.square(TOPVIA1, centre, level, 0.42)
        group.square(M5, centre, level, 0.8)
        group.pins.append((top_plate, centre, level, 4))
        x += width + 3.0
    return group


# assembly

def units_of(devices, row):
    units = []
    for name, (pcell, parameters, position, nets) in devices.items():
        if position[0] != row:
            continue
        width, length, fingers = number(parameters["w"]) * 1e6, number(parameters["l"]) * 1e6, int(parameters["ng"])
        if isinstance(position[1], tuple):
            if len(position[1]) != fingers:
                raise LayoutError(f"{name}: {fingers} fingers, {len(position[1])} places")
            units += [(order, name, pcell, width / fingers, length, 1, nets) for order in position[1]]
        else:
            units.append((position[1], name, pcell, width / fingers, length, fingers, nets))
    units.sort()
    for unit in units:
        pmos = unit[2] == "pmosHV"
        if unit[6][3] != ("vdda" if pmos else "vss"):
            raise LayoutError(f"{unit[1]}: body must be {'vdda' if pmos else 'vss'}")
    return [unit[1:] for unit in units]


def build(layout, ports, devices):
    canvas = Group(layout, TOP)
    top = canvas.cell
    groups = {}
    for row, pcell in {position[0]: pcell for pcell, _, position, _ in devices.values()}.items():
        if pcell == "npn13G2":
            groups[row] = hbt_array(layout, devices)
        elif pcell == "rppd":
            groups[row] = resistor_array(layout, devices)
        elif pcell == "cmim":
            groups[row] = capacitor_row(layout, row, devices)
        else:
            units = units_of(devices, row)
            groups[row] = mos_row(layout, row, units, units[0][1] == "pmosHV")
    draw, via = canvas.box, canvas.via

    # stack the rows, each with its band of tracks
    y, bands, right = 0.0, [], 0.0
    for row in FLOORPLAN:
        x, height, pins = 0.0, 0.0, []
        for name in row:
            group = groups.pop(name)
            box = group.bbox()
            dx, dy = x - box.left, y - box.bottom
            top.insert(pya.CellInstArray(group.cell.cell_index(), pya.Trans(pya.Point(nm(dx), nm(dy)))))
            pins += [(net, px + dx, py + dy, metal) for net, px, py, metal in group.pins]
            x += box.width() + 4.0
            height = max(height, box.height())
        right = max(right, x)
        nets = sorted({net for net, *_ in pins})
        base = y + height + 1.2
        bands.append({"pins": pins, "tracks": {net: base + k * PITCH for k, net in enumerate(nets)}})
        y = base + len(nets) * PITCH + 1.5
    if groups:
        raise LayoutError(f"rows not in the floorplan: {sorted(groups)}")

    # every stub leaves its pin upwards to its track; two stubs never share a column
    for band in bands:
        stubs = sorted(((px, min(py, band["tracks"][net]), max(py, band["tracks"][net]), net) for net, px, py, _ in band["pins"]))
        for (x1, low1, high1, net1), (x2, low2, high2, net2) in zip(stubs, stubs[1:]):
            if x2 - x1 < PITCH - 1e-6 and net1 != net2:
                raise LayoutError(f"stubs of {net1} and {net2} at x={x1:.2f} and {x2:.2f} are too close")
        for net, px, py, metal in band["pins"]:
            track = band["tracks"][net]
            if metal == 4:
                draw(M5, px - WIRE / 2, py, px + WIRE / 2, track)
                via(px, track, 3, 4)
            else:
                via(px, py, metal, 2)
                draw(M3, px - WIRE / 2, py, px + WIRE / 2, track)
                via(px, track, 2, 3)

    # trunks for nets that reach more than one band
    reach = {}
    for k, band in enumerate(bands):
        for net in band["tracks"]:
            reach.setdefault(net, []).append(k)
    trunked = sorted(net for net, found in reach.items() if len(found) > 1)
    column = right + 2.0
    trunk_x = {net: column + k * TRUNK_PITCH for k, net in enumerate(trunked)}
    for band in bands:
        for net, track in band["tracks"].items():
            xs = [px for other, px, _, _ in band["pins"] if other == net]
            low, high = min(xs), max(xs + [trunk_x.get(net, max(xs))])
            draw(M4, low - 0.2, track - WIRE / 2, high + 0.2, track + WIRE / 2)
            if net in trunk_x:
                via(trunk_x[net], track, 3, 4)
    for net, x in trunk_x.items():
        levels = [band["tracks"][net] for band in bands if net in band["tracks"]]
        draw(M5, x - TRUNK / 2, min(levels) - 0.2, x + TRUNK / 2, max(levels) + 0.2)

    # port labels on metal in the top cell
    for port in ports:
        net = port.lower()
        if net in trunk_x:
            levels = [band["tracks"][net] for band in bands if net in band["tracks"]]
            layer, point = (M5[0], LABEL), (trunk_x[net], max(levels))
        else:
            band = next((band for band in bands if net in band["tracks"]), None)
            if band is None:
                raise LayoutError(f"port {port} reaches no device")
            xs = [px for other, px, _, _ in band["pins"] if other == net]
            layer, point = (M4[0], LABEL), (min(xs), band["tracks"][net])
        top.shapes(layout.layer(*layer)).insert(pya.Text(port, pya.Trans(pya.Point(nm(point[0]), nm(point[1])))))

    # nets with one pin are open
    count = {}
    for band in bands:
        for net, *_ in band["pins"]:
            count[net] = count.get(net, 0) + 1
    lonely = sorted(net for net, found in count.items() if found == 1 and net not in {port.lower() for port in ports})
    if lonely:
        raise LayoutError(f"nets with a single pin: {lonely}")
    return top


def main():
    ports, schematic = read_schematic(SCHEMATIC)
    devices = checked_table(schematic)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = build(layout, ports, devices)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"{TOP}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, written to {OUTPUT}")


main()
