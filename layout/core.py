import os

import klayout.db as db
import klayout.lay as lay

KIT = "SG13_dev"
LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
OUT = "build/layout"
IMAGES = "doc"

METAL1, METAL2, VIA1 = (8, 0), (10, 0), (19, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25)}
VIA = 0.19
TRACK = 0.3   # Metal2 track width, 0.055 um around Via1
TRACK_PITCH = 0.6
GAP = 0.3     # end to end on one track


# SHARED
def place(cell, device, params, x, y):
    variant = cell.layout().create_cell(device, KIT, params)
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))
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
# the divider. The odd D and T counts leave D3 and T1 as the one pair that is not
# point-symmetric about the centre.
PLAN = [
    "D11 T9 D10 Q2 T2 D9 T1 T6 Q1 D8 T5 D7",
    "D1  T8 D2  P1 T7 D3 D4 T3 P2 D5 T4 D6",
]
STRINGS = {"D": ("rd_top", "csense"), "P": ("vdda", "x"), "Q": ("vdda", "x"), "T": ("vdda", "div_bot")}
TAPS = {"T3": "v23"}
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


# MAIN
for draw in (rarray,):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    save(layout, draw(layout))
