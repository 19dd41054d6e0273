import klayout.db as db

output = globals().get("output", "build/gds/vco_core.gds")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vco_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
PINS = {"m4": (50, 2), "m5": (67, 2)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
layer.update({name + "pin": layout.layer(*number) for name, number in PINS.items()})

PITCH = 0.7
TRACK = 1.0
PAD = 0.4
WIRE = 0.3
SLOT_GAP = 0.8


def nm(value):
    return int(round(value * 200)) * 5


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(name, x, y, side):
    rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(level, x, y, skip=None):
    metals = ["m1", "m2", "m3", "m4", "m5"]
    square(f"via{level}", x, y, 0.19)
    for metal in metals[level - 1:level + 1]:
        if metal != skip:
            square(metal, x, y, 0.3 if metal == "m1" else PAD)


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def device(name, params, x, y):
    cell = pcell(name, params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
    return cell


def shapes(cell, name):
    boxes = {(round(s.dbbox().left, 3), round(s.dbbox().bottom, 3), round(s.dbbox().right, 3), round(s.dbbox().top, 3))
             for s in cell.shapes(layout.layer(*LAYERS[name])).each()}
    return sorted(boxes)


# rows of devices, each with its own routing channel
class Row:
    def __init__(self, y, channel="up"):
        self.y = y
        self.channel = channel
        self.x = 0.0
        self.stubs = []
        self.height = 0.0
        self.islands = []

    def stub(self, net, x, y, start="m2"):
        if start == "m1":
            via(1, x, y)
        if start in ("m1", "m2"):
            via(2, x, y)
        self.stubs.append((net, x, y))

    def mos(self, kind, w, l, ng, drain, gate, source):
        cell = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        strips = [box for box in shapes(cell, "m1") if box[1] == 0.0]
        gates = shapes(cell, "poly")
        width = max(box[2] for box in shapes(cell, "activ"))
        finger = w / ng
        span = max(width, 2 * PITCH + PAD)
        left = self.x
        origin = left + (span - width) / 2
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(origin), nm(self.y))))
        y = self.y
        xs, xg, xd = left + PAD / 2, left + span / 2, left + span - PAD / 2

        # source and drain bars
        bars = {0: (source, y + 0.2, xs), 1: (drain, y + finger - 0.2, xd)}
        for parity, (net, ybar, xstub) in bars.items():
            centres = [origin + (box[0] + box[2]) / 2 for index, box in enumerate(strips) if index % 2 == parity]
            for xc in centres:
                via(1, xc, ybar)
            rect("m2", min(centres + [xstub]) - PAD / 2, ybar - PAD / 2, max(centres + [xstub]) + PAD / 2, ybar + PAD / 2)
            self.stub(net, xstub, ybar)

        # gate bar
        yc = y + finger + 0.45
        centres = [origin + (box[0] + box[2]) / 2 for box in gates]
        rect("poly", min(origin + gates[0][0], centres[0] - 0.15), y + finger + 0.1,
             max(origin + gates[-1][2], centres[-1] + 0.15), y + finger + 0.7)
        for xc in centres:
            square("cont", xc, yc, 0.16)
        rect("m1", min(centres + [xg]) - 0.15, yc - 0.15, max(centres + [xg]) + 0.15, yc + 0.15)
        self.stub(gate, xg, yc, start="m1")

        self.x = left + span + SLOT_GAP
        self.height = max(self.height, finger + 0.7)
        return left, left + span

    def tap(self, net, x1, x2, well):
        # tap strip below the row, its stub at the left end
        y = self.y - 1.35
        rect("activ", x1, y - 0.25, x2, y + 0.25)
        if well == "p":
            rect("psd", x1 - 0.1, y - 0.35, x2 + 0.1, y + 0.35)
        count = int((x2 - x1 - 0.41) / 0.5)
        for index in range(count + 1):
            square("cont", x1 + 0.15 + 0.08 + index * 0.5, y, 0.16)
        rect("m1", x1 + 0.05, y - 0.15, x2 - 0.05, y + 0.15)
        self.stub(net, x1 + 0.3, y, start="m1")

    def island(self, net, items, kind="p"):
        # an nwell (or substrate strip) holding a group of devices and its own tap
        start = self.x
        self.x += 1.0
        for item in items:
            self.mos(*item)
        end = self.x - SLOT_GAP
        self.tap(net, start, end, "n" if kind == "p" else "p")
        if kind == "p":
            rect("nwell", start - 0.45, self.y - 2.0, end + 0.45, self.y + max(item[1] / item[3] for item in items) + 0.31)
        self.x = end + (3.2 if kind == "p" else SLOT_GAP)
        return start, end

    def resistor(self, w, l, count, ends):
        # series segments joined head to head, one dummy segment at each end
        heads = []
        left = self.x
        for _ in range(count + 2):
            x = self.x
            device("rppd", {"w": f"{w}u", "l": f"{l}u"}, x, self.y)
            heads.append((x, self.y - 0.28, self.y + l + 0.28))
            self.x += w + 1.2
        for index in range(1, count):
            x1 = heads[index][0]
            x2 = heads[index + 1][0] + w
            yh = heads[index][2] if index % 2 else heads[index][1]
            rect("m1", x1 + 0.02, yh - 0.15, x2 - 0.02, yh + 0.15)
        first, last = heads[1], heads[count]
        self.stub(ends[0], first[0] + w / 2, first[1], start="m1")
        self.stub(ends[1], last[0] + w / 2, last[2] if count % 2 else last[1], start="m1")
        for dummy in (heads[0], heads[-1]):
            self.stub("VSS", dummy[0] + 0.4, dummy[1], start="m1")
            self.stub("VSS", dummy[0] + w - 0.4, dummy[2], start="m1")
        self.x -= 1.2
        self.tap("VSS", left - PITCH, self.x, "p")
        self.height = max(self.height, l + 0.5)
        self.x += SLOT_GAP

    def mim(self, side, net, bottom="VSS"):
        # top plate to a landing beside the plate, bottom plate straight down
        x, y = self.x + 0.6, self.y + (0.0 if self.channel == "up" else 3.0) + 0.6
        device("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
        plate = (x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
        blocked.append(plate)
        xc = x + side / 2
        if self.channel == "up":
            yt, yv = plate[3] + 1.0, plate[3] + 2.2
            rect("tm1", xc - 0.82, y + side - 1.6, xc + 0.82, yt + 0.82)
            yb = plate[3] - 0.4
        else:
            yt, yv = plate[1] - 1.0, plate[1] - 2.2
            rect("tm1", xc - 0.82, yt - 0.82, xc + 0.82, y + 1.6)
            yb = plate[1] + 0.4
        square("topvia1", xc, yt, 0.42)
        rect("m5", xc - 0.4, min(yt, yv) - 0.4, xc + 0.4, max(yt, yv) + 0.4)
        blocked.append((xc - 0.4, min(yt, yv) - 0.4, xc + 0.4, max(yt, yv) + 0.4))
        via(4, xc, yv)
        via(3, xc, yv)
        self.stubs.append((net, xc, yv))
        xb = plate[0] + 0.5
        via(4, xb, yb)
        via(3, xb, yb)
        self.stubs.append((bottom, xb, yb))
        self.x = plate[2] + 1.0
        self.height = max(self.height, side + 4.2)


blocked = []

# ring nodes take the tracks nearest the devices, for the shortest stubs
RING = ["ringn", "ringp", "p1", "n1", "p2", "n2", "p3", "n3"]


def channel(row, base):
    # one m4 track a net, m3 stubs from every terminal to it
    nets = []
    for net, _, _ in row.stubs:
        if net not in nets:
            nets.append(net)
    nets.sort(key=lambda net: net not in RING)
    sign = 1 if row.channel == "up" else -1
    tracks = {net: base + sign * (0.5 + index * TRACK) for index, net in enumerate(nets)}
    for net, x, y in row.stubs:
        rect("m3", x - WIRE / 2, min(y, tracks[net]), x + WIRE / 2, max(y, tracks[net]))
        via(3, x, tracks[net], skip="m4")
    spans = {net: [x for n, x, _ in row.stubs if n == net] for net in nets}
    return tracks, spans


# nets of the delay cells, in ring order
STAGES = {1: ("ringn", "ringp", "p1", "n1"), 2: ("p1", "n1", "p2", "n2"),
          3: ("p2", "n2", "p3", "n3"), 4: ("p3", "n3", "ringp", "ringn")}
CENTRE = 34.0
NMOS_WIDTH = 26.24
PMOS_WIDTH = 15.8
WELL_GAP = 3.2
STAGE_GAP = 2.0
LOAD_PITCH = 11.0
LOAD_SIDE = 5.5
RING_LOAD_SIDE = 4.2
ROW_GAP = 2.6

rows = []


def new_row(channel="up"):
    if rows:
        previous = rows[-1]
        y = previous.channel_top + ROW_GAP
    else:
        y = 0.0
    row = Row(y, channel)
    rows.append(row)
    return row


def close(row):
    if row.channel == "up":
        base = row.y + row.height + 0.6
        row.channel_base = base
        count = len({net for net, _, _ in row.stubs})
        row.channel_top = base + 0.5 + count * TRACK


# bias mims
row = new_row()
row.x = 4.0
for side, net, bottom in ((30, "vcl", "VSS"), (20, "vbn", "VSS"), (36.5, "gcl", "vcl")):
    row.mim(side, net, bottom)
close(row)

# op-amp and bias nmos
row = new_row()
row.x = 1.0
start = row.x
for name in ("vi", "sw"):
    out = "vp" if name == "vi" else "gcl"
    row.mos("nmos", 4, 1, 1, "VSS", "VSS", "VSS")
    row.mos("nmos", 4, 1, 1, f"{name}_m1", f"{name}_m1", "VSS")
    row.mos("nmos", 4, 1, 1, f"{name}_m2", f"{name}_m2", "VSS")
    row.mos("nmos", 4, 1, 1, f"{name}_fold", f"{name}_m1", "VSS")
    row.mos("nmos", 4, 1, 1, out, f"{name}_m2", "VSS")
row.mos("nmos", 4, 1, 1, "VSS", "VSS", "VSS")
row.mos("nmos", 2, 0.5, 1, "vbn", "vbn", "VSS")
row.mos("nmos", 26, 0.5, 4, "replica", "replica", "vcl")
row.mos("nmos", 16, 0.5, 4, "vcl", "gcl", "VSS")
row.mos("nmos", 2, 0.5, 1, "VSS", "VSS", "VSS")
row.tap("VSS", start - 1.0, row.x - SLOT_GAP + 0.2, "p")
close(row)

# op-amp and bias pmos, each bulk its own well
row = new_row()
row.x = 1.0
row.island("VDD", [("pmos", 16, 1, 4, "vi_cs", "ib", "VDD"), ("pmos", 8, 1, 2, "vi_fold", "vi_fold", "VDD"),
                   ("pmos", 8, 1, 2, "vp", "vi_fold", "VDD"), ("pmos", 8, 1, 2, "sw_cs", "ib", "VDD"),
                   ("pmos", 8, 1, 2, "sw_fold", "sw_fold", "VDD"), ("pmos", 8, 1, 2, "gcl", "sw_fold", "VDD"),
                   ("pmos", 10, 1, 2, "bnt", "vp", "VDD")])
row.island("vi_cs", [("pmos", 20, 0.5, 4, "vi_m1", "vctl", "vi_cs"), ("pmos", 20, 0.5, 4, "vi_m2", "vifb", "vi_cs")])
row.island("sw_cs", [("pmos", 20, 0.5, 4, "sw_m1", "vsw", "sw_cs"), ("pmos", 20, 0.5, 4, "sw_m2", "clampfb", "sw_cs")])
row.island("csvi", [("pmos", 2, 0.13, 1, "sense", "VSS", "csvi")])
row.island("bnt", [("pmos", 2, 0.13, 1, "vbn", "VSS", "bnt")])
row.island("csrep", [("pmos", 2, 0.13, 1, "replica", "VSS", "csrep")])
close(row)

# rvi
row = new_row()
row.x = 2.0
row.resistor(2, 11, 7, ("sense", "VSS"))
close(row)

# unit pmos array: stage tails, v-to-i, replica tail, pump reference, bias diode
QUAD = {0: "t1", 1: "t2", 2: "t3", 3: "t4", 5: "vi", 7: "rt", 9: "t4", 10: "t3", 11: "t2", 12: "t1"}
PAIRED = {4: ("t1", "t2"), 6: ("icp", "ib"), 8: ("t3", "t4")}
first = [None] * 27
for position, group in QUAD.items():
    first[position] = first[26 - position] = group
for position, (left, right) in PAIRED.items():
    first[position], first[26 - position] = left, right
second = list(reversed(first))
first[13], second[13] = "vi", "rt"
UNIT = {"t1": ("cs1", "vp"), "t2": ("cs2", "vp"), "t3": ("cs3", "vp"), "t4": ("cs4", "vp"),
        "vi": ("csvi", "vp"), "rt": ("csrep", "vp"), "icp": ("icp", "vp"), "ib": ("ib", "ib")}
for sequence in (first, second):
    row = new_row()
    row.x = 1.0
    units = [("pmos", 4, 1, 1, "VDD", "VDD", "VDD")]
    units += [("pmos", 4, 1, 1, *UNIT[group], "VDD") for group in sequence]
    units += [("pmos", 4, 1, 1, "VDD", "VDD", "VDD")]
    row.island("VDD", units)
    close(row)

# delay cells around the load array
# Stages 1 and 4 stand above the array and 2 and 3 below it, so every stage drives its
# neighbour across one side of the array and no ring wire runs past a third stage.
def sinks_and_clamps(row, stage):
    outp, outn = STAGES[stage][2:]
    row.mos("nmos", 2, 0.5, 1, "VSS", "VSS", "VSS")
    for side in (outn, outp, outp, outn):
        row.mos("nmos", 2, 0.5, 1, side, "vbn", "VSS")
    for side in (outn, outp, outp, outn):
        row.mos("nmos", 13, 0.5, 2, side, side, "vcl")
    row.mos("nmos", 2, 0.5, 1, "VSS", "VSS", "VSS")


def pair(row, stage):
    inp, inn, outp, outn = STAGES[stage]
    cs = f"cs{stage}"
    gates = {outn: inp, outp: inn}
    units = [("pmos", 4, 0.13, 1, cs, cs, cs)]
    units += [("pmos", 4, 0.13, 1, side, gates[side], cs) for side in (outn, outp, outp, outn)]
    units += [("pmos", 4, 0.13, 1, cs, cs, cs)]
    row.island(cs, units)


def nmos_row(left, right):
    row = new_row()
    row.x = CENTRE - NMOS_WIDTH - STAGE_GAP / 2
    sinks_and_clamps(row, left)
    row.x = CENTRE + STAGE_GAP / 2
    sinks_and_clamps(row, right)
    row.tap("VSS", CENTRE - NMOS_WIDTH - STAGE_GAP / 2 - 1.0, row.x - SLOT_GAP + 0.2, "p")
    close(row)


def pmos_row(left, right):
    row = new_row()
    row.x = CENTRE - PMOS_WIDTH - WELL_GAP / 2
    pair(row, left)
    row.x = CENTRE + WELL_GAP / 2
    pair(row, right)
    close(row)


def load_row(row, nets):
    for column, net in enumerate(nets):
        row.x = CENTRE - (3 * LOAD_PITCH + LOAD_SIDE + 1.2) / 2 + column * LOAD_PITCH
        row.mim(LOAD_SIDE if net not in ("ringp", "ringn") else RING_LOAD_SIDE, net)


nmos_row(2, 3)
pmos_row(2, 3)

# ring loads, 2 by 4
# Each pair sits on the side of the array where its wire runs: the ring nodes between the
# upper stages in the upper row, p2 and n2 in the lower, p1, n1, p3 and n3 at the ends.
UPPER = ["p1", "ringp", "ringn", "p3"]
LOWER = ["n1", "p2", "n2", "n3"]
previous = rows[-1]
lower = Row(previous.channel_top + 0.5 + 5 * TRACK + 1.0, "down")
load_row(lower, LOWER)
lower.channel_base = lower.y
lower.channel_top = lower.y + 3.0 + LOAD_SIDE + 1.2
rows.append(lower)
upper = Row(lower.channel_top + 1.0, "up")
load_row(upper, UPPER)
rows.append(upper)
close(upper)

pmos_row(1, 4)
nmos_row(1, 4)

# tracks, then an m5 spine for every net that spans channels
channels = []
for row in rows:
    tracks, spans = channel(row, row.channel_base)
    channels.append((tracks, spans))

nets = {}
for tracks, spans in channels:
    for net in tracks:
        nets.setdefault(net, []).append((tracks[net], spans[net]))

spines = []


def free(x, y1, y2):
    for bx1, by1, bx2, by2 in blocked:
        if by1 - 1.0 < y2 and y1 < by2 + 1.0 and bx1 - 0.8 < x < bx2 + 0.8:
            return False
    return all(abs(x - sx) >= TRACK or sy2 < y1 - 0.5 or y2 < sy1 - 0.5 for sx, sy1, sy2 in spines)


spine_x = {}
for net, places in nets.items():
    if len(places) < 2:
        continue
    y1 = min(y for y, _ in places)
    y2 = max(y for y, _ in places)
    xs = [x for _, span in places for x in span]
    candidates = [nm(min(xs) - 10 + step * 0.35) / 1000 for step in range(int((max(xs) - min(xs) + 20) / 0.35))]
    candidates = [x for x in candidates if free(x, y1, y2)]
    if not candidates:
        raise RuntimeError(f"no room for the spine of {net}")
    x = min(candidates, key=lambda x: sum(max(span + [x]) - min(span + [x]) for _, span in places))
    spines.append((x, y1, y2))
    spine_x[net] = x
    rect("m5", x - WIRE / 2, y1, x + WIRE / 2, y2)
    for y, _ in places:
        via(4, x, y, skip="m4")

for net, places in nets.items():
    for y, span in places:
        xs = span + ([spine_x[net]] if net in spine_x else [])
        grow = max(PAD / 2, (1.0 - max(xs) + min(xs)) / 2)
        rect("m4", min(xs) - grow, y - WIRE / 2, max(xs) + grow, y + WIRE / 2)

# ports and probed nets
LABELS = ["VDD", "VSS", "vctl", "vsw", "ib", "ringp", "ringn", "icp", "sense", "vifb", "replica", "clampfb",
          "vp", "vcl", "vbn", "cs1", "cs2", "cs3", "cs4"]
for net in LABELS:
    if net in spine_x:
        x, y = spine_x[net], nets[net][0][0]
        name = "m5pin"
    else:
        y, span = nets[net][0]
        x, name = span[0], "m4pin"
    square(name, x, y, WIRE)
    top.shapes(layer[name]).insert(db.Text(net, db.Trans(nm(x), nm(y))))

layout.write(output)
