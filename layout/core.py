import math
import os
import re
from collections import Counter, namedtuple

import klayout.db as db
import klayout.lay as lay

KIT = "SG13_dev"
LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
OUT = "build/layout"
IMAGES = "doc"

METAL1, METAL2, VIA1 = (8, 0), (10, 0), (19, 0)
METAL3, VIA2 = (30, 0), (29, 0)
METAL5, TOPMETAL1 = (67, 0), (126, 0)
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25)}
VIA = 0.19
TRACK = 0.3   # Metal2 track width, 0.055 um around Via1
TRACK_PITCH = 0.6
GAP = 0.3     # end to end on one track


# SHARED
def place(cell, device, params, x, y, mirror=False):
    variant = cell.layout().create_cell(device, KIT, params)
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(0, mirror, x, y)))
    return variant


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2, width):
    """A straight wire whose ends reach half its width past both points."""
    half = width / 2
    box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via1(cell, x, y):
    box(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via2(cell, x, y):
    box(cell, VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.DText(text, x, y))


def save(layout, cell):
    os.makedirs(OUT, exist_ok=True)
    path = f"{OUT}/{cell.name}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)

    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    size = cell.dbbox()
    view.save_image(f"{IMAGES}/layout_{cell.name}.png", 400, round(400 * size.height() / size.width()))


# RARRAY
# Active rows from the top, inside a ring of dummy units. Each letter names a string and the
# number gives the unit's place along it. D is R_d, P and Q are the two halves of R_b and T is
# the divider. Every unit has its partner point-symmetric about the centre.
PLAN = [
    "D12 T12 D11 T11 Q2 D8 T8 T7 D7 T4 Q1 D4 T3 D3",
    "D1  T1  D2  P1  T2 D5 T5 T6 D6 P2 T9 D9 T10 D10",
]
STRINGS = {"D": ("rd_top", "csense"), "P": ("vdda", "x"), "Q": ("vdda", "x"), "T": ("vdda", "div_bot")}
TAPS = {"T4": "v23"}
PORTS = ["vdda", "vss", "rd_top", "csense", "x", "v23", "div_bot"]

UNIT = {"w": "2u", "l": "28u", "b": "0"}
PITCH = 3.0          # 0.6 um between SalBlock edges
BODY_L = 28.0
EDGE = 0.61          # implant edge beyond the body
PAD = (0.15, 0.41)   # Metal1 head beyond the body
STUB = 0.6           # lower row drops on the left of its pads, upper row on the right
RING = 0.78
RING_GAP = 1.0


def channel_height(tracks):
    return TRACK_PITCH * (tracks + 1) + TRACK


def rarray(layout):
    cell = layout.create_cell("rarray")
    rows = [line.split() for line in reversed(PLAN)]
    columns = len(rows[0])

    # pads by channel (channel r lies under row r)
    pads = {}
    for letter, (first, last) in STRINGS.items():
        units = sorted((int(name[1:]), column, row) for row, line in enumerate(rows)
                       for column, name in enumerate(line) if name[0] == letter)
        channel = 1   # every string enters from the middle channel
        for number, column, row in units:
            if not row <= channel <= row + 1:
                raise ValueError(f"{letter}{number} has no pad in channel {channel}")
            exit_channel = 2 * row + 1 - channel
            before, after = f"{letter}{number - 1}", f"{letter}{number}"
            net_in = first if number == 1 else TAPS.get(before, before)
            net_out = last if number == len(units) else TAPS.get(after, after)
            for net, at in ((net_in, channel), (net_out, exit_channel)):
                pads.setdefault((at, net), []).append((column, row, at == row + 1))
            channel = exit_channel

    # tracks, first free from the left
    left = -PITCH - 0.2 - RING_GAP - RING
    right = columns * PITCH + 2.2 + RING_GAP + RING
    wires = []
    for (channel, net), where in pads.items():
        xs = [column * PITCH + (0.02 + STUB / 2 if row == 0 else 1.98 - STUB / 2) for column, row, _ in where]
        start = left + TRACK / 2 if net in PORTS else min(xs)
        wires.append((start, max(xs), channel, net, xs, where))
    if any(len({wire[2] for wire in wires if wire[3] == port}) > 1 for port in PORTS):
        raise ValueError("a port lies in two channels")
    wires.sort()
    ends = {0: [], 1: [], 2: []}
    slots = []
    for start, end, channel, *_ in wires:
        free = ends[channel]
        slot = next((n for n, last in enumerate(free) if last + TRACK + GAP <= start), len(free))
        free[slot:slot + 1] = [end]
        slots.append(slot)

    # rows and channels from the bottom, dummy rows outermost
    heights = [channel_height(len(ends[channel])) for channel in (0, 1, 2)]
    row_y = [0.0]
    for height in heights:
        row_y.append(row_y[-1] + BODY_L + 2 * EDGE + height)
    bottom = -EDGE - RING_GAP - RING
    top = row_y[-1] + BODY_L + EDGE + RING_GAP + RING

    # units, dummies shorted to the ring at both heads
    for level, y in enumerate(row_y):
        for column in range(-1, columns + 1):
            place(cell, "rhigh", UNIT, column * PITCH, y)
            if level in (0, 3) or column in (-1, columns):
                side = left if column < columns / 2 else right
                for head in (-PAD[1], BODY_L + PAD[0]):
                    box(cell, METAL1, column * PITCH + 1, y + head, side, y + head + PAD[1] - PAD[0])

    # stubs, vias and tracks
    for slot, (start, end, channel, net, xs, where) in zip(slots, wires):
        y = row_y[channel] + BODY_L + EDGE + TRACK_PITCH * (slot + 1)
        for x, (column, row, top_pad) in zip(xs, where):
            head = row_y[row + 1] + (BODY_L + PAD[0] if top_pad else -PAD[0])
            box(cell, METAL1, x - STUB / 2, head, x + STUB / 2, y + (TRACK / 2 if top_pad else -TRACK / 2))
            via1(cell, x, y)
        wire(cell, METAL2, start, y, end, y, TRACK)
        if net in PORTS:
            label(cell, METAL2, net, left + TRACK, y)

    # substrate ring
    width = f"{right - left:.2f}u"
    place(cell, "ptap1", {"w": width, "l": f"{RING}u"}, left, bottom)
    place(cell, "ptap1", {"w": width, "l": f"{RING}u"}, left, top - RING)
    length = f"{top - bottom - 2 * RING:.2f}u"
    place(cell, "ptap1", {"w": f"{RING}u", "l": length}, left, bottom + RING)
    place(cell, "ptap1", {"w": f"{RING}u", "l": length}, right - RING, bottom + RING)
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + RING), (left, top - RING, right, top),
                           (left, bottom, left + RING, top), (right - RING, bottom, right, top)):
        box(cell, METAL1, x1, y1, x2, y2)
    label(cell, METAL1, "vss", left + RING / 2, (bottom + top) / 2)
    return cell


# DEVICE ROWS
# Rows from the bottom. A token is a device of the schematic, a range of devices (XMbr1-7) or of
# stages (X1-5.XMp), the parts of one device (XMfoot*5) or a dummy, sized as its nearest device
# (-) or as a named one (-XMnb). A device named in k places is drawn as k parallel parts. A bar
# is a substrate or well tap, and each transistor row also ends in one. Caps joined by + are
# stacked on one vss plate. A row that starts with ^ is flipped and sends its leads up. A token
# >net leads that net down to the cell's lower edge on Metal1, a token @x puts the next element's
# left edge at x um, and a token named in blocks is a cell drawn apart whose pins sit on its lower edge.
RAIL = {"n": "vss", "p": "vdda"}

LEAD = 0.21         # Metal1 lead, Via1 plus 0.01 each side
THIN_LEAD = 0.16    # loop nets, widened to LEAD at the via
NARROW = 0.2        # loop tracks and columns, the via enclosed by 5 nm at the sides
SPACING = 0.34      # between transistors, so that their pSD merges
SHORT = 0.5         # shorter gates are contacted on the far side, clear of the source and drain
MARGIN = 0.6        # row edge to the nearest track
CAP_GAP = 2.0       # TopMetal1 plates 1.64 apart
STACK_PITCH = 0.8
WELL = 1.3          # the nBuLay that the deck grows 1 um inside the NWell covers the ntap's own

# An element spans depth below its base line and height above it. A pin (dx, dy, net, up) is led
# up or down to the channel on that side, and no column crosses a solid element.
Element = namedtuple("Element", "width margin height depth pins draw solid")

# Loop nets get narrow tracks nearest their rows and columns with no neighbour. Far and turned
# devices are named here, merged nets are described in draw_rows. Nets of an equal group run
# across the whole cell in every channel that they share, and as loop nets they keep a free
# track beside each.
Floorplan = namedtuple("Floorplan", "rows ports loop far turned merged equal blocks")


def read_schematic(path, top):
    subckts, body = {}, None
    for line in open(path):
        fields = re.split(r"[$;]", line)[0].split()
        if fields[:1] == [".subckt"]:
            body = subckts[fields[1]] = (fields[2:], [])
        elif fields[:1] == [".ends"]:
            body = None
        elif fields and fields[0].startswith("X") and body:
            body[1].append(fields)

    devices = {}

    def flatten(name, prefix, nets):
        for fields in subckts[name][1]:
            nodes = [field for field in fields[1:] if "=" not in field]
            local = [nets.get(node, prefix + node) for node in nodes[:-1]]
            if nodes[-1] in subckts:
                flatten(nodes[-1], f"{prefix}{fields[0]}.", dict(zip(subckts[nodes[-1]][0], local)))
            else:
                params = dict(field.split("=") for field in fields if "=" in field)
                sizes = {key: float(value.rstrip("u")) for key, value in params.items()}
                devices[prefix + fields[0]] = (nodes[-1], local, sizes)

    flatten(top, "", {port: port for port in subckts[top][0]})
    return devices


def expand(token):
    stages = re.fullmatch(r"X(\d+)-(\d+)\.(\S+)", token)
    if stages:
        return [f"X{n}.{stages[3]}" for n in range(int(stages[1]), int(stages[2]) + 1)]
    span = re.fullmatch(r"(\D+)(\d+)-(\d+)", token)
    if span:
        return [f"{span[1]}{n}" for n in range(int(span[2]), int(span[3]) + 1)]
    name, _, count = token.partition("*")
    return [name] * int(count or 1)


def transistor(kind, nets, w, l, far=False, turned=False):
    # Under 0.3 um the PCell draws a dog bone, with full contact squares and a shorter poly end.
    # A turned device has its source and drain on the far side of its row, its gate likewise.
    drain, gate, source = nets[:3]
    bone = w < 0.3
    height = max(w, 0.3)
    width = l + (0.74 if bone else 0.68)
    centre = (0.37 if bone else 0.34) + l / 2
    dummy = drain == gate == source
    far = far or l < SHORT
    top = far != turned
    edge = height if top else 0.0
    out = 1 if top else -1
    poly_end = 0.105 if bone else 0.18

    def draw(cell, x, y, s):
        params = {"w": f"{w:.2f}u", "l": f"{l:.2f}u", "ng": 1}
        if turned:
            place(cell, f"{kind}mos", params, x, y + s * height, s > 0)
        else:
            place(cell, f"{kind}mos", params, x, y, s < 0)
        pad = max(l, 0.3) / 2
        base, step = y + s * edge, s * out
        box(cell, GATPOLY, x + centre - pad, base + step * poly_end, x + centre + pad, base + step * 0.48)
        box(cell, CONT, x + centre - 0.08, base + step * 0.25, x + centre + 0.08, base + step * 0.41)
        if dummy:
            box(cell, METAL1, x + 0.07, base - step * 0.1, x + 0.23, base + step * 0.46)
            box(cell, METAL1, x + 0.07, base + step * 0.2, x + centre + LEAD / 2, base + step * 0.46)

    lift = 0.1 if bone else 0   # the bone's Metal1 starts 20 nm inside the diffusion
    leads = height - lift if turned else lift
    pins = [(0.15, leads, source, turned), (width - 0.15, leads, drain, turned)]
    if not dummy:
        pins.append((centre, edge + out * 0.2, gate, top))
    return Element(width, SPACING / 2, height + (0.48 if top else 0), 0 if top else 0.48, pins, draw, False)


def tap(kind):
    def draw(cell, x, y, s):
        place(cell, "ptap1" if kind == "n" else "ntap1", {"w": "1u", "l": "1u"}, x, y, s < 0)

    return Element(1.0, 0.5, 1.24, 0, [(0.5, 0.03, RAIL[kind], False)], draw, False)


def resistor(low, high, w, l):
    def draw(cell, x, y, s):
        place(cell, "rhigh", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}, x + 0.2, y + s * 0.41, s < 0)

    pins = [(0.2 + w / 2, 0, low, False), (0.2 + w / 2, l + 0.82, high, True)]
    return Element(w + 0.4, 0.3, l + 1.02, 0, pins, draw, False)


def capacitors(caps):
    # Plates right-aligned, each top plate led out by a TopMetal1 tongue to its own stack,
    # the stacks stepped so that every lead drops past the lower ones.
    largest = max(w for _, w, _ in caps)
    plate = largest + 1.2
    pins = [(0.6, 0, "vss", False)]
    plates, top = [], 0.6
    for number, (net, w, l) in enumerate(caps):
        stack = plate + 0.95 + STACK_PITCH * number
        plates.append((0.6 + largest - w, top, w, l, stack))
        pins.append((stack, top + l / 2 - 0.31, net, False))
        top += l + CAP_GAP
    height = top - CAP_GAP + 0.6

    def draw(cell, x, y, s):
        box(cell, METAL5, x, y, x + plate, y + s * height)
        place(cell, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5"}, x + 0.6, y + s * 0.31)
        for left, bottom, w, l, stack in plates:
            place(cell, "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x + left, y + s * bottom, s < 0)
            middle = y + s * (bottom + l / 2)
            box(cell, TOPMETAL1, x + plate - 2.6, middle - 0.82, x + stack + 0.82, middle + 0.82)
            place(cell, "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}, x + stack, middle)

    return Element(plates[-1][4] + 0.82, 0.6, height, 0, pins, draw, True)


def exit_lead(net):
    def draw(cell, x, y, s):
        box(cell, METAL1, x, 0, x + LEAD, y)

    return Element(LEAD, 0.2, 0, 0, [(LEAD / 2, 0, net, True)], draw, False)


def block(cell, exits, nets):
    frame = cell.dbbox()

    def draw(parent, x, y, s):
        parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - frame.left, y - frame.bottom)))

    # The width is rounded so that copies repeat on the column pitch.
    width = math.ceil((frame.width() + 1.2) / TRACK_PITCH - 1e-6) * TRACK_PITCH - 1.2
    pins = [(x - frame.left, -frame.bottom, nets[net], False) for x, net in exits]
    return Element(width, 0.6, frame.height(), 0, pins, draw, True)


def device_row(plan, devices, parts, floorplan):
    flip = plan[:1] == ["^"]
    plan = plan[flip:]
    mos = {devices[name][0][-4] for name in plan if devices.get(name, ("rhigh",))[0].endswith("mos")}
    kind = mos.pop() if len(mos) == 1 else None
    elements, sides = [], {}
    order = ["|"] + plan + ["|"] if kind else plan
    if kind and plan[0][0] == "@":
        order[:2] = order[1::-1]   # the row's own offset goes ahead of its first tap
    for index, name in enumerate(order):
        if name == "|":
            elements.append(tap(kind))
        elif name in floorplan.blocks:
            elements.append(floorplan.blocks[name])
        elif name[0] == ">":
            elements.append(exit_lead(name[1:]))
        elif name[0] == "@":
            elements.append(float(name[1:]))
        elif name[0] == "-":
            real = [other for other in range(len(plan)) if plan[other][0] not in "-|@"]
            name = name[1:] or plan[min(real, key=lambda other: (abs(other - index + 1), other))]
            w, l = devices[name][2]["w"] / parts[name], devices[name][2]["l"]
            elements.append(transistor(kind, [RAIL[kind]] * 3, w, l))
        elif "+" in name or devices[name][0] == "cap_cmim":
            caps = [devices[cap] for cap in name.split("+")]
            elements.append(capacitors([(nets[0], params["w"], params["l"]) for _, nets, params in caps]))
        else:
            model, nets, params = devices[name]
            if model == "rhigh":
                high, low = nets[:2]
                if sides.get(high) is False or sides.get(low):
                    high, low = low, high
                sides.update({high: True, low: False})
                elements.append(resistor(low, high, params["w"], params["l"]))
            else:
                far, turned = name in floorplan.far, name in floorplan.turned
                elements.append(transistor(kind, nets, params["w"] / parts[name], params["l"], far, turned))

    placed, x, target = [], 0.0, None
    for element in elements:
        if isinstance(element, float):
            target = element
            continue
        if placed:
            x += placed[-1][1].margin + element.margin
        if target is not None:
            if target < x - 1e-6:
                raise ValueError(f"no room before {target:.2f} um in row {' '.join(plan)}")
            x, target = target, None
        placed.append((x, element))
        x += element.width
    above, below = max(element.height for _, element in placed), max(element.depth for _, element in placed)
    return kind, flip, placed, (above, below) if flip else (below, above)


def draw_rows(cell, devices, floorplan, inside=()):
    # inside names the devices that the blocks hold
    plans = [[name for token in line.split() for name in expand(token)] for line in floorplan.rows]
    parts = Counter(name for plan in plans for name in plan)
    drawn = {part for name in parts if name[0] not in "-|^>@" and name not in floorplan.blocks
             for part in name.split("+")} | set(inside)
    if drawn != set(devices):
        raise ValueError(f"{cell.name}: placement and schematic differ: {sorted(drawn ^ set(devices))}")
    rows = [device_row(plan, devices, parts, floorplan) for plan in plans]
    loop = floorplan.loop

    # pins by half channel: channel c takes the up leads of row c - 1 in half 2c and the down
    # leads of row c in half 2c + 1, and each half counts its tracks from its own row
    halves = {}
    for number, (_, flip, placed, _) in enumerate(rows):
        for x, element in placed:
            for dx, dy, net, up in element.pins:
                half = 2 * number + (2 if up != flip else 1)
                halves.setdefault(half, {}).setdefault(net, []).append((x + dx, -dy if flip else dy, number))

    # A merged net that both halves of a channel hold takes one track between the halves. Only
    # merged leads then cross into that band, so theirs must clear each other.
    middle = {}
    for half in sorted(half for half in halves if half % 2 == 0 and half + 1 in halves):
        both = [net for net in floorplan.merged if net in halves[half] and net in halves[half + 1]]
        for net in both:
            for other in both:
                if other != net and any(abs(low[0] - high[0]) < LEAD + 0.18 for low in halves[half][net]
                                        for high in halves[half + 1][other]):
                    raise ValueError(f"{cell.name}: merged leads of {net} and {other} meet")
        for net in both:
            halves[half][net] += halves[half + 1].pop(net)
        middle[half] = both

    # one Metal3 column for each net in more than one half, clear of solid elements, and a loop
    # net's column with no neighbour at the next pitch. Stretching a track costs more in a crowded half.
    width = max(placed[-1][0] + placed[-1][1].width for _, _, placed, _ in rows)
    blocked = [(2 * number + 1, x, x + element.width) for number, (_, _, placed, _) in enumerate(rows)
               for x, element in placed if element.solid]
    spans = {}
    for half, nets in halves.items():
        for net in nets:
            spans.setdefault(net, []).append(half)
    columns, used = {}, {}
    joined = [net for net in spans if len(spans[net]) > 1]
    for net in sorted(joined, key=lambda net: min(spans[net]) - max(spans[net])):
        low, high = min(spans[net]), max(spans[net])
        ranges = [(len(halves[half]), [x for x, *_ in halves[half][net]]) for half in spans[net]]
        every = sorted(x for _, xs in ranges for x in xs)

        def cost(slot):
            at = slot * TRACK_PITCH
            stretch = sum(crowd * max(min(xs) - at, 0, at - max(xs)) for crowd, xs in ranges)
            return stretch, abs(at - every[len(every) // 2])

        free = [slot for slot in range(int(width / TRACK_PITCH) + 1)
                if all(high < first or low > last for near in (slot - 1, slot, slot + 1)
                       for first, last, narrow in used.get(near, []) if near == slot or narrow or net in loop)
                and not any(low <= row < high and left - 0.6 < slot * TRACK_PITCH < right + 0.6
                            for row, left, right in blocked)]
        if not free:
            raise ValueError(f"{cell.name}: no free column for {net}")
        slot = min(free, key=cost)
        used.setdefault(slot, []).append((low, high, net in loop))
        columns[net] = slot * TRACK_PITCH

    # tracks, the loop nets nearest their rows, the others first free from the left
    tracks = {}
    for half, nets in halves.items():
        extent = {}
        for net, pins in nets.items():
            xs = [x for x, *_ in pins] + ([columns[net]] if net in columns else [])
            extent[net] = [min(xs), max(max(xs), min(xs) + (0.43 if net in loop else 0.3))]   # Metal2 area
        for group in floorplan.equal:
            shared = [net for net in group if net in extent]
            for net in shared:
                extent[net] = [min([extent[other][0] for other in shared] + [0]),
                               max([extent[other][1] for other in shared] + [width - TRACK])]
        spread = {net for group in floorplan.equal for net in group}
        wires = sorted((net not in loop, net in spread, start, end, net) for net, (start, end) in extent.items())
        slots = []
        for *_, start, end, net in wires:
            if net in middle.get(half, []):
                continue
            clear = end + TRACK + GAP, start - TRACK - GAP
            slot = next((n for n, taken in enumerate(slots)
                         if all(clear[0] <= first or last <= clear[1] for first, last in taken)), len(slots))
            slots[slot:slot + 1] = [(slots[slot] if slot < len(slots) else []) + [(start, end)]]
            tracks[half, net] = (slot, start, end)
            if net in loop and any(net in group for group in floorplan.equal):
                slots += [[] for _ in range(slot + 2 - len(slots))]
                slots[slot + 1] = slots[slot + 1] + [(start, end)]   # kept free as a spacer
        for net in middle.get(half, []):
            tracks[half, net] = (len(slots), *extent[net])
            slots.append([extent[net]])
        tracks[half] = len(slots)

    # rows and channels from the bottom
    base_y, track_y, y = [], {}, 0.0
    for number in range(len(rows) + 1):
        if number:
            y = base_y[-1] + rows[number - 1][3][1]
        start = y + MARGIN
        lower, upper = tracks.get(2 * number, 0), tracks.get(2 * number + 1, 0)
        for net in halves.get(2 * number, {}):
            track_y[2 * number, net] = start + tracks[2 * number, net][0] * TRACK_PITCH
        for net in halves.get(2 * number + 1, {}):
            slot = lower + upper - 1 - tracks[2 * number + 1, net][0]
            track_y[2 * number + 1, net] = start + slot * TRACK_PITCH
        y = start + max(lower + upper - 1, 0) * TRACK_PITCH + MARGIN
        if number < len(rows):
            base_y.append(y + rows[number][3][0])

    # elements and wells
    for (kind, flip, placed, (down, up)), y in zip(rows, base_y):
        for x, element in placed:
            element.draw(cell, x, y, -1 if flip else 1)
        if kind == "p":
            reach = max(down, up, 2.3)
            right = placed[-1][0] + placed[-1][1].width + WELL
            left = placed[0][0] - WELL
            box(cell, NWELL, left, y - (reach if flip else WELL), right, y + (WELL if flip else reach))

    # leads, tracks and columns
    for half, nets in halves.items():
        for net, pins in nets.items():
            level = track_y[half, net]
            _, start, end = tracks[half, net]
            side = NARROW / 2 if net in loop else TRACK / 2
            box(cell, METAL2, start - TRACK / 2, level - side, end + TRACK / 2, level + side)
            lead = THIN_LEAD if net in loop else LEAD
            vias = []
            for x, dy, number in pins:
                edge = base_y[number] + dy
                box(cell, METAL1, x - lead / 2, edge, x + lead / 2, level)
                box(cell, METAL1, x - LEAD / 2, level - 0.145, x + LEAD / 2, level + 0.145)
                # Two pins closer than the via spacing share one via and a wider pad.
                near = [other for other in vias if 0 < abs(other - x) < VIA + 0.22]
                if near:
                    box(cell, METAL1, near[0] - LEAD / 2, level - 0.145, x + LEAD / 2, level + 0.145)
                else:
                    via1(cell, x, level)
                    vias.append(x)
            if net in columns:
                via2(cell, columns[net], level)
    for net, x in columns.items():
        levels = [track_y[half, net] for half in spans[net]]
        side = NARROW / 2 if net in loop else TRACK / 2
        box(cell, METAL3, x - side, min(levels) - TRACK / 2, x + side, max(levels) + TRACK / 2)

    # ports on their lowest track
    for port in floorplan.ports:
        half = min(spans[port])
        label(cell, METAL2, port, tracks[half, port][1], track_y[half, port])
    return rows


# BIAS
BIAS = Floorplan(
    rows=[
        "^ XMd1-8 XMtg*2 | XMbr1-7",
        "XMbc*7 XMbn1-6 | XMbqs_n XMbns_n XMgbs XMgboff XMbxoff XMfoot*5 XMie_n",
        "XMbq1-7 XMbk1-6 | XMbq8-14 XMbqs_p*2 XMbns_p*2 XMbqoff",
        "^ - XMpass XMrep XMpc XMrc XMrc XMpc XMrep XMpass - | - XMn1 XMn2 - XMvbnoff XMrcoff XMri_n"
        " XMna_n1 XMna_n2 XMpi_n",
        "^ XMt0 XMt1 | - XM1 XM2 XM2 XM1 - XMtgd*2 XMgbsd -XMnb XMnb XMno - | XMgoff XMtoff XMpd_n XMpdb_n"
        " XMgcoff XMgi_n XMga_n1 XMga_n2 XMgp_n",
        "- XMq1 XMk1 XMk2 XMq2 - XMbxp -XMpac XMpac XMpa XMpb XMpbc - XMgbpd XMgbp | XMvbpoff XMie_p XMtsw"
        " XMrsw XMri_p XMna_p1 XMna_p2 XMpi_p XMpd_p XMpdb_p | XMgsw XMgi_p XMga_p1 XMga_p2 XMgp_p XMdsw*2",
        "XRt1-3 XRrc XRgc XRz XRd1-5 XCrc+XCc+XCgc",
    ],
    ports=["vdda", "vss", "en", "v23", "x", "div_bot", "vbp", "vbn"],
    loop=["pa", "pb", "nb", "x", "tail", "sp", "sr"],   # OTA loop, kept short
    far=["XM1", "XM2"],   # keeps the input lead away from the mirror node of its own device
    turned=[],
    merged=[],
    equal=[],
    blocks={},
)


def bias(layout):
    cell = layout.create_cell("bias")
    draw_rows(cell, read_schematic("spice/bias.spice", "bias"), BIAS)
    return cell


# VCO
# The stage cell has its own drawing, an NMOS row below a PMOS row with each gate pair joined in poly
# across the channel between them, so that o and c never leave that channel. The reset devices differ
# from stage to stage, so the ring cell places them into a gap of the rows. The starve units of all
# five stages stand in two rows beside the local diode.
VCO_SCHEMATIC = "spice/vco.spice"
STAGE_UNITS = ["XMp", "XMn"]   # drawn with the local diode
UNIT_ROWS = [
    "- Xbias.XMlnc Xbias.XMln X1-5.XMn - | Xbias.XMgn Xbias.XMhn | XMen",
    "^ - Xbias.XMlpc Xbias.XMlp X1-5.XMp - | Xbias.XMhp Xbias.XMgp | XMep",
]
UNIT_PLAN = Floorplan([], [], [], [], [], [], [], {})
VCO_PORTS = ["vdda", "vss", "en", "vbp", "vbn", "ph1", "ph2", "ph3", "ph4", "ph5"]
STAGES = [f"X{n}" for n in range(1, 6)]
FLOOR = ["X1", "X5", "X2", "X4", "X3"]   # no hop longer than two pitches

METAL4, VIA3, VIA4 = (50, 0), (49, 0), (66, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# Columns from the left: NMOS, PMOS (each with its nets left and right) and the space before the
# column. None is the gap for the reset devices, whose drain is on the left, c or o by stage.
COLUMNS = [
    ("XMbn", ("vss", "gb"), "XMbp", ("vdda", "gb"), 0.6),
    ("XMnd", ("vdda", "sn"), "XMpd", ("sp", "vss"), 0.34),
    ("XMnc", ("sn1", "sn"), "XMpc", ("sp1", "sp"), 0.79),   # room for the vss and sp1 columns
    ("XMnw", ("sn", "c"), "XMpw", ("sp", "c"), 0.34),
    ("XMrn", ("vss", "rb"), "XMrp", ("vdda", "ra"), 0.34),
    ("XMrt", ("rb", "o"), "XMrs", ("ra", "o"), 0.34),
    (None, ("drain", "vss"), None, ("drain", "vdda"), 0.34),
    ("XMqn", ("vss", "q"), "XMqp", ("vdda", "q"), 0.74),   # pSD apart, room for en
    ("XMhn", ("vss", "ph"), "XMhp", ("vdda", "ph"), 0.34),
]
CHANNEL = 1.5       # NMOS top to PMOS bottom, two lanes of Metal2


def device(cell, kind, w, l, gate, y, below=False):
    """Places a MOS with its gate's left edge at gate, its active from y up (or down to y)."""
    bone = w < 0.3
    height = max(w, 0.3)
    origin = gate - (0.37 if bone else 0.34)
    base = y - height if below else y
    place(cell, f"{kind}mos", {"w": f"{w:.2f}u", "l": f"{l:.2f}u", "ng": 1}, origin, base)
    width = l + (0.74 if bone else 0.68)
    return origin + 0.15, origin + width - 0.15, base, base + height


def contact(cell, gate, l, edge, side, x):
    """Gate contact at x, 0.33 beyond the active edge on side +1 (up) or -1 (down)."""
    y = edge + side * 0.33
    box(cell, GATPOLY, gate, edge, gate + l, y)
    box(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, METAL1, x - 0.105, y - side * 0.13, x + 0.105, y + side * 0.33)
    return y


def stack(cell, x, y, low, high, flat=False):
    """Vias from Metal low to Metal high (1 to 5) at x, y, with pads of minimum area between."""
    wide, tall = (0.52, 0.29) if flat else (0.29, 0.52)
    for level in range(low, high + 1):
        if level == 1:
            box(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        elif level in (low, high):
            box(cell, METALS[level - 1], x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        else:
            box(cell, METALS[level - 1], x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)
        if level < high:
            box(cell, VIAS[level - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def lane(cell, layer, x1, x2, y):
    """A minimum-width line with room for a via at either end."""
    box(cell, layer, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def stage_cell(layout, devices, reset):
    cell = layout.create_cell("vco_stage")
    size = {name: (params["w"], params["l"]) for name, (_, _, params) in devices.items()}
    low_n = max([size[n][0] for n, *_ in COLUMNS if n] + [reset["n"]])
    top_n = low_n + 1.16                 # active tops of the NMOS row
    bottom_p = top_n + CHANNEL           # active bottoms of the PMOS row
    lane_o, lane_c = top_n + 0.48, bottom_p - 0.48
    high_p = max([size[p][0] for _, _, p, *_ in COLUMNS if p] + [reset["p"]])
    rail = bottom_p + high_p + 1.1

    # devices, nets checked against the schematic
    strips, gates, right = {}, {}, {"n": 0.0, "p": 0.0}
    for name_n, nets_n, name_p, nets_p, space in COLUMNS:
        kinds = [("n", name_n, nets_n), ("p", name_p, nets_p)]
        offset = {kind: 0.37 if (size[name][0] if name else reset[kind]) < 0.3 else 0.34 for kind, name, _ in kinds}
        gate = right["p"] + space + offset["p"]   # pSD either merges or keeps its spacing
        if gate - offset["n"] - right["n"] < 0.21:
            raise ValueError(f"vco_stage: no room for {name_n}")
        for kind, name, nets in kinds:
            w, l = size[name] if name else (reset[kind], 0.13)
            if name:
                drain, _, source = devices[name][1][:3]
                if {drain, source} != set(nets):
                    raise ValueError(f"vco_stage: {name} joins {drain} and {source}, drawn as {nets}")
                left, far, low, high = device(cell, kind, w, l, gate, top_n if kind == "n" else bottom_p, kind == "n")
            else:
                origin = gate - (0.37 if w < 0.3 else 0.34)
                left, far = origin + 0.15, origin + l + (0.74 if w < 0.3 else 0.68) - 0.15
                low, high = (top_n - max(w, 0.3), top_n) if kind == "n" else (bottom_p, bottom_p + max(w, 0.3))
            strips[kind, name or "slot"] = (left, far, low, high)
            gates[kind, name or "slot"] = (gate, l)
            right[kind] = far + 0.15
    x = max(right.values())
    slot = strips["n", "slot"][0] - 0.15
    slot_gate = gates["n", "slot"][0]

    def strip(kind, name, side):
        left, far, low, high = strips[kind, name]
        return (left, far)[side], low, high

    # gate pairs joined across the channel
    pads = {}
    for name_n, _, name_p, _, _ in COLUMNS:
        if not name_n or size[name_n][1] >= SHORT:
            continue
        gate, l = gates["n", name_n]
        box(cell, GATPOLY, gate, top_n, gate + l, bottom_p)
        offset = l / 2 if name_n == "XMnd" else -0.11   # clear of the drain lead
        if name_n == "XMrt":
            pads[name_n] = (gate + offset, contact(cell, gate, l, bottom_p, -1, gate + offset))
        else:
            pads[name_n] = (gate + offset, contact(cell, gate, l, top_n, 1, gate + offset))

    # drains across the channel
    for name_n, name_p, side in (("XMbn", "XMbp", 1), ("XMnw", "XMpw", 1), ("XMrt", "XMrs", 1),
                                 ("XMqn", "XMqp", 1), ("XMhn", "XMhp", 1)):
        lower, upper = strip("n", name_n, side)[0], strip("p", name_p, side)[0]
        box(cell, METAL1, min(lower, upper) - 0.08, top_n - 0.05, max(lower, upper) + 0.08, bottom_p + 0.05)
    gb = strip("n", "XMbn", 1)[0]
    gb_pad, gb_y = pads["XMnd"]
    box(cell, METAL1, gb - 0.08, gb_y - 0.13, gb_pad, gb_y + 0.13)

    # lanes: g and o low in the channel, c high
    c_drain, o_drain = strip("n", "XMnw", 1)[0], strip("n", "XMrt", 1)[0]
    g_pads = [pads["XMbn"][0], pads["XMnw"][0]]
    o_pads = [pads["XMqn"][0], pads["XMhn"][0]]
    lane(cell, METAL2, g_pads[0], g_pads[1], lane_o)
    lane(cell, METAL2, o_drain, o_pads[1], lane_o)
    lane(cell, METAL2, c_drain, strips["n", "slot"][0], lane_c)
    for at in g_pads + o_pads:
        via1(cell, at, lane_o)
    stack(cell, o_drain, lane_o, 1, 2)
    stack(cell, c_drain, lane_c, 1, 2)
    via1(cell, pads["XMrt"][0], lane_c)

    # sn, sp, rb and ra over the rows
    for kind, ends, nets in (("n", top_n - 0.25, [("XMnd", 1), ("XMnc", 1), ("XMnw", 0)]),
                             ("p", bottom_p + 0.25, [("XMpd", 0), ("XMpc", 1), ("XMpw", 0)]),
                             ("n", top_n - 0.25, [("XMrt", 0), ("XMrn", 1)]),
                             ("p", bottom_p + 0.25, [("XMrs", 0), ("XMrp", 1)])):
        xs = [strip(kind, name, side)[0] for name, side in nets]
        lane(cell, METAL2, min(xs), max(xs), ends)
        for at in xs:
            stack(cell, at, ends, 1, 2, flat=True)
            box(cell, METAL1, at - 0.105, ends - 0.225, at + 0.105, ends + 0.225)   # area on a narrow device

    # leads to the lower edge, which are the cell's pins, and up to the vdda rail
    exits = []
    for name, side, net in (("XMbn", 0, "vss"), ("XMnd", 0, "vdda"), ("XMnc", 0, "sn1"), ("slot", 1, "vss"),
                            ("XMrn", 0, "vss"), ("XMqn", 0, "vss"), ("XMhn", 0, "vss"), ("XMhn", 1, "ph")):
        at, low, _ = strip("n", name, side)
        box(cell, METAL1, at - LEAD / 2, 0, at + LEAD / 2, low + 0.05)
        exits.append((at, net))
    for name, side in (("XMbp", 0), ("slot", 1), ("XMrp", 0), ("XMqp", 0), ("XMhp", 0)):
        at, _, high = strip("p", name, side)
        box(cell, METAL1, at - 0.08, high - 0.05, at + 0.08, rail)
    box(cell, METAL1, 0, rail - 0.15, x, rail + 0.15)

    # long gates: NMOS leads straight down, PMOS over Metal3 columns
    for name_n, name_p, net_n, net_p in (("XMnc", "XMpc", "vbnc", "vbpc"), ("XMrn", "XMrp", "vbnl", "vbp")):
        gate, l = gates["n", name_n]
        low = contact(cell, gate, l, strips["n", name_n][2], -1, gate + l / 2)
        box(cell, METAL1, gate + l / 2 - 0.105, 0, gate + l / 2 + 0.105, low)
        exits.append((gate + l / 2, net_n))
        gate, l = gates["p", name_p]
        high = contact(cell, gate, l, strips["p", name_p][3], 1, gate + l / 2)
        column = gate + l / 2 + 0.5
        box(cell, METAL1, min(column, gate + l / 2) - 0.105, high - 0.1, max(column, gate + l / 2) + 0.105, high + 0.2)
        stack(cell, column, high + 0.05, 1, 3)
        box(cell, METAL3, column - 0.1, 0.1, column + 0.1, high + 0.2)
        stack(cell, column, 0.3, 1, 3)
        box(cell, METAL1, column - 0.105, 0, column + 0.105, 0.45)
        exits.append((column, net_p))

    # reset gates: enb down, en over Metal2 past the vdda lead to a Metal3 column
    box(cell, METAL1, slot_gate - 0.215, 0, slot_gate + 0.005, strips["n", "slot"][2] - 0.46)
    exits.append((slot_gate - 0.11, "enb"))
    en_column = slot + 1.15
    en_y = strips["p", "slot"][3] + 0.48
    via1(cell, slot_gate - 0.11, en_y)
    box(cell, METAL2, slot_gate - 0.255, en_y - 0.145, en_column, en_y + 0.145)
    stack(cell, en_column, en_y, 2, 3, flat=True)
    box(cell, METAL3, en_column - 0.1, 0.1, en_column + 0.1, en_y + 0.1)
    stack(cell, en_column, 0.3, 1, 3)
    box(cell, METAL1, en_column - 0.105, 0, en_column + 0.105, 0.45)
    exits.append((en_column, "en"))

    # vdda and vss columns beside the dump devices, vss also to C_L
    vdda_x, vss_x = strip("n", "XMnd", 0)[0], strip("p", "XMpd", 1)[0]
    stack(cell, vdda_x, 0.3, 1, 3)
    box(cell, METAL3, vdda_x - 0.1, 0.1, vdda_x + 0.1, rail + 0.1)
    stack(cell, vdda_x, rail, 1, 3)
    pd_top = strips["p", "XMpd"][3]
    box(cell, METAL1, vss_x - 0.08, pd_top - 0.05, vss_x + 0.08, pd_top + 0.5)
    stack(cell, vss_x, pd_top + 0.4, 1, 3)
    box(cell, METAL1, vss_x - 0.105, 0, vss_x + 0.105, 0.45)
    stack(cell, vss_x, 0.3, 1, 3)
    box(cell, METAL3, vss_x - 0.1, 0.1, vss_x + 0.1, pd_top + 0.5)
    exits.append((vss_x, "vss"))

    # sp1 over a Metal3 column, jogging in Metal2 onto the cascode source
    sp1_x, sp1_strip = strip("p", "XMpc", 0)[0] - 0.45, strip("p", "XMpc", 0)[0]
    sp1_y = bottom_p + 1.5
    box(cell, METAL1, sp1_x - 0.105, 0, sp1_x + 0.105, 0.45)
    stack(cell, sp1_x, 0.3, 1, 3)
    box(cell, METAL3, sp1_x - 0.1, 0.1, sp1_x + 0.1, sp1_y + 0.2)
    stack(cell, sp1_x, sp1_y, 2, 3)
    box(cell, METAL2, sp1_x, sp1_y - 0.145, sp1_strip, sp1_y + 0.145)
    stack(cell, sp1_strip, sp1_y, 1, 2)
    exits.append((sp1_x, "sp1"))

    # C_L above the switches, its top plate dropped onto the switch drains
    w, l = size["XCl"]
    drop_x, drop_y = c_drain, strips["p", "XMpw"][3] + 0.56
    box(cell, METAL1, c_drain - 0.08, strips["p", "XMpw"][3] - 0.05, c_drain + 0.08, drop_y)
    place(cell, "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}, drop_x, drop_y)
    plate_y = drop_y + 0.31 + 0.25
    left = drop_x - w / 2
    place(cell, "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, left, plate_y + 0.6)
    box(cell, TOPMETAL1, drop_x - 0.82, drop_y, drop_x + 0.82, plate_y + 1.5)
    tie_y = bottom_p + 2.4
    tie_x = left - 0.6 - 0.2
    box(cell, METAL3, vss_x - 0.1, pd_top + 0.3, vss_x + 0.1, tie_y + 0.1)
    box(cell, METAL3, vss_x - 0.1, tie_y - 0.1, tie_x, tie_y + 0.1)
    place(cell, "via_stack", {"b_layer": "Metal3", "t_layer": "Metal5"}, tie_x, tie_y)
    box(cell, METAL5, tie_x, tie_y - 0.35, left, tie_y + 0.35)

    # taps and well
    place(cell, "ptap1", {"w": "1u", "l": "1u"}, strip("n", "XMbn", 0)[0] - 0.5, 0.8)
    place(cell, "ntap1", {"w": "1u", "l": "1u"}, WELL, rail - 2.3)
    box(cell, METAL1, WELL + 0.4, rail - 1.4, WELL + 0.6, rail)
    box(cell, NWELL, 0, top_n + 0.7, x + 0.31, rail + 0.5)

    # ring hop ends: q from its drains, g from its lane, both up to Metal4
    q_x = strip("n", "XMqn", 1)[0]
    stack(cell, q_x, lane_c, 1, 4, flat=True)
    g_x = g_pads[1]
    stack(cell, g_x, lane_o, 2, 4)

    frame = {"top_n": top_n, "bottom_p": bottom_p, "lanes": (lane_o, lane_c), "reset_gate": slot_gate, "q": q_x, "g": g_x,
             "o": strip("p", "XMrs", 1)[0]}
    return cell, sorted(exits), frame


def reset_devices(cell, devices, origin, number, frame):
    ox, oy = origin
    for name in (f"XMr{number}", f"XMo{number}"):
        model, nets, params = devices[name]
        kind = model[-4]
        w, l = params["w"], params["l"]
        gate = ox + frame["reset_gate"]
        lane = oy + frame["lanes"][1]
        if kind == "n":
            left, far, low, high = device(cell, "n", w, l, gate, oy + frame["top_n"], True)
            contact(cell, gate, l, low, -1, gate - 0.11)
            drain, start = left, high
        else:
            left, far, low, high = device(cell, "p", w, l, gate, oy + frame["bottom_p"])
            contact(cell, gate, l, high, 1, gate - 0.11)
            drain, start = left, low
        if nets[0].startswith("o"):
            # beside the restore drain in the same row, so o never enters the channel here
            middle = high - 0.15 if kind == "n" else low + 0.15
            box(cell, METAL1, ox + frame["o"] - 0.08, middle - 0.11, drain + 0.08, middle + 0.11)
            continue
        box(cell, METAL1, drain - 0.08, min(start, lane), drain + 0.08, max(start, lane))
        stack(cell, drain, lane, 1, 2)


def vco(layout):
    local = read_schematic(VCO_SCHEMATIC, "vco_stage")
    inner = {name: device for name, device in local.items() if name not in STAGE_UNITS}
    devices = read_schematic(VCO_SCHEMATIC, "vco")
    resets = [name for name in devices if re.fullmatch(r"XM[ro]\d", name)]
    reset = {kind: max(max(devices[name][2]["w"], 0.3) for name in resets if devices[name][0][-4] == kind)
             for kind in "np"}
    stage, exits, frame = stage_cell(layout, inner, reset)

    # stage copies and their nets
    cell = layout.create_cell("vco")
    ports = open(VCO_SCHEMATIC).read().split(".subckt vco_stage ")[1].split("\n")[0].split()
    blocks = {}
    for line in open(VCO_SCHEMATIC):
        fields = line.split()
        if fields[:1] and fields[0] in STAGES:
            nets = dict(zip(ports, fields[1:-1]))
            nets.update({net: net if net in ("en", "enb") else f"{fields[0]}.{net}"
                         for _, net in exits if net not in nets})
            blocks[fields[0]] = block(stage, exits, nets)
    inside = [f"{name}.{device}" for name in STAGES for device in inner] + resets

    # unit rows centred under the ring
    ring = len(STAGES) * (blocks["X1"].width + 2 * blocks["X1"].margin)
    parts = Counter(name for line in UNIT_ROWS for token in line.split() for name in expand(token))
    rows = [" ".join(FLOOR)]
    for line in reversed(UNIT_ROWS):
        flip, plan = line[:2] == "^ ", [name for token in line.split() for name in expand(token)]
        _, _, placed, _ = device_row(plan, devices, parts, UNIT_PLAN)
        middle = (ring - placed[-1][0] - placed[-1][1].width) / 2
        rows.insert(0, f"{'^ ' if flip else ''}@{middle:.3f} {line[2:] if flip else line}")
    floorplan = Floorplan(rows, VCO_PORTS, loop=[], far=[], turned=[], merged=[], equal=[], blocks=blocks)
    draw_rows(cell, devices, floorplan, inside)

    # reset devices into each stage's gap
    origins = sorted((inst.dcplx_trans.disp.x, inst.dcplx_trans.disp.y) for inst in cell.each_inst()
                     if inst.cell_index == stage.cell_index())
    where = dict(zip(FLOOR, origins))
    for name in STAGES:
        reset_devices(cell, devices, where[name], name[1:], frame)

    # ring hops on Metal5. Hops that overlap take levels apart, since a neighbouring q couples
    # straight into the load of this one. The third level, which the long hop back takes, lies
    # above the channel and below C_L.
    lane_o, lane_c = frame["lanes"]
    levels, hops = [], []
    for number, source in enumerate(STAGES):
        target = STAGES[(number + 1) % len(STAGES)]
        start, end = where[source][0] + frame["q"], where[target][0] + frame["g"]
        span = (min(start, end) - 1.0, max(start, end) + 1.0)
        level = next((n for n, taken in enumerate(levels) if all(span[1] < a or b < span[0] for a, b in taken)),
                     len(levels))
        levels[level:level + 1] = [(levels[level] if level < len(levels) else []) + [span]]
        hops.append((level, source, start, end))
    heights = [frame["top_n"] - 0.4, 0.6, frame["bottom_p"] + 0.6]
    if len(levels) > len(heights):
        raise ValueError(f"vco: {len(levels)} levels of ring hops, room for {len(heights)}")
    for level, source, start, end in hops:
        y = where[source][1] + heights[level]
        target = STAGES[(STAGES.index(source) + 1) % len(STAGES)]
        for at, stage_y in ((start, where[source][1] + lane_c), (end, where[target][1] + lane_o)):
            box(cell, METAL4, at - 0.1, min(y, stage_y) - 0.145, at + 0.1, max(y, stage_y) + 0.145)
        lane(cell, METAL5, start, end, y)
        for at in (start, end):
            box(cell, VIA4, at - VIA / 2, y - VIA / 2, at + VIA / 2, y + VIA / 2)
    return cell


# MAIN
for draw in (rarray, bias, vco):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    save(layout, draw(layout))
