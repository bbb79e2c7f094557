#!/usr/bin/env python3
"""Layout of the comparator bank: rajpipe_comparator, rajpipe_ladder and rajpipe_subadc in one GDS."""
import argparse
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 0.005

# SKY130 GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
RESISTOR = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
RPM = (86, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# drawing pitches
SD_EXTENSION = 0.29      # diffusion past the gate, as ad = 0.29 w in the schematics
CONTACT_PITCH = 0.36
GATE_CONTACT = 0.5       # gate contact centre below the diffusion
DEVICE_GAP = 0.45
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
COLUMN_PITCH = 0.8
COLUMN_WIDTH = 0.4
CHANNEL_MARGIN = 0.7

# port columns and vertical extent of each drawn cell, for the level above
PORTS = {}


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=texttype[0], texttype=texttype[1]))


# vias and wires

def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    box(cell, MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    box(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    box(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via_stack(cell, x, y, top):
    """Met1 up to met2, met3 or met4 at one point."""
    via1(cell, x, y)
    if top >= 3:
        via2(cell, x, y)
        square(cell, MET3, x, y, 0.5)
    if top >= 4:
        via3(cell, x, y)


def wire(cell, layer, x0, y0, x1, y1, width):
    """A straight horizontal or vertical wire between two centre points."""
    if abs(x0 - x1) < 1e-9:
        box(cell, layer, x0 - width / 2, y0, x1 + width / 2, y1)
    elif abs(y0 - y1) < 1e-9:
        box(cell, layer, x0, y0 - width / 2, x1, y1 + width / 2)
    else:
        raise ValueError("wires are straight")


# devices

def contact_rows(bottom, top):
    """Centres of a column of 0.17 um contacts between bottom and top."""
    count = max(1, int((top - bottom - 0.12 + 0.19) / CONTACT_PITCH + 1e-9))
    first = (bottom + top) / 2 - (count - 1) * CONTACT_PITCH / 2
    return [first + i * CONTACT_PITCH for i in range(count)]


def mosfet(cell, x, base, width, length, gate="below", up=True):
    """One finger with its gate centred on x and its diffusion's bottom edge at base.

    Returns the source and drain contact columns and the gate contact point. The gate contact
    sits below or above the diffusion, or is left out where the poly is linked to another
    device. A column's point is its bottom end when its pin goes up and its top end otherwise.
    The implant, well and npc are drawn per row. Every edge is taken from the gate's left edge
    on the grid, so an odd length such as 0.375 keeps its exact size."""
    left = snap(x - length / 2)
    right = left + length
    gate_x = snap(x)
    base = snap(base)
    box(cell, DIFF, left - SD_EXTENSION, base, right + SD_EXTENSION, base + width)
    gate_y = None
    if gate == "below":
        gate_y = base - GATE_CONTACT
        box(cell, POLY, left, gate_y, right, base + width + 0.13)
    elif gate == "above":
        gate_y = base + width + GATE_CONTACT
        box(cell, POLY, left, base - 0.13, right, gate_y)
    else:
        box(cell, POLY, left, base - 0.13, right, base + width + 0.13)
    if gate_y is not None:
        gate_contact(cell, gate_x, gate_y, left, right)

    rows = [snap(y) for y in contact_rows(base, base + width)]
    columns = []
    for cx in (left - 0.14, right + 0.14):
        sd_contacts(cell, cx, rows)
        columns.append((cx, rows[0] - 0.145 if up else rows[-1] + 0.145))
    return columns[0], columns[1], (gate_x, gate_y)


def gate_contact(cell, x, y, left, right):
    if right - left < 0.27:
        box(cell, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    else:
        box(cell, POLY, left, y - 0.165, right, y + 0.165)
    square(cell, LICON, x, y, 0.17)
    box(cell, LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    square(cell, MCON, x, y, 0.17)
    box(cell, MET1, x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def sd_contacts(cell, x, rows):
    for y in rows:
        square(cell, LICON, x, y, 0.17)
        square(cell, MCON, x, y, 0.17)
    box(cell, LI, x - 0.085, rows[0] - 0.165, x + 0.085, rows[-1] + 0.165)
    box(cell, MET1, x - 0.13, rows[0] - 0.145, x + 0.13, rows[-1] + 0.145)


def comb(cell, left, base, width, length, fingers):
    """Fingers on one diffusion from left, every contact column on the one net and every gate
    contacted below. Returns the contact columns (bottom ends) and the gate contacts."""
    pitch = length + 2 * 0.14
    right = left + comb_width(length, fingers)
    base = snap(base)
    box(cell, DIFF, left, base, right, base + width)
    rows = [snap(y) for y in contact_rows(base, base + width)]
    gate_y = base - GATE_CONTACT
    columns, gates = [], []
    for finger in range(fingers):
        gate_left = snap(left + SD_EXTENSION + finger * pitch)
        box(cell, POLY, gate_left, gate_y, gate_left + length, base + width + 0.13)
        gate_contact(cell, snap(gate_left + length / 2), gate_y, gate_left, gate_left + length)
        gates.append((snap(gate_left + length / 2), gate_y))
    for index in range(fingers + 1):
        cx = snap(left + SD_EXTENSION + index * pitch - 0.14)
        sd_contacts(cell, cx, rows)
        columns.append((cx, rows[0] - 0.145))
    return columns, gates


def comb_width(length, fingers):
    return 2 * SD_EXTENSION + fingers * length + (fingers - 1) * 0.28


def gate_link(cell, x, bottom, top, contact_y, side):
    """Poly from one device's gate straight up to another's, with a contact 0.3 um to the side
    given (-1 left, +1 right) at contact_y. Returns the contact point."""
    box(cell, POLY, x - 0.075, bottom, x + 0.075, top)
    cx = snap(x + side * 0.3)
    box(cell, POLY, min(x - 0.075, cx - 0.135), contact_y - 0.165, max(x + 0.075, cx + 0.135), contact_y + 0.165)
    square(cell, LICON, cx, contact_y, 0.17)
    box(cell, LI, cx - 0.085, contact_y - 0.175, cx + 0.085, contact_y + 0.175)
    square(cell, MCON, cx, contact_y, 0.17)
    box(cell, MET1, cx - 0.13, contact_y - 0.145, cx + 0.13, contact_y + 0.145)
    box(cell, NPC, cx - 0.2, contact_y - 0.2, cx + 0.2, contact_y + 0.2)
    return cx, contact_y


def tap_strip(cell, kind, x0, x1, y, taken=()):
    """Substrate or well tap along a row, its metal under the supply track at y."""
    box(cell, TAP, x0, y - 0.205, x1, y + 0.205)
    box(cell, PSDM if kind == "n" else NSDM, x0 - 0.13, y - 0.33, x1 + 0.13, y + 0.33)
    count = int((x1 - x0 - 0.24) / 0.34)
    start = (x0 + x1) / 2 - (count - 1) * 0.34 / 2
    for i in range(count):
        square(cell, LICON, start + i * 0.34, y, 0.17)
    box(cell, LI, x0 + 0.04, y - 0.085, x1 - 0.04, y + 0.085)
    count = int((x1 - x0 - 0.3) / 0.4)
    start = (x0 + x1) / 2 - (count - 1) * 0.4 / 2
    for i in range(count):
        square(cell, MCON, start + i * 0.4, y, 0.17)
    box(cell, MET1, x0 + 0.02, y - 0.15, x1 - 0.02, y + 0.15)
    count = int((x1 - x0 - 0.4) / 1.0)
    start = (x0 + x1) / 2 - (count - 1) * 1.0 / 2
    for i in range(count):
        x = start + i * 1.0
        if all(abs(x - other) > 0.5 for other in taken):
            via1(cell, x, y)


def res_high_po(cell, x, y, width, length):
    """Poly resistor centred on (x, y), heads on met1 at both ends, as Magic draws a 0.69 um one."""
    head = 2.08
    ends = length / 2 + head
    box(cell, POLY, x - width / 2, y - ends, x + width / 2, y + ends)
    box(cell, RESISTOR, x - width / 2, y - length / 2, x + width / 2, y + length / 2)
    box(cell, RPM, x - width / 2 - 0.29, y - ends - 0.2, x + width / 2 + 0.29, y + ends + 0.2)
    box(cell, PSDM, x - width / 2 - 0.11, y - ends - 0.11, x + width / 2 + 0.11, y + ends + 0.11)
    box(cell, NPC, x - width / 2 - 0.095, y - ends - 0.095, x + width / 2 + 0.095, y + ends + 0.095)
    heads = []
    for side in (-1, 1):
        inner = y + side * length / 2
        outer = y + side * (length / 2 + 2.0)
        box(cell, LICON, x - 0.095, inner, x + 0.095, outer)
        box(cell, LI, x - width / 2, inner - side * 0.08, x + width / 2, y + side * ends)
        rows = [inner + side * (0.095 + i * 0.36) for i in range(6)]
        for row in rows:
            for dx in (-0.18, 0.18):
                square(cell, MCON, x + dx, row, 0.17)
        box(cell, MET1, x - width / 2 + 0.05, inner - side * 0.055, x + width / 2 - 0.05, outer + side * 0.05)
        heads.append((x, (inner + outer) / 2))
    return heads[0], heads[1]


def mim(cell, x, y, width, length):
    """MIM capacitor centred on (x, y): capm with its via3 field and met4 top plate. The met3
    bottom plate is drawn by the caller."""
    box(cell, CAPM, x - width / 2, y - length / 2, x + width / 2, y + length / 2)
    count_x = int((width - 0.6 + 0.2) / 0.4)
    count_y = int((length - 0.6 + 0.2) / 0.4)
    for i in range(count_x):
        for j in range(count_y):
            square(cell, VIA3, x - (count_x - 1) * 0.2 + i * 0.4, y - (count_y - 1) * 0.2 + j * 0.4, 0.2)
    box(cell, MET4, x - width / 2 + 0.195, y - length / 2 + 0.195, x + width / 2 - 0.195, y + length / 2 - 0.195)


def shape(devices, entry):
    if entry.startswith("dummy:"):
        return {**devices[entry[6:]], "d": "vssa", "g": "vssa", "s": "vssa"}
    return devices[entry]


# rows and channels
# A row holds single-finger devices side by side. Gates drop on met1 to met2 tracks in the
# channel below the row, sources and drains rise to tracks in the channel above it. A net used
# in more than one channel, or a port, gets a met3 column with a via2 on each of its tracks.

class Layout:
    def __init__(self, cell):
        self.cell = cell
        self.pins = {}        # channel -> net -> [x]
        self.channels = {}    # channel -> (bottom y, [track names])
        self.columns = {}     # net -> x
        self.track_y = {}     # (channel, net) -> y
        self.sides = {}       # (channel, net) -> (y left of the axis, y right of it)
        self.side_pins = {}   # (channel, net) -> [x]
        self.straps = {}      # (channel, net) -> [(x, y)], drawn by the caller
        self.drops = {}       # (channel, net) -> channel whose tap strip its pins drop to instead

    def channel(self, name, bottom, tracks, pitch=TRACK_PITCH):
        self.channels[name] = (bottom, tracks)
        self.pins.setdefault(name, {})
        for index, entry in enumerate(tracks):
            for net in entry.split("|"):
                self.track_y[(name, net)] = bottom + (index + 0.5) * pitch
        return bottom + len(tracks) * pitch

    def pin(self, channel, net, x, y):
        """A met1 column from (x, y) to the net's track in channel, with its via1. A net that
        changes track at the axis takes the track of the side that x is on, a strapped net only
        notes where its pins start, and a dropped net goes straight down to its tap strip."""
        if (channel, net) in self.straps:
            self.straps[(channel, net)].append((x, y))
            return
        if (channel, net) in self.drops:
            target = self.drops[(channel, net)]
            box(self.cell, MET1, x - 0.13, self.track_y[(target, net)] - 0.15, x + 0.13, y + 0.3)
            self.pins[target].setdefault(net, []).append(x)
            return
        if (channel, net) in self.sides:
            left, right = self.sides[(channel, net)]
            track = left if x < 0 else right
            box(self.cell, MET1, x - 0.13, y, x + 0.13, track + (0.16 if track > y else -0.16))
            via1(self.cell, x, track)
            self.side_pins.setdefault((channel, net), []).append(x)
            return
        track = self.track_y[(channel, net)]
        reach = 0.16 if track > y else -0.16
        box(self.cell, MET1, x - 0.13, y, x + 0.13, track + reach)
        via1(self.cell, x, track)
        self.pins[channel].setdefault(net, []).append(x)

    def row(self, devices, base, gate_channel, drain_channel, order):
        """Places order (device names, "dummy:NAME" for a dummy shaped like NAME, a number for
        extra space) centred on x = 0, left to right."""
        def width(entry):
            if isinstance(entry, float):
                return entry - DEVICE_GAP
            return shape(devices, entry)["l"] + 2 * SD_EXTENSION

        total = sum(width(entry) for entry in order) + DEVICE_GAP * (len(order) - 1)
        x = -total / 2
        centres = []
        for entry in order:
            size = width(entry)
            if not isinstance(entry, float):
                centres.append((entry, x + size / 2))
            x += size + DEVICE_GAP
        return self.place(devices, base, gate_channel, drain_channel, centres)

    def place(self, devices, base, gate_channel, drain_channel, centres, flip=False, linked=()):
        """Devices at the given centres. Devices right of the axis have source and drain swapped,
        so a symmetric row is its own mirror image. A flipped row has its gate contacts above, each
        with its own npc, and its source and drain pins going down. Linked devices get no gate
        contact."""
        placed = []
        for entry, centre in centres:
            device = shape(devices, entry)
            finger_width = device["w"] / device.get("fingers", 1)
            gate = "none" if entry in linked else ("above" if flip else "below")
            left, right, gate_point = mosfet(self.cell, centre, base, finger_width, device["l"], gate, not flip)
            if flip and gate_point[1] is not None:
                square(self.cell, NPC, gate_point[0], gate_point[1], 0.4)
            if centre > 1e-6:
                left, right = right, left
            left, right = (self.clear_gate(drain_channel, device[end], column, gate_point, device["g"])
                           for end, column in (("s", left), ("d", right)))
            self.pin(drain_channel, device["s"], *left)
            self.pin(drain_channel, device["d"], *right)
            if gate_point[1] is not None:
                self.pin(gate_channel, device["g"], *gate_point)
            size = device["l"] + 2 * SD_EXTENSION
            placed.append((centre, size, finger_width, device))
        return placed

    def clear_gate(self, channel, net, column, gate, gate_net):
        """A pin that drops past its own device's gate contact steps 0.35 um outwards first."""
        x, y = column
        if (channel, net) not in self.drops or gate[1] is None or gate_net == net:
            return column
        step = 0.35 if x > gate[0] else -0.35
        box(self.cell, MET1, min(x, x + step) - 0.13, y, max(x, x + step) + 0.13, y + 0.3)
        return x + step, y

    def implants(self, placed, base, kind, flip=False):
        x0 = min(c - w / 2 for c, w, _, _ in placed)
        x1 = max(c + w / 2 for c, w, _, _ in placed)
        top = base + max(fw for _, _, fw, _ in placed)
        box(self.cell, NSDM if kind == "n" else PSDM, x0 - 0.13, base - 0.13, x1 + 0.13, top + 0.13)
        if not flip:
            gate_y = base - GATE_CONTACT
            box(self.cell, NPC, x0, gate_y - 0.185, x1, gate_y + 0.185)
        low = [(c, w, fw) for c, w, fw, device in placed if device["type"] == "nlvt"]
        if low:
            box(self.cell, LVTN, min(c - w / 2 for c, w, _ in low) - 0.18, base - 0.18,
                max(c + w / 2 for c, w, _ in low) + 0.18, base + max(fw for _, _, fw in low) + 0.18)
        for c, w, fw, device in placed:
            if device["type"] == "phvt":
                box(self.cell, HVTP, c - w / 2 - 0.18, base - 0.18, c + w / 2 + 0.18, base + fw + 0.18)
        return x0, x1, top

    def draw_tracks(self, supply_extent):
        """Met2 tracks from their pins to their column, and the columns with their vias."""
        spans = {}
        for name, (bottom, tracks) in self.channels.items():
            for entry in tracks:
                nets = entry.split("|")
                extents = []
                for net in nets:
                    xs = list(self.pins[name].get(net, []))
                    if net in self.columns:
                        xs.append(self.columns[net])
                    if (name, net) in supply_extent:
                        xs += list(supply_extent[(name, net)])
                    if not xs:
                        continue
                    y = self.track_y[(name, net)]
                    x0, x1 = min(xs) - 0.2, max(xs) + 0.2
                    extents.append((x0, x1))
                    box(self.cell, MET2, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
                    if net in self.columns:
                        via2(self.cell, self.columns[net], y)
                        spans.setdefault(net, []).append(y)
                if len(extents) == 2 and extents[0][1] + 0.3 > extents[1][0]:
                    raise ValueError(f"half tracks {entry} in {name} overlap")
        return spans

    def draw_columns(self, spans, ends):
        """Met3 columns over their tracks, ports stretched to the cell edge in ends."""
        for net, x in self.columns.items():
            ys = list(spans.get(net, []))
            if net in ends:
                ys.append(ends[net])
            if not ys:
                continue
            y0, y1 = min(ys), max(ys)
            box(self.cell, MET3, x - COLUMN_WIDTH / 2, y0 - 0.2, x + COLUMN_WIDTH / 2, max(y1 + 0.2, y0 + 1.0))


# comparator
# One table of sizes: name, type, w, l, drain, gate, source (and fingers).

COMPARATOR_DEVICES = [
    ("XMtail", "n", 0.9, 0.3, "tail", "strobe", "vssa", 2),
    ("XMinp", "nlvt", 1, 0.15, "sp", "inp", "tail"),
    ("XMrefn", "nlvt", 1, 0.15, "sp", "refn", "tail"),
    ("XMinn", "nlvt", 1, 0.15, "sn", "inn", "tail"),
    ("XMrefp", "nlvt", 1, 0.15, "sn", "refp", "tail"),
    ("XMlatnp", "n", 0.84, 0.15, "lp", "ln", "sp"),
    ("XMlatnn", "n", 0.84, 0.15, "ln", "lp", "sn"),
    ("XMlatpp", "p", 0.84, 0.15, "lp", "ln", "vdda"),
    ("XMlatpn", "p", 0.84, 0.15, "ln", "lp", "vdda"),
    ("XMrstlp", "p", 0.42, 0.15, "lp", "strobe", "vdda"),
    ("XMrstln", "p", 0.42, 0.15, "ln", "strobe", "vdda"),
    ("XMrstsp", "p", 0.42, 0.15, "sp", "strobe", "vdda"),
    ("XMrstsn", "p", 0.42, 0.15, "sn", "strobe", "vdda"),
    ("XMsgnp", "p", 0.42, 0.15, "railn", "trim3", "vddd"),
    ("XMsgnn", "n", 1.5, 0.15, "railn", "trim3", "vssa"),
    ("XMbufp", "p", 0.42, 0.15, "railp", "railn", "vddd"),
    ("XMbufn", "n", 1.5, 0.15, "railp", "railn", "vssa"),
    ("XMplatep0p", "p", 0.42, 0.15, "platep0", "trim0", "vddd"),
    ("XMplatep0n", "n", 0.42, 0.15, "platep0", "trim0", "railp"),
    ("XMplatep1p", "p", 0.42, 0.15, "platep1", "trim1", "vddd"),
    ("XMplatep1n", "n", 0.84, 0.15, "platep1", "trim1", "railp"),
    ("XMplatep2p", "p", 0.42, 0.15, "platep2", "trim2", "vddd"),
    ("XMplatep2n", "n", 1.68, 0.15, "platep2", "trim2", "railp"),
    ("XMplaten0p", "p", 0.42, 0.15, "platen0", "trim0", "vddd"),
    ("XMplaten0n", "n", 0.42, 0.15, "platen0", "trim0", "railn"),
    ("XMplaten1p", "p", 0.42, 0.15, "platen1", "trim1", "vddd"),
    ("XMplaten1n", "n", 0.84, 0.15, "platen1", "trim1", "railn"),
    ("XMplaten2p", "p", 0.42, 0.15, "platen2", "trim2", "vddd"),
    ("XMplaten2n", "n", 1.68, 0.15, "platen2", "trim2", "railn"),
    ("XMtrimp0", "n", 0.42, 1.25, "platep0", "sp", "platep0"),
    ("XMtrimp1", "n", 0.84, 1.25, "platep1", "sp", "platep1"),
    ("XMtrimp2", "n", 1.68, 1.25, "platep2", "sp", "platep2"),
    ("XMtrimn0", "n", 0.42, 1.25, "platen0", "sn", "platen0"),
    ("XMtrimn1", "n", 0.84, 1.25, "platen1", "sn", "platen1"),
    ("XMtrimn2", "n", 1.68, 1.25, "platen2", "sn", "platen2"),
    ("XMholdp0", "n", 0.42, 0.47, "trim0", "sp", "trim0"),
    ("XMholdp1", "n", 0.42, 0.94, "trim1", "sp", "trim1"),
    ("XMholdp2", "n", 0.84, 0.94, "trim2", "sp", "trim2"),
    ("XMholdn0", "n", 0.42, 0.47, "trim0", "sn", "trim0"),
    ("XMholdn1", "n", 0.42, 0.94, "trim1", "sn", "trim1"),
    ("XMholdn2", "n", 0.84, 0.94, "trim2", "sn", "trim2"),
    ("XMbufpp", "phvt", 1, 0.15, "dp", "lp", "vdda"),
    ("XMbufpn", "n", 0.5, 0.15, "dp", "lp", "vssa"),
    ("XMbufnp", "phvt", 1, 0.15, "dn", "ln", "vdda"),
    ("XMbufnn", "n", 0.5, 0.15, "dn", "ln", "vssa"),
    ("XMnorqpa", "p", 0.84, 0.15, "norq_mid", "dn", "vddd"),
    ("XMnorqpb", "p", 0.84, 0.15, "t", "tb", "norq_mid"),
    ("XMnorqna", "n", 0.42, 0.15, "t", "dn", "vssa"),
    ("XMnorqnb", "n", 0.42, 0.15, "t", "tb", "vssa"),
    ("XMnorqbpa", "p", 0.84, 0.15, "norqb_mid", "dp", "vddd"),
    ("XMnorqbpb", "p", 0.84, 0.15, "tb", "t", "norqb_mid"),
    ("XMnorqbna", "n", 0.42, 0.15, "tb", "dp", "vssa"),
    ("XMnorqbnb", "n", 0.42, 0.15, "tb", "t", "vssa"),
]

# Placement, every row its own mirror image with the inp side (sp) on the left. The input group
# is dummy, inp, refn, refp, inn, dummy, so both pairs are centred on the axis. Above the core
# row, across one channel, stand the PMOS devices with their sources and drains facing down and
# the trim and hold capacitors with their gates facing down, so sp, sn, lp and ln stay in that
# channel. Each latch and buffer NMOS has its PMOS straight above, one poly line for both gates
# and one met1 strap for both drains. Centres in um.
COMPARATOR_CORE = {
    "XMrefn": -0.59, "XMinp": -1.77, "dummy:XMinp": -2.95, "XMlatnp": -4.13, "XMbufpn": -5.41, "XMtail.0": -6.665,
    "XMrefp": 0.59, "XMinn": 1.77, "dummy:XMinn": 2.95, "XMlatnn": 4.13, "XMbufnn": 5.41, "XMtail.1": 6.665,
}
COMPARATOR_UPPER = {
    "XMrstsp": -1.77, "XMrstlp": -2.95, "XMlatpp": -4.13, "XMbufpp": -5.41,
    "XMrstsn": 1.77, "XMrstln": 2.95, "XMlatpn": 4.13, "XMbufnp": 5.41,
}
# NMOS below, PMOS above, shared gate and the side of the line its contact takes
COMPARATOR_LINKS = [("XMbufpn", "XMbufpp", "lp", -1), ("XMlatnp", "XMlatpp", "ln", -1),
                    ("XMlatnn", "XMlatpn", "lp", 1), ("XMbufnn", "XMbufnp", "ln", 1)]
# capacitors from the PMOS well outwards, inp side; the inn side mirrors them
COMPARATOR_CAPS = [("XMtrimp0", "XMtrimn0"), ("XMholdp0", "XMholdn0"), ("XMtrimp1", "XMtrimn1"),
                   ("XMholdp1", "XMholdn1"), ("XMtrimp2", "XMtrimn2"), ("XMholdp2", "XMholdn2")]
CAP_START = 6.8          # clear of the PMOS well
CAP_GAP = 0.3
# The core channel's tracks sit closer than elsewhere, because the latch and integration nodes
# cross its full height on straps and poly lines.
CORE_PITCH = 0.5
# plate drivers and the decision latch's NMOS, then its PMOS and the trim decoding on vddd
COMPARATOR_DRIVE = [
    "XMplatep2n", "XMplatep1n", "XMplatep0n", "XMbufn", "XMnorqbnb", "XMnorqbna",
    "XMnorqna", "XMnorqnb", "XMsgnn", "XMplaten0n", "XMplaten1n", "XMplaten2n",
]
COMPARATOR_DECODE = [
    "XMnorqbpb", "XMnorqbpa", "XMplatep2p", "XMplatep1p", "XMplatep0p", "XMbufp",
    "XMsgnp", "XMplaten0p", "XMplaten1p", "XMplaten2p", "XMnorqpa", "XMnorqpb",
]

# Tracks of each channel, bottom to top; "a|b" shares one track, a left of the axis and b right,
# and "-" is left empty. The latch nodes cross the axis on the tracks named lower and upper and
# change places there, so each runs half its length on either track.
COMPARATOR_TRACKS = {
    "ngate": ["vssa", "strobe", "-", "refn|refp", "-", "inp|inn"],
    "core": ["tail", "sp|sn", "-", "lower", "middle", "upper", "vdda"],
    "plates": ["strobe", "platep0|platen0", "platep1|platen1", "platep2|platen2", "trim0", "trim1", "trim2",
               "vdda"],
    "egate": ["vssa", "t", "tb", "trim0", "trim1", "trim2", "railn", "trim3", "dp|dn"],
    "edrain": ["vssa", "railp|railn", "platep0|platen0", "platep1|platen1", "platep2|platen2", "tb|t"],
    "dgate": ["vddd", "t", "tb", "trim0", "trim1", "trim2", "railn", "trim3", "dp|dn"],
    "ddrain": ["vddd", "norqb_mid|norq_mid", "tb|t", "platep0|platen0", "platep1|platen1", "platep2|platen2",
               "railp|railn"],
}
# Met3 columns by hand, every pair at mirrored places. The strobe sits on the axis between the
# two supplies, which keep it off the references. dp and dn stand on the buffers' drain straps
# with the static rails beside them. Beside t and tb they took 2 fF from the decision latch.
COMPARATOR_COLUMNS = {
    "strobe": 0.0,
    "vssa": -0.8, "vdda": 0.8,
    "refn": -1.6, "refp": 1.6,
    "inp": -2.4, "inn": 2.4,
    "dp": -5.195, "dn": 5.195,
    "railp": -6.0, "railn": 6.0,
    "tb": -6.8, "t": 6.8,
    "platep0": -7.6, "platen0": 7.6,
    "platep1": -8.4, "platen1": 8.4,
    "platep2": -9.2, "platen2": 9.2,
    "trim0": 10.0, "trim1": -10.8, "trim2": 10.8, "trim3": -11.6,
}
COMPARATOR_BOTTOM_PORTS = ["vdda", "vssa", "vddd", "inp", "inn", "refp", "refn"]
COMPARATOR_TOP_PORTS = ["strobe", "trim3", "trim2", "trim1", "trim0", "dp", "dn", "t"]


def device_table(rows):
    table = {}
    for name, kind, width, length, drain, gate, source, *fingers in rows:
        count = fingers[0] if fingers else 1
        entry = {"type": kind, "w": width, "l": length, "d": drain, "g": gate, "s": source, "fingers": count}
        if count == 1:
            table[name] = entry
        for finger in range(count):
            table[f"{name}.{finger}"] = entry
    return table


def stack_rows(layout, rows, tracks, y=0.0):
    """Rows bottom to top from y, each with its gate channel below and its drain channel above.
    The first track of a gate channel is the row's supply, over its tap strip."""
    placed = {}
    for name, kind, devices, order in rows:
        gate, drain = f"{name}gate", f"{name}drain"
        top = layout.channel(gate, y, tracks[gate])
        base = top + CHANNEL_MARGIN
        height = max(devices[n.replace("dummy:", "")]["w"] / devices[n.replace("dummy:", "")]["fingers"]
                     for n in order if not isinstance(n, float))
        drain_bottom = base + height + 0.4
        layout.channel(drain, drain_bottom, tracks[drain])
        row = layout.row(devices, base, gate, drain, order)
        x0, x1, row_top = layout.implants(row, base, kind)
        x0, x1 = x0 - 1.0, x1 + 1.0
        supply = tracks[gate][0]
        tap_y = layout.track_y[(gate, supply)]
        tap_strip(layout.cell, kind, x0, x1, tap_y, layout.pins[gate].get(supply, []))
        if kind == "p":
            box(layout.cell, NWELL, x0 - 0.3, tap_y - 0.6, x1 + 0.3, row_top + 0.5)
        placed[(gate, supply)] = (x0, x1)
        y = drain_bottom + len(tracks[drain]) * TRACK_PITCH + 0.6
    return placed, y


def comparator(library):
    cell = library.new_cell("rajpipe_comparator")
    devices = device_table(COMPARATOR_DEVICES)
    layout = Layout(cell)
    tracks = COMPARATOR_TRACKS

    # channels of the core
    top = layout.channel("ngate", 0.0, tracks["ngate"])
    core_base = top + CHANNEL_MARGIN
    core_height = max(shape(devices, name)["w"] / shape(devices, name)["fingers"] for name in COMPARATOR_CORE)
    top = layout.channel("core", core_base + core_height + 0.4, tracks["core"], CORE_PITCH)
    upper_base = top + CHANNEL_MARGIN
    cap_height = max(devices[name]["w"] / devices[name]["fingers"] for pair in COMPARATOR_CAPS for name in pair)
    pmos_height = max(devices[name]["w"] for name in COMPARATOR_UPPER)
    plates_bottom = upper_base + max(cap_height + 0.4, pmos_height + GATE_CONTACT + 0.6)
    top = layout.channel("plates", plates_bottom, tracks["plates"])
    low, middle, high = (layout.track_y[("core", name)] for name in ("lower", "middle", "upper"))
    layout.sides[("core", "lp")] = (low, high)
    layout.sides[("core", "ln")] = (high, low)
    for net in ("dp", "dn"):
        layout.straps[("core", net)] = []
    # The NMOS sources on vssa drop to the tap below the row, so the core channel needs no vssa track.
    layout.drops[("core", "vssa")] = "ngate"

    # core NMOS row
    linked = [name for pair in COMPARATOR_LINKS for name in pair[:2]]
    core = layout.place(devices, core_base, "ngate", "core", list(COMPARATOR_CORE.items()), linked=linked)
    x0, x1, _ = layout.implants(core, core_base, "n")
    tap_y = layout.track_y[("ngate", "vssa")]
    tap_strip(cell, "n", x0 - 1.0, x1 + 1.0, tap_y, layout.pins["ngate"].get("vssa", []))
    extents = {("ngate", "vssa"): (x0 - 1.0, x1 + 1.0)}

    # PMOS row above the core channel
    upper = layout.place(devices, upper_base, "plates", "core", list(COMPARATOR_UPPER.items()), flip=True,
                         linked=linked)
    p0, p1, _ = layout.implants(upper, upper_base, "p", flip=True)

    # trim and hold capacitors on either side of it
    # The gates of one side join on a met1 bar under the capacitors and drop to the integration
    # node's track once, at the end nearest the axis.
    for side in (-1, 1):
        edge = CAP_START
        bar = []
        for names in COMPARATOR_CAPS:
            device = devices[names[side > 0]]
            size = comb_width(device["l"], device["fingers"])
            left = edge if side > 0 else -edge - size
            columns, gates = comb(cell, snap(left), upper_base, device["w"] / device["fingers"], device["l"],
                                  device["fingers"])
            for x, y in columns:
                layout.pin("plates", device["d"], x, y)
            bar += gates
            edge += size + CAP_GAP
        far = side * (edge - CAP_GAP)
        xs = sorted(x for x, _ in bar)
        gate_y = bar[0][1]
        box(cell, MET1, xs[0] - 0.13, gate_y - 0.145, xs[-1] + 0.13, gate_y + 0.145)
        layout.pin("core", "sp" if side < 0 else "sn", xs[-1] if side < 0 else xs[0], gate_y)
        box(cell, NSDM, side * (CAP_START - 0.13), upper_base - 0.13, far + side * 0.13, upper_base + cap_height + 0.13)
        box(cell, NPC, side * CAP_START, gate_y - 0.185, far, gate_y + 0.185)
    cap_edge = edge

    # shared gates across the core channel
    for below, _, net, side in COMPARATOR_LINKS:
        x = COMPARATOR_CORE[below]
        bottom = core_base + devices[below]["w"] + 0.13
        track = layout.sides[("core", net)][x > 0]
        contact = gate_link(cell, x, bottom, upper_base - 0.13, track, side)
        layout.pin("core", net, *contact)

    # latch nodes across the axis
    # lp climbs from the lower to the upper track by the middle one, and ln steps straight down
    # across it, so each runs half its length on either track.
    lp, ln = layout.side_pins[("core", "lp")], layout.side_pins[("core", "ln")]
    step = 0.5
    wire(cell, MET2, min(lp) - 0.2, low, -step + 0.16, low, TRACK_WIDTH)
    wire(cell, MET2, -step - 0.16, middle, step + 0.16, middle, TRACK_WIDTH)
    wire(cell, MET2, step - 0.16, high, max(lp) + 0.2, high, TRACK_WIDTH)
    for x, y0, y1 in ((-step, low, middle), (step, middle, high)):
        box(cell, MET1, x - 0.13, y0 - 0.16, x + 0.13, y1 + 0.16)
        via1(cell, x, y0)
        via1(cell, x, y1)
    wire(cell, MET2, min(ln) - 0.2, high, 0.16, high, TRACK_WIDTH)
    wire(cell, MET2, -0.16, low, max(ln) + 0.2, low, TRACK_WIDTH)
    box(cell, MET1, -0.13, low - 0.16, 0.13, high + 0.16)
    via1(cell, 0.0, low)
    via1(cell, 0.0, high)

    # buffer outputs, from their drain straps straight into their columns
    for net in ("dp", "dn"):
        ends = layout.straps[("core", net)]
        x = ends[0][0]
        box(cell, MET1, x - 0.13, min(y for _, y in ends), x + 0.13, max(y for _, y in ends))
        via1(cell, x, middle)
        via2(cell, x, middle)

    # well tap of the PMOS row, on the plate channel's top track
    tap_y = layout.track_y[("plates", "vdda")]
    tap_strip(cell, "p", p0 - 0.4, p1 + 0.4, tap_y, layout.pins["plates"].get("vdda", []))
    box(cell, NWELL, p0 - 0.6, upper_base - 0.3, p1 + 0.6, tap_y + 0.6)
    extents[("plates", "vdda")] = (p0 - 0.4, p1 + 0.4)

    rows = [("e", "n", devices, COMPARATOR_DRIVE), ("d", "p", devices, COMPARATOR_DECODE)]
    more, top = stack_rows(layout, rows, tracks, top + 0.6)
    extents.update(more)

    layout.columns.update(COMPARATOR_COLUMNS)
    layout.columns["vddd"] = -snap(cap_edge + 0.6)

    bottom = -1.0
    spans = layout.draw_tracks(extents)
    for net in ("dp", "dn"):
        spans[net].append(middle)
    ends = {net: bottom + 0.2 for net in COMPARATOR_BOTTOM_PORTS}
    ends.update({net: top - 0.2 for net in COMPARATOR_TOP_PORTS})
    layout.draw_columns(spans, ends)

    # The supplies beside the strobe run its full height, so it sees the same on both sides.
    for net in ("vssa", "vdda"):
        x = layout.columns[net]
        box(cell, MET3, x - COLUMN_WIDTH / 2, bottom, x + COLUMN_WIDTH / 2, top)
    for net in COMPARATOR_BOTTOM_PORTS:
        label(cell, MET3, net, layout.columns[net], bottom + 0.3)
    for net in COMPARATOR_TOP_PORTS:
        label(cell, MET3, net, layout.columns[net], top - 0.3)
    PORTS["rajpipe_comparator"] = ({net: layout.columns[net] for net in COMPARATOR_BOTTOM_PORTS + COMPARATOR_TOP_PORTS},
                                    (bottom, top))
    return cell


# ladder

LADDER_DEVICES = [
    ("XMpdp", "p", 0.42, 0.15, "pdb", "pd", "vdda"),
    ("XMpdn", "n", 0.42, 0.15, "pdb", "pd", "vssa"),
    ("XMsw", "nlvt", 20, 0.15, "n0", "pdb", "ladder_bottom", 4),
]
LADDER_SEGMENT = (0.69, 3.7)      # res_high_po w, l
LADDER_SEGMENTS = 16
LADDER_PITCH = 6.0                # two segments a tap, one 10 um capacitor a tap
LADDER_CAP = (10.0, 10.0)
LADDER_TAPS = {"r3": 3, "r5": 5, "r7": 7, "r9": 9, "r11": 11, "r13": 13}     # port and ladder node
LADDER_NMOS = ["XMpdn", 1.0, "XMsw.0", "XMsw.1", "XMsw.2", "XMsw.3"]
LADDER_PMOS = ["XMpdp"]
LADDER_TRACKS = {
    "ngate": ["vssa", "pd", "pdb"],
    "ndrain": ["vssa", "pdb", "n0", "ladder_bottom"],
    "pgate": ["vdda", "pd"],
    "pdrain": ["vdda", "pdb"],
    "rbottom": ["vssa", "n0", "ladder_top"],
}
# Columns are placed by hand: vdda stays clear of the capacitors' bottom plate and vssa runs into it.
LADDER_COLUMNS = {"vdda": -38.4, "vssa": -34.0, "n0": -10.0, "pd": -4.0, "pdb": -2.4, "ladder_bottom": 4.0,
                  "ladder_top": 10.0}
LADDER_BOTTOM_PORTS = ["pd", "ladder_bottom", "ladder_top"]
LADDER_TOP_PORTS = ["vdda", "vssa"]


def ladder(library):
    cell = library.new_cell("rajpipe_ladder")
    devices = device_table(LADDER_DEVICES)
    layout = Layout(cell)
    extents, y = stack_rows(layout, [("n", "n", devices, LADDER_NMOS), ("p", "p", devices, LADDER_PMOS)],
                            LADDER_TRACKS)

    # segments, a dummy at each end, nodes alternating between the bottom and the top heads
    width, length = LADDER_SEGMENT
    top = layout.channel("rbottom", y, LADDER_TRACKS["rbottom"])
    centre = top + 0.6 + length / 2 + 2.28
    heads = {}
    for k in range(LADDER_SEGMENTS + 2):
        x = (k - (LADDER_SEGMENTS + 1) / 2) * LADDER_PITCH
        heads[k] = res_high_po(cell, x, centre, width, length)
    for k in (0, LADDER_SEGMENTS + 1):
        (xb, yb), (xt, yt) = heads[k]
        wire(cell, MET1, xb, yb, xt, yt, 0.3)
        layout.pin("rbottom", "vssa", xb, yb)
    layout.pin("rbottom", "n0", *heads[1][0])
    layout.pin("rbottom", "ladder_top", *heads[LADDER_SEGMENTS][0])
    for node in range(1, LADDER_SEGMENTS):
        end = 1 if node % 2 else 0
        (xa, ya), (xb, yb) = heads[node][end], heads[node + 1][end]
        wire(cell, MET1, xa, ya, xb, yb, 0.5)

    # tap capacitors on one bottom plate at vssa
    strap = heads[1][1][1]
    cap_width, cap_length = LADDER_CAP
    cap_y = strap + cap_length / 2 + 2.5
    xs = [(node - LADDER_SEGMENTS / 2) * LADDER_PITCH for node in LADDER_TAPS.values()]
    box(cell, MET3, min(xs) - cap_width / 2 - 0.2, cap_y - cap_length / 2 - 0.2,
        max(xs) + cap_width / 2 + 0.2, cap_y + cap_length / 2 + 0.2)
    edge = cap_y + cap_length / 2 + 2.5
    taps = {}
    for name, x in zip(LADDER_TAPS, xs):
        mim(cell, x, cap_y, cap_width, cap_length)
        via_stack(cell, x, strap, 4)
        wire(cell, MET4, x, strap - 0.3, x, edge, 1.0)
        label(cell, MET4, name, x, edge - 0.5)
        taps[name] = x

    bottom = -1.0
    layout.columns.update(LADDER_COLUMNS)
    spans = layout.draw_tracks(extents)
    ends = {net: bottom + 0.2 for net in LADDER_BOTTOM_PORTS}
    ends.update({net: edge - 0.2 for net in LADDER_TOP_PORTS})
    layout.draw_columns(spans, ends)
    for net in LADDER_BOTTOM_PORTS:
        label(cell, MET3, net, layout.columns[net], bottom + 0.3)
    for net in LADDER_TOP_PORTS:
        label(cell, MET3, net, layout.columns[net], edge - 0.3)
    PORTS["rajpipe_ladder"] = ({**{net: layout.columns[net] for net in LADDER_BOTTOM_PORTS + LADDER_TOP_PORTS},
                                **taps}, (bottom, edge))
    return cell


# bank
# Each tap runs to the split point midway between its two comparators' pins, then out to both on
# one met4 track, so the two branches are of equal length. The taps' trunks nest at that point.

BANK_PITCH = 44.0        # keeps the reference pins clear of the taps' trunks
BANK_TRACK = 1.2
# Buses under the comparators, bottom to top, each input between quiet nets. The strobe bus runs
# over the comparators instead: where the references crossed it, its edge lifted every tap by
# about 30 mV, which the reference pairs turn into a transition error in proportion to the threshold.
BANK_BUSES = [("vssa", "vssa"), ("vdda", "vdda"), ("inp", "vinp"), ("vddd", "vddd"), ("inn", "vinn")]


def comparator_taps(index):
    """Taps of comparator index (1 to 6): refp and refn."""
    return f"r{2 * index + 1}", f"r{15 - 2 * index}"


def bank(library, comparator_cell, ladder_cell):
    cell = library.new_cell("rajpipe_subadc")
    comp_ports, (comp_bottom, comp_top) = PORTS["rajpipe_comparator"]
    ladder_ports, (ladder_bottom, ladder_top) = PORTS["rajpipe_ladder"]
    (left, _), (right, _) = comparator_cell.bounding_box()
    pitch = BANK_PITCH
    if right - left + 2.0 > pitch:
        raise ValueError("the comparators overlap")
    centres = {j: (j - 3.5) * pitch for j in range(1, 7)}
    cell.add(gdstk.Reference(ladder_cell, (0, 0)))
    verticals = []

    def vertical(x, y0, y1):
        wire(cell, MET3, x, y0, x, y1, COLUMN_WIDTH)
        verticals.append((x, min(y0, y1), max(y0, y1)))

    # tap trunks and branches
    split = (comp_ports["refp"] + comp_ports["refn"]) / 2
    region = ladder_top + 1.5
    taps = sorted(LADDER_TAPS, key=lambda name: abs(int(name[1:]) - LADDER_SEGMENTS / 2))
    y = region
    for name in taps:
        trunk, branch = y, y + BANK_TRACK
        y += 2 * BANK_TRACK
        pins = [centres[j] + comp_ports[port] for j in range(1, 7)
                for port, ref in zip(("refp", "refn"), comparator_taps(j)) if ref == name]
        x = ladder_ports[name]
        via3(cell, x, ladder_top - 0.5)
        vertical(x, ladder_top - 0.5, trunk)
        via3(cell, x, trunk)
        wire(cell, MET4, x, trunk, split, trunk, 0.5)
        via3(cell, split, trunk)
        vertical(split, trunk, branch)
        via3(cell, split, branch)
        wire(cell, MET4, min(pins) - 0.25, branch, max(pins) + 0.25, branch, 0.5)
        if abs(abs(pins[0] - split) - abs(pins[1] - split)) > 1e-6:
            raise ValueError(f"the branches of {name} differ in length")
        for pin in pins:
            via3(cell, pin, branch)
    branch_top = y

    # shared buses under the comparators
    buses = {}
    for index, (port, net) in enumerate(BANK_BUSES):
        buses[port] = branch_top + 1.0 + index * 2 * BANK_TRACK
    row = max(buses.values()) + 2.0
    origin = row - comp_bottom
    xs = [centres[j] + comp_ports[port] for j in centres for port in comp_ports]
    xs += [ladder_ports["vdda"], ladder_ports["vssa"]]
    for port, net in BANK_BUSES:
        wire(cell, MET4, min(xs) - 1.0, buses[port], max(xs) + 1.0, buses[port], 0.8)
        label(cell, MET4, net, min(xs) - 0.5, buses[port])
    for net in ("vdda", "vssa"):
        x = ladder_ports[net]
        vertical(x, ladder_top - 0.5, buses[net])
        via3(cell, x, buses[net])

    # comparators
    strobe_bus = origin + comp_top + 1.5
    wire(cell, MET4, min(xs) - 1.0, strobe_bus, max(xs) + 1.0, strobe_bus, 0.8)
    label(cell, MET4, "strobe", min(xs) - 0.5, strobe_bus)
    for j, centre in centres.items():
        cell.add(gdstk.Reference(comparator_cell, (centre, origin)))
        for port, _ in BANK_BUSES:
            x = centre + comp_ports[port]
            vertical(x, row + 0.2, buses[port])
            via3(cell, x, buses[port])
        refp, refn = comparator_taps(j)
        for port, name in (("refp", refp), ("refn", refn)):
            x = centre + comp_ports[port]
            branch = region + 2 * BANK_TRACK * taps.index(name) + BANK_TRACK
            vertical(x, row + 0.2, branch)
        x = centre + comp_ports["strobe"]
        vertical(x, origin + comp_top - 0.2, strobe_bus)
        via3(cell, x, strobe_bus)
        names = {"trim3": f"trim{j}_3", "trim2": f"trim{j}_2", "trim1": f"trim{j}_1", "trim0": f"trim{j}_0",
                 "dp": f"dp{j}", "dn": f"dn{j}", "t": f"t{j}"}
        for port, name in names.items():
            x = centre + comp_ports[port]
            box(cell, MET3, x - COLUMN_WIDTH / 2, origin + comp_top - 1.0, x + COLUMN_WIDTH / 2, origin + comp_top)
            label(cell, MET3, name, x, origin + comp_top - 0.5)

    # ladder ports
    for net in LADDER_BOTTOM_PORTS:
        x = ladder_ports[net]
        box(cell, MET3, x - COLUMN_WIDTH / 2, ladder_bottom, x + COLUMN_WIDTH / 2, ladder_bottom + 1.0)
        label(cell, MET3, net, x, ladder_bottom + 0.5)

    for index, (x, y0, y1) in enumerate(verticals):
        for other, z0, z1 in verticals[index + 1:]:
            if abs(x - other) < COLUMN_PITCH - 1e-6 and abs(x - other) > 1e-6 and y0 < z1 + 0.3 and z0 < y1 + 0.3:
                raise ValueError(f"met3 verticals at {x:.2f} and {other:.2f} collide")
    return cell


def build(path):
    library = gdstk.Library("rajpipe", unit=1e-6, precision=1e-9)
    bank(library, comparator(library), ladder(library))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return library


def plot(library, path):
    """PNG of the bank, a few layers flattened."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = [(NWELL, "#d8d8b0"), (DIFF, "#4caf50"), (POLY, "#d32f2f"), (RPM, "#f8bbd0"), (MET1, "#1e88e5"),
               (MET2, "#8e24aa"), (MET3, "#fb8c00"), (CAPM, "#6d4c41"), (MET4, "#00897b")]
    top = next(cell for cell in library.top_level() if cell.name == "rajpipe_subadc")
    figure, axes = plt.subplots(figsize=(11, 5.5), dpi=110)
    for layer, colour in colours:
        shapes = top.get_polygons(layer=layer[0], datatype=layer[1])
        axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour,
                                           edgecolors="none", alpha=0.55, label=f"{layer[0]}/{layer[1]}"))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("rajpipe_subadc: ladder with tap capacitors (bottom), six comparators (top)")
    names = ["nwell", "diff", "poly", "rpm", "met1", "met2", "met3", "capm", "met4"]
    handles = [plt.Rectangle((0, 0), 1, 1, color=colour, alpha=0.55) for _, colour in colours]
    axes.legend(handles, names, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "rajpipe_subadc.gds"))
    parser.add_argument("--png", help="also plot the bank, for doc/plots/bank_layout.png")
    args = parser.parse_args()
    library = build(pathlib.Path(args.gds))
    if args.png:
        plot(library, pathlib.Path(args.png))


if __name__ == "__main__":
    main()
