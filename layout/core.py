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
        "XRt1-3 XRrc XRgc XRd1-5 XCrc+XCc+XCgc",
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
# Each stage holds its cascodes, switches, restore and C_L, and the five are copies of one cell,
# so every ring node and phase sees the same wiring. The starve units of all five stages stand in
# two rows beside the local diode, all in one orientation.
VCO_SCHEMATIC = "spice/vco.spice"
STAGE = Floorplan(
    rows=[
        ">vdda >vss >vbp >vbnl >vbpc >vbnc >sp1 >sn1 >g >q >c >o >ph",
        "XMnc XMnw XMnd XMbn XMrt XMrn XMqn XMhn",
        "^ XMpc XMpw XMpd XMbp XMrs XMrp XMqp XMhp",
        "XCl",
    ],
    ports=[],
    loop=["c", "o"],   # the ramp node and the starved restore output
    far=[],
    turned=["XMrt", "XMrs"],   # the restore output meets the next gates between the rows
    merged=["o"],
    equal=[],
    blocks={},
)
# The cascodes stay in the stages, since the switch nodes follow the ramp near mid-rail and any
# wire on them adds to C_L by an amount that depends on the supply.
STAGE_UNITS = ["XMp", "XMn"]   # drawn with the local diode
UNIT_ROWS = [
    "- Xbias.XMlnc Xbias.XMln X1-5.XMn - | Xbias.XMgn Xbias.XMhn",
    "^ - Xbias.XMlpc Xbias.XMlp X1-5.XMp - | Xbias.XMhp Xbias.XMgp",
]
VCO_PORTS = ["vdda", "vss", "en", "vbp", "vbn", "ph1", "ph2", "ph3", "ph4", "ph5"]
STAGES = [f"X{n}" for n in range(1, 6)]


def vco(layout):
    stage = layout.create_cell("vco_stage")
    local = read_schematic(VCO_SCHEMATIC, "vco_stage")
    inner = {name: device for name, device in local.items() if name not in STAGE_UNITS}
    rows = draw_rows(stage, inner, STAGE)
    exits = [(x + element.pins[0][0], element.pins[0][2]) for x, element in rows[0][2]]

    # stage copies and their nets
    cell = layout.create_cell("vco")
    devices = read_schematic(VCO_SCHEMATIC, "vco")
    ports = open(VCO_SCHEMATIC).read().split(".subckt vco_stage ")[1].split("\n")[0].split()
    blocks = {}
    for line in open(VCO_SCHEMATIC):
        fields = line.split()
        if fields[:1] and fields[0] in STAGES:
            nets = dict(zip(ports, fields[1:-1]))
            nets.update({net: f"{fields[0]}.{net}" for _, net in exits if net not in nets})
            blocks[fields[0]] = block(stage, exits, nets)
    inside = [f"{name}.{device}" for name in STAGES for device in inner]

    # reset devices, each drain under its own stage's lead
    pin_x = {}
    for number, name in enumerate(STAGES):
        element = blocks[name]
        for dx, _, net, _ in element.pins:
            pin_x[net] = number * (element.width + 2 * element.margin) + dx
    reset = {"n": [], "p": []}
    for name in sorted(devices, key=lambda name: pin_x.get(devices[name][1][0], 0)):
        model, nets, params = devices[name]
        if re.fullmatch(r"XM[ro]\d", name):
            left = pin_x[nets[0]] - (params["l"] + 0.68 - 0.15)
            reset[model[-4]] += [f"@{left:.3f}", name, "|"]
    rows = [" ".join(["^ XMen"] + reset["n"]), " ".join(["^ XMep"] + reset["p"]), " ".join(STAGES)]

    # unit rows centred under the ring, so that the sp and sn leads of the outer stages are alike
    ring = len(STAGES) * (blocks["X1"].width + 2 * blocks["X1"].margin)
    parts = Counter(name for line in UNIT_ROWS for token in line.split() for name in expand(token))
    for line in reversed(UNIT_ROWS):
        flip, plan = line[:2] == "^ ", [name for token in line.split() for name in expand(token)]
        _, _, placed, _ = device_row(plan, devices, parts, STAGE)
        middle = (ring - placed[-1][0] - placed[-1][1].width) / 2
        rows.insert(0, f"{'^ ' if flip else ''}@{middle:.3f} {line[2:] if flip else line}")

    ring_nets = [f"q{n}" for n in range(1, 6)]
    nodes = [f"{kind}{n}" for kind in "co" for n in range(1, 6)]
    floorplan = Floorplan(rows, VCO_PORTS, loop=nodes + ring_nets, far=[], turned=[], merged=nodes, equal=[ring_nets],
                          blocks=blocks)
    draw_rows(cell, devices, floorplan, inside)
    return cell


# MAIN
for draw in (rarray, bias, vco):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    save(layout, draw(layout))
