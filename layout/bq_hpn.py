# ==============================================================================
# bq_hpn.py    drawn core of section 2, written with klayout.db
# ==============================================================================
import math
import os
from collections import defaultdict

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

# ---- layers ------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# ---- rules and pitches, nm ------------------------------------------------------
SD = 340          # source or drain strip between gates
GAP = 420         # diffusion break
RING = 410        # tap ring width
INSET = 400       # ring to diffusion
PAD = 250         # diffusion to gate contact
TRACK = 300       # channel track width
PITCH = 560       # channel track pitch
SPINE = 400       # vertical trunk width
SPINE_PITCH = 800
MARGIN = 300
WIDEST = 20.0     # um of one finger
SEGMENT = 20.0    # um of one resistor segment
HEAD = 2160       # resistor contact head
RES_PITCH = 750
SHELF_GAP = 1700  # between bands of a shelf, so n-wells keep 1.27 um apart

# Nets in antiphase never run on neighbouring tracks or trunks. The OTA's
# PMOS diode nodes d1 and d2 side by side coupled 71 fF, a Miller load across
# the mirror. Its inputs inp and inn side by side coupled each z node to vg,
# which moved vg and with it every OTA's reference.
ANTIPHASE = {frozenset(("d1", "d2")), frozenset(("inp", "inn"))}


def nm(um):
    return int(round(um * 200)) * 5


# ---- schematic sizes --------------------------------------------------------------
def evaluate(text, env):
    text = text.strip().strip("{}")
    return eval(text, {"max": max, "min": min, "sqrt": math.sqrt}, env)


def read_cell(path, name, **overrides):
    """Devices of one subcircuit: name -> (model, nets, w, l, m, parameters)."""
    lines, body = [], False
    for raw in open(os.path.join(ROOT, path)):
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt") and line.split()[1] == name:
            body = True
            words = line.split()
            env = {}
            for word in words[2:]:
                if "=" in word:
                    key, value = word.split("=")
                    env[key] = float(value)
            env.update(overrides)
            continue
        if body and line.lower().startswith(".ends"):
            break
        if body and line and not line.startswith("*"):
            lines.append(line)
    devices = {}
    for line in lines:
        if line.startswith(".param"):
            key, value = line[6:].split("=", 1)
            env[key.strip()] = evaluate(value, env)
            continue
        words = line.split()
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        values = {k: evaluate(v, env) for k, v in params.items()}
        devices[words[0]] = (plain[-1], plain[:-1], values.get("w", 0),
                             values.get("l", 0), int(round(values.get("m", 1))), values)
    return devices


# ---- drawing sheet ------------------------------------------------------------------
class Sheet:
    def __init__(self):
        self.regions = defaultdict(db.Region)
        self.texts = []

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def frame(self, layer, x1, y1, x2, y2, inset):
        outer = db.Region(db.Box(x1, y1, x2, y2))
        self.regions[layer].insert(outer - db.Region(db.Box(x1 + inset, y1 + inset, x2 - inset, y2 - inset)))

    def label(self, layer, x, y, text):
        self.texts.append((layer, x, y, text))

    def cuts(self, layer, x, y1, y2, size, space):
        """A column of square cuts centred on x inside y1..y2."""
        count = max(1, (y2 - y1 - size) // (size + space) + 1)
        start = (y1 + y2 - count * size - (count - 1) * space) // 2
        start -= start % 5
        for i in range(count):
            y = start + i * (size + space)
            self.box(layer, x - size // 2, y, x + size // 2, y + size)
        return start, start + count * size + (count - 1) * space

    def via1(self, x, y):
        self.centred("via1", x, y, 75, 75)
        self.centred("m1", x, y, 130, 160)
        self.centred("m2", x, y, 160, 130)

    def via2(self, x, y):
        self.centred("via2", x, y, 100, 100)
        self.centred("m2", x, y, 185, 140)
        self.centred("m3", x, y, 165, 185)

    def via3(self, x, y):
        self.centred("via3", x, y, 100, 100)
        self.centred("m3", x, y, 160, 190)
        self.centred("m4", x, y, 165, 165)

    def place(self, other, dx, dy, mirror=False):
        """Copy another sheet, mirrored about y = 0 first if asked."""
        move = db.Trans(0, mirror, dx, dy)
        for layer, region in other.regions.items():
            self.regions[layer].insert(region.transformed(move))

    def write(self, layout, cell):
        for layer, region in self.regions.items():
            region = region.merged()
            if layer in ("npc", "nsdm", "psdm", "lvtn", "nwell"):
                region = region.sized(200).sized(-200)
            cell.shapes(layout.layer(*LAYERS[layer])).insert(region)
        for layer, x, y, text in self.texts:
            cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, x, y))


# ---- MOS rows with their tap ring -------------------------------------------------------
class Band:
    """Devices in their own tap ring. Terminals leave on met1, down to the
    shelf's lower channel or up to its upper one."""

    kind, inset, fingers = "n", INSET, []

    def inside(self):
        return self.measure()[1] + 2 * self.inset

    def place(self, sheet, x0, ring_y, sd_track, gate_track, uses):
        width, tall, down, up = self.measure()
        inner_y = ring_y + RING
        base = inner_y + self.inset
        inner_top = base + tall + self.inset
        ring_top = inner_top + RING
        ring_x = x0
        inner_x = ring_x + RING
        inner_right = inner_x + self.inset + width + self.inset
        self.right = inner_right + RING
        self.uses = uses

        # terminals leave on met1 to their tracks
        for x, y, net, down in self.body(sheet, inner_x + self.inset, base):
            track = sd_track[net] if down else gate_track[net]
            sheet.box("m1", x - 130, min(y, track - 160), x + 130, max(y, track + 160))
            sheet.via1(x, track)
            self.uses[track].append(x)

        # tap ring, joined on its left side
        for x1, y1, x2, y2 in ((ring_x, ring_y, self.right, inner_y),
                               (ring_x, inner_top, self.right, ring_top),
                               (ring_x, ring_y, inner_x, ring_top),
                               (inner_right, ring_y, self.right, ring_top)):
            sheet.box("tap", x1, y1, x2, y2)
            sheet.box("li", x1, y1, x2, y2)
        for y in range(inner_y + 200, inner_top - 400, 340):
            sheet.centred("licon", ring_x + RING // 2, y, 85, 85)
        for x in range(inner_x + 200, inner_right - 400, 340):
            sheet.centred("licon", x, ring_y + RING // 2, 85, 85)
            sheet.centred("licon", x, inner_top + RING // 2, 85, 85)
        low, high = sheet.cuts("mcon", ring_x + RING // 2, inner_y, inner_top, 170, 190)
        track = sd_track[self.bulk]
        sheet.box("m1", ring_x + RING // 2 - 130, track - 160, ring_x + RING // 2 + 130, high + 60)
        sheet.via1(ring_x + RING // 2, track)
        self.uses[track].append(ring_x + RING // 2)

        # implants, threshold and well
        ring_implant, body_implant = ("psdm", "nsdm") if self.kind == "n" else ("nsdm", "psdm")
        sheet.frame(ring_implant, ring_x - 130, ring_y - 130, self.right + 130, ring_top + 130, RING + 260)
        if self.fingers:
            sheet.box(body_implant, inner_x + 130, inner_y + 130, inner_right - 130, inner_top - 130)
            sheet.box("lvtn", inner_x + 130, inner_y + 130, inner_right - 130, inner_top - 130)
        if self.kind == "p":
            sheet.box("nwell", ring_x - 200, ring_y - 200, self.right + 200, ring_top + 200)


class Row(Band):
    """MOS fingers on one line, sharing diffusion where nets allow, with
    shorted dummies at both ends."""

    def __init__(self, devices, order, kind, bulk, dummies=True, halves=()):
        self.kind, self.bulk = kind, bulk
        self.fingers = []
        for name in order:
            model, nets, w, l, m, _ = devices[name]
            if name in halves:
                w /= 2
            # split wide fingers to keep every diffusion within 15 um of the ring
            parts = math.ceil(w / WIDEST)
            for part in range(parts):
                self.fingers.append((name, nets[0], nets[1], nets[2], nm(w / parts), nm(l)))
            assert nets[3] == bulk, (name, nets[3], bulk)
        self.dummies = dummies

    def strips(self):
        """Strips as (x, net, w), gates as (x, l, net, w), islands as [x1, x2, w]."""
        strips, gates, islands = [], [], []
        x, previous, width = 0, None, None
        fingers = self.fingers
        if self.dummies:
            first, last = fingers[0], fingers[-1]
            fingers = [("dummy", None, None, None, first[4], first[5])] + fingers
            fingers += [("dummy", None, None, None, last[4], last[5])]
        for index, (name, drain, gate, source, w, l) in enumerate(fingers):
            following = fingers[index + 1] if index + 1 < len(fingers) else None
            if name == "dummy":
                left = right = gate = previous
            elif previous in (drain, source) and w == width:
                left, right = previous, (source if previous == drain else drain)
            elif following and following[0] != "dummy" and drain in (following[1], following[3]):
                left, right = source, drain
            elif following and following[0] != "dummy" and source in (following[1], following[3]):
                left, right = drain, source
            else:
                left, right = source, drain
            if index == 1 and self.dummies:
                strips[0] = (strips[0][0], left, w)
                strips[1] = (strips[1][0], left, w)
                gates[0] = (gates[0][0], gates[0][1], left, w)
                previous = left
            if previous != left or w != width:
                if previous is not None or strips:
                    islands[-1][1] = x
                    x += GAP
                islands.append([x, None, w])
                strips.append((x + SD // 2, left, w))
                x += SD
            gates.append((x, l, gate, w))
            x += l
            strips.append((x + SD // 2, right, w))
            x += SD
            previous, width = right, w
        islands[-1][1] = x
        return strips, gates, islands

    def measure(self):
        self.strips_, self.gates_, self.islands_ = self.strips()
        down = [n for _, n, _ in self.strips_]
        up = [g for _, _, g, _ in self.gates_]
        return self.islands_[-1][1], max(w for _, _, w in self.islands_) + PAD + 500, down, up

    def body(self, sheet, x0, y0):
        for left, right, w in self.islands_:
            sheet.box("diff", x0 + left, y0, x0 + right, y0 + w)

        # source and drain strips
        for x, net, w in self.strips_:
            x += x0
            low, high = sheet.cuts("licon", x, y0 + 80, y0 + w - 80, 170, 170)
            sheet.box("li", x - 85, low - 85, x + 85, high + 85)
            mlow, mhigh = sheet.cuts("mcon", x, low, high, 170, 190)
            sheet.box("m1", x - 130, mlow - 60, x + 130, mhigh + 60)
            yield x, mlow, net, True

        # gates, each with its own contact
        for x, l, net, w in self.gates_:
            x += x0
            centre = x + l // 10 * 5
            contact = y0 + w + PAD
            sheet.box("poly", x, y0 - 130, x + l, contact - 80)
            sheet.box("poly", min(x, centre - 135), contact - 80, max(x + l, centre + 135), contact + 250)
            sheet.centred("licon", centre, contact + 85, 85, 85)
            sheet.box("npc", centre - 185, contact - 100, centre + 185, contact + 270)
            sheet.box("li", centre - 85, contact - 85, centre + 85, contact + 255)
            sheet.centred("mcon", centre, contact + 85, 85, 85)
            sheet.box("m1", centre - 130, contact - 60, centre + 130, contact + 230)
            yield centre, contact + 85, net, False


class Resistors(Band):
    """High-value poly resistors as vertical segments of at most SEGMENT um,
    joined in series by li at alternate ends."""

    inset = 800

    def __init__(self, devices, order, bulk="vss"):
        self.bulk, self.items = bulk, []
        for name in order:
            model, nets, w, l, m, _ = devices[name]
            parts = math.ceil(l / SEGMENT)
            # Magic counts the marker's 80 nm reach into each head as length
            self.items.append((name, nets[0], nets[1], nm(w), nm(l / parts) - 160, parts))

    def measure(self):
        count = sum(item[5] for item in self.items)
        tall = max(item[4] for item in self.items) + 2 * HEAD
        down, up = [], []
        for name, a, b, w, l, parts in self.items:
            down.append(a)
            (up if parts % 2 else down).append(b)
        return count * RES_PITCH - (RES_PITCH - self.items[0][3]), tall, down, up

    def body(self, sheet, x0, y0):
        x = x0
        low, high = y0, y0
        for name, a, b, w, l, parts in self.items:
            for part in range(parts):
                bottom, top = y0 + HEAD, y0 + HEAD + l
                sheet.box("poly", x, y0, x + w, top + HEAD)
                sheet.box("polyres", x, bottom - 80, x + w, top + 80)
                for y in (y0, top):
                    centre = x + w // 10 * 5
                    sheet.box("licon", centre - 95, y + 80, centre + 95, y + HEAD - 80)
                    sheet.box("li", x, y, x + w, y + HEAD)
                # series joins at alternate ends
                if part + 1 < parts:
                    y = top if part % 2 == 0 else y0
                    sheet.box("li", x, y, x + RES_PITCH + w, y + HEAD)
                ends = [(x, y0, a)] if part == 0 else []
                if part == parts - 1:
                    ends.append((x, top if parts % 2 else y0, b))
                for ex, ey, net in ends:
                    centre = ex + w // 10 * 5
                    sheet.cuts("mcon", centre, ey + 80, ey + HEAD - 80, 170, 190)
                    sheet.box("m1", centre - 130, ey + 20, centre + 130, ey + HEAD - 20)
                    yield centre, ey + HEAD // 2, net, ey == y0
                high = max(high, top + HEAD)
                x += RES_PITCH
        right = x - RES_PITCH + self.items[-1][3]
        for layer, grow in (("rpm", 200), ("psdm", 125), ("npc", 95)):
            sheet.box(layer, x0 - grow, low - grow, right + grow, high + grow)


def apart(nets):
    """Track order with no antiphase pair side by side: the second net of a
    pair trades places with the net after it, or at the end the first with
    the net before it."""
    nets = list(nets)
    for i in range(len(nets) - 1):
        if frozenset(nets[i:i + 2]) in ANTIPHASE:
            j, k = (i + 1, i + 2) if i + 2 < len(nets) else (i, i - 1)
            if k >= 0:
                nets[j], nets[k] = nets[k], nets[j]
    return nets


class Shelf:
    """Bands side by side, sharing a channel of met2 tracks below and one
    above, one track a net."""

    def __init__(self, *bands):
        self.bands = bands
        self.fingers = [f for band in bands for f in band.fingers]

    def draw(self, sheet, x0, y0):
        down, up = [], []
        for band in self.bands:
            width, tall, below, above = band.measure()
            down += [band.bulk] + below
            up += above
        down, up = apart(dict.fromkeys(down)), apart(dict.fromkeys(up))
        sd_track = {n: y0 + MARGIN + TRACK // 2 + i * PITCH for i, n in enumerate(down)}
        ring_y = y0 + MARGIN + len(down) * PITCH + MARGIN
        ring_top = ring_y + 2 * RING + max(band.inside() for band in self.bands)
        gate_track = {n: ring_top + MARGIN + TRACK // 2 + i * PITCH for i, n in enumerate(up)}
        self.top = ring_top + MARGIN + len(up) * PITCH + MARGIN
        self.tracks = defaultdict(list)
        for net, y in list(sd_track.items()) + list(gate_track.items()):
            self.tracks[net].append(y)
        self.uses = defaultdict(list)
        x = x0
        for band in self.bands:
            band.place(sheet, x, ring_y, sd_track, gate_track, self.uses)
            x = band.right + SHELF_GAP
        self.right = x - SHELF_GAP


# ---- MIM capacitor unit ---------------------------------------------------------------
def mim(sheet, x, y, side):
    """Unit with its corner at x, y: capm over a met3 plate, and one met4
    strip on a column of vias down its middle. Magic counts met4 over the
    plate as wiring to the bottom plate, so the strip is kept narrow."""
    middle = x + side // 10 * 5
    sheet.box("capm", x, y, x + side, y + side)
    sheet.box("m3", x - 500, y - 500, x + side + 500, y + side + 500)
    sheet.box("m4", middle - 200, y + 50, middle + 200, y + side - 50)
    for cy in range(y + 600, y + side - 799, 2000):
        sheet.centred("via3", middle, cy + 100, 100, 100)
    return middle


# ---- cell assembly -----------------------------------------------------------------------
class Cell:
    """Shelves stacked upwards, one met3 trunk a net to their right, and MIM
    units right of the trunks."""

    def __init__(self, name, devices, ports):
        self.name, self.devices, self.ports = name, devices, ports
        self.sheet = Sheet()

    def build(self, rows, caps=(), labels=True):
        sheet = self.sheet
        rows = [row if isinstance(row, Shelf) else Shelf(row) for row in rows]
        y, right = 0, 0
        for row in rows:
            row.draw(sheet, 0, y)
            y = row.top
            right = max(right, row.right)
        height = y
        placed = defaultdict(int)
        for row in rows:
            for finger in row.fingers:
                placed[finger[0]] += finger[4] / self.devices[finger[0]][2] / 1000
        for name, (model, nets, w, l, m, _) in self.devices.items():
            if "fet" in model:
                assert abs(placed[name] - m) < 0.01 * m, (name, placed[name], m)
        tracks = defaultdict(list)
        for row in rows:
            for net, ys in row.tracks.items():
                for t in ys:
                    tracks[net].append((t, row.uses.get(t, [])))
        cap_nets = [self.devices[c][1][0] for c in caps]
        counts = defaultdict(int)
        for net, items in tracks.items():
            counts[net] += len(items)
        trunks = [n for n in tracks if counts[n] > 1 or n in self.ports or n in cap_nets]
        trunks = apart([n for n in trunks if n != "vss"]) + ["vss"]
        x_trunk = {n: right + 1000 + i * SPINE_PITCH for i, n in enumerate(trunks)}
        self.width = right + 1000 + len(trunks) * SPINE_PITCH

        # caps beside the trunks, bottom plates on the vss trunk
        cap_x = self.width + 1500
        cap_y = 1000
        cap_taps = defaultdict(list)
        for name in caps:
            model, nets, w, l, m, _ = self.devices[name]
            side = nm(w)
            middle = mim(sheet, cap_x, cap_y, side)
            sheet.box("m3", x_trunk["vss"] - SPINE // 2, cap_y, cap_x, cap_y + 1000)
            ytap = cap_y + side // 10 * 5
            sheet.box("m4", x_trunk[nets[0]] - 165, ytap - 300, middle, ytap + 300)
            cap_taps[nets[0]].append(ytap)
            cap_y += side + 3000
        if caps:
            self.width = cap_x + side + 1000
            height = max(height, cap_y)
        self.height = height

        # channel tracks and trunks
        for net, items in tracks.items():
            for t, xs in items:
                left, end = min(xs) - 250, max(xs) + 250
                if net in x_trunk:
                    end = x_trunk[net] + 200
                    sheet.via2(x_trunk[net], t)
                sheet.box("m2", left, t - TRACK // 2, end, t + TRACK // 2)
        for net, x in x_trunk.items():
            ys = [t for t, _ in tracks.get(net, [])] + cap_taps.get(net, [])
            for t in cap_taps.get(net, []):
                sheet.via3(x, t)
            low, high = min(ys) - 200, max(ys) + 200
            if net in self.ports:
                high = height
            sheet.box("m3", x - SPINE // 2, low, x + SPINE // 2, high)
            if net in self.ports and labels:
                sheet.label("m3", x, high - 300, net)
        self.port_x = {n: x_trunk[n] for n in self.ports}
        return self

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        self.sheet.write(layout, top)
        layout.write(path)


# ---- finger orders -----------------------------------------------------------------------
def spread(counts):
    """Fingers of several devices, each as evenly spread as its count allows."""
    total = sum(counts.values())
    placed = defaultdict(int)
    order = []
    for step in range(1, total + 1):
        name = max(counts, key=lambda n: counts[n] * step / total - placed[n])
        placed[name] += 1
        order.append(name)
    return order


def mix(**counts):
    """Interdigitated and mirrored about the middle, so every device has its
    centroid there; odd fingers go to the middle."""
    half = spread({name: count // 2 for name, count in counts.items()})
    middle = [name for name, count in counts.items() if count % 2]
    return half + middle + half[::-1]


def pairs(**counts):
    """As mix, two fingers at a time, so a pair shares its middle strip and
    the next pair can share the outer one."""
    units = mix(**{name: count // 2 for name, count in counts.items()})
    order = [name for unit in units for name in (unit, unit)]
    middle = len(order) // 2
    singles = [name for name, count in counts.items() if count % 2]
    return order[:middle] + singles + order[middle:]


# ---- OTA ---------------------------------------------------------------------------------
def ota(units, labels=True):
    d = read_cell("cells/ota.spice", "ota", units=units)
    name = "ota%d" % units
    # pair in half fingers, ABBABA over BAABAB: both centroids in the middle
    pair = ("XM1", "XM2")
    rows = [
        Shelf(Row(d, ["XM1", "XM2", "XM2", "XM1", "XM2", "XM1"], "n", "vss", halves=pair),
              Row(d, ["XMei", "XMoff", "XMon"], "n", "vss")),
        Shelf(Row(d, ["XM2", "XM1", "XM1", "XM2", "XM1", "XM2"], "n", "vss", halves=pair),
              Row(d, ["XMc1", "XMc2", "XMc2", "XMc1", "XMc1", "XMc2"], "n", "vss")),
        Shelf(Row(d, ["XMr1", "XMr2", "XMr2", "XMr1"], "n", "vss"),
              Row(d, ["XMdt"] * 4 + ["XMd"] + ["XMdt"] * 4, "n", "vss"),
              Row(d, mix(XMt1=2, XMb=1, XMt2=2), "n", "vss")),
        Shelf(Row(d, pairs(XMn3=7, XMn4=14), "n", "vss"),
              Row(d, pairs(XMn3c=7, XMn4c=14), "n", "vss"),
              Row(d, ["XMcb", "XMnx1", "XMnx2", "XMnx3", "XMcn", "XMgy1", "XMgy2", "XMgy3", "XMg"], "n", "vss")),
        Shelf(Row(d, pairs(XMp1=14, XMp2=14, XMq1=2, XMq2=2, XMp3=7, XMp4=14), "p", "vdd"),
              Row(d, ["XMeip", "XMcx1", "XMcx2", "XMcx3", "XMcp", "XMk", "XMkx3", "XMkx2", "XMkx1",
                      "XMgx1", "XMgx2", "XMgx3", "XMgk"], "p", "vdd")),
        Row(d, pairs(XMp1c=14, XMp2c=14, XMq1c=2, XMq2c=2, XMp3c=7, XMp4c=14), "p", "vdd"),
    ]
    return Cell(name, d, ["inp", "inn", "o", "ib", "en", "vdd", "vss"]).build(
        rows, caps=["XCs1", "XCs2"], labels=labels)


# ---- conveyor ------------------------------------------------------------------------------
def conveyor(sink, leg, labels=True, **options):
    d = read_cell("cells/conveyor.spice", "conveyor", sink=sink, leg=leg, **options)
    units = leg // 6
    rows = [
        Row(d, pairs(XMsp=sink, XMkz=leg, XMib=4, XMrn=1, XMvc2=1, XMwn=1), "n", "vss"),
        Shelf(Row(d, pairs(XMtp=sink + leg, XMrp=1), "p", "vdd"),
              Row(d, ["XMlop", "XMlmp"] + ["XMcsp"] * 6, "n", "vss"),
              Row(d, ["XMkqz"] * leg + ["XMgp"], "n", "vss")),
        Shelf(Row(d, pairs(XMscp=sink, XMkcz=leg, XMrnc=1) + ["XMibc", "XMvcn"], "n", "vss"),
              Row(d, pairs(XMtcp=sink + leg, XMrpc=1), "p", "vdd"),
              Row(d, pairs(XMpup=3, XMatp=1, XMvnp=1, XMwp=1) + ["XMvcp"] + ["XMdp"] * units, "p", "vdd")),
        Shelf(Resistors(d, ["XRsh1", "XRsh2", "XRsn", "XRslmp", "XRslop", "XRscsp", "XRzp", "XRap"]),
              Row(d, ["XMsense_p", "XMref_p"], "p", "tap")),
    ]
    return Cell("conveyor%d" % sink, d, ["p", "z", "vg", "ib", "vdd", "vss"]).build(
        rows, caps=["XCcp", "XCap"], labels=labels)


# ---- current-differencing input ------------------------------------------------------------
def cdi(sinkp, sinkn, leg, labels=True, **options):
    d = read_cell("cells/cdi.spice", "cdi", sinkp=sinkp, sinkn=sinkn, leg=leg, **options)
    units = leg // 6
    rows = [
        Row(d, pairs(XMsn=sinkn, XMsp=sinkp, XMib=4, XMrn=1, XMvc2=1, XMwn=1), "n", "vss"),
        Row(d, pairs(XMtn=sinkn + leg, XMtp=sinkp + leg, XMrp=1), "p", "vdd"),
        Shelf(Row(d, pairs(XMscn=sinkn, XMscp=sinkp, XMrnc=1) + ["XMibc", "XMvcn"], "n", "vss"),
              Row(d, pairs(XMtcn=sinkn + leg, XMtcp=sinkp + leg, XMrpc=1), "p", "vdd")),
        Shelf(Resistors(d, ["XRsh1", "XRsh2", "XRsn", "XRslmp", "XRslop", "XRscsp", "XRzp", "XRap",
                            "XRslmn", "XRslon", "XRscsn", "XRzn", "XRan"]),
              Row(d, ["XMgp", "XMgn"], "n", "vss"),
              Row(d, ["XMlop", "XMlmp"] + ["XMcsp"] * 6 + ["XMlon", "XMlmn"] + ["XMcsn"] * 6, "n", "vss"),
              Row(d, mix(XMnmip=units, XMnmop=units) + mix(XMnmin=units, XMnmz=units, XMnmzc=units), "n", "vss"),
              Row(d, mix(XMncip=units, XMncop=units) + ["XMncqp"] * units
                  + mix(XMncin=units, XMncz=units, XMnczc=units) + ["XMnqz"] * units + ["XMnqzc"] * units,
                  "n", "vss")),
        Shelf(Row(d, pairs(XMpup=3, XMpun=3, XMatp=1, XMatn=1, XMvnp=1, XMwp=1) + ["XMvcp"]
                  + mix(XMdp=units, XMdn=units), "p", "vdd"),
              Row(d, mix(XMpmip=units, XMpmz=units, XMpmzc=units), "p", "vdd"),
              Row(d, mix(XMpcip=units, XMpcz=units, XMpczc=units) + mix(XMpqz=units, XMpqzc=units), "p", "vdd"),
              Row(d, ["XMsense_p", "XMref_p"], "p", "tap"),
              Row(d, ["XMsense_n", "XMref_n"], "p", "tan")),
    ]
    return Cell("cdi%d" % sinkn, d, ["p", "n", "z", "zc", "vg", "ib", "vdd", "vss"]).build(
        rows, caps=["XCcp", "XCap", "XCcn", "XCan"], labels=labels)


# ---- lead resistor and integrating capacitor -----------------------------------------------
def stack(sheet, x1, x2, y):
    """Via rows from met1 up to met4 across x1..x2, centred on y."""
    for layer, size, pitch, low, high in (("via1", 150, 320, "m1", "m2"), ("via2", 200, 400, "m2", "m3"),
                                          ("via3", 200, 400, "m3", "m4")):
        for x in range(x1 + 200, x2 - 200 - size + 1, pitch):
            sheet.box(layer, x, y - size // 2, x + size, y + size // 2)
        for metal in (low, high):
            sheet.box(metal, x1, y - 300, x2, y + 300)


def lead_resistor(sheet, x, y, w, l):
    """Generic poly resistor, body upwards from y + 1 um, met4 on both heads;
    returns the centres of the bottom and top heads."""
    head = 1000
    sheet.box("poly", x, y, x + w, y + 2 * head + l)
    sheet.box("polyres", x, y + head, x + w, y + head + l)
    centres = []
    # two rows of contacts on each head, the nearer 160 nm from the body
    for rows in ((y + head - 670, y + head - 330), (y + head + l + 160, y + head + l + 500)):
        for row in rows:
            for cx in range(x + 300, x + w - 469, 340):
                sheet.box("licon", cx, row, cx + 170, row + 170)
        sheet.box("npc", x + 200, rows[0] - 100, x + w - 200, rows[1] + 270)
        sheet.box("li", x + 220, rows[0] - 80, x + w - 220, rows[1] + 250)
        middle = (rows[0] + rows[1] + 170) // 10 * 5
        for cx in range(x + 400, x + w - 569, 360):
            sheet.centred("mcon", cx + 85, middle, 85, 85)
        stack(sheet, x + 250, x + w - 250, middle)
        centres.append(middle)
    return centres


def mim_array(sheet, x, y, side, count, gap):
    """count x count units on one met3 bottom plate. Their met4 strips are
    joined in every gap and by a bar along the top edge, which is the feed."""
    pitch = side + gap
    for i in range(count):
        for j in range(count):
            mim(sheet, x + i * pitch, y + j * pitch, side)
    span = count * pitch - gap
    sheet.box("m3", x - 500, y - 500, x + span + 500, y + span + 500)
    middle = side // 10 * 5
    for i in range(count):
        sheet.box("m4", x + i * pitch + middle - 500, y + 50, x + i * pitch + middle + 500, y + span + 3000)
    for j in range(count - 1):
        low = y + j * pitch + side + 500
        sheet.box("m4", x + middle - 500, low, x + (count - 1) * pitch + middle + 500, low + 1000)
    sheet.box("m4", x + middle - 500, y + span + 500, x + (count - 1) * pitch + middle + 500, y + span + 3000)
    return span


class Integrator:
    """Lead resistor over the middle of its capacitor array. The resistor's
    top head, at the top edge, takes the z track; a met3 tongue of the
    bottom plate, at the right, takes the vss track."""

    def __init__(self, d, resistor, prefix):
        model, (self.z, zr), w, l, *_ = d[resistor]
        units = sorted(name for name in d if name.startswith(prefix))
        count = math.isqrt(len(units))
        assert count * count == len(units) and d[units[0]][1] == [zr, "vss"], prefix
        self.sheet = Sheet()
        side = nm(d[units[0]][2])
        span = mim_array(self.sheet, 1000, 1000, side, count, 2000)
        rw, rl = nm(w), nm(l)
        left = 1000 + count // 2 * (side + 2000) + side // 10 * 5 - rw // 10 * 5
        self.resistor = (left, left + rw)
        bottom, top = lead_resistor(self.sheet, left, 1000 + span + 2300, rw, rl)
        self.sheet.box("m4", left + 250, bottom, left + rw - 250, 1000 + span + 3000)
        self.height = top + 300
        self.tongue = (1000 + span - 9500, 1000 + span + 500)
        self.sheet.box("m3", self.tongue[0], 1000 + span, self.tongue[1], self.height)
        self.width = 1000 + span + 1500


# ---- section 2 ------------------------------------------------------------------------------
PORTS = ["in", "out", "vg", "b2a", "b2b", "b2q", "b2z", "c2a", "c2b", "vdd", "vss"]


def whole(value):
    return int(value) if float(value).is_integer() else value


def sizes(instance):
    model, nets, w, l, m, given = instance
    return (model,) + tuple(sorted((key, whole(value)) for key, value in given.items()))


def draw(instance, labels=True):
    model, nets, w, l, m, given = instance
    cell = {"ota": ota, "cdi": cdi, "conveyor": conveyor}[model]
    return cell(**{key: whole(value) for key, value in given.items()}, labels=labels)


def bq_hpn():
    top = Sheet()
    d = read_cell("levels/bq_hpn.spice", "bq_hpn")

    # each cell drawn at the sizes its instance gives, once for each size
    drawn = {}

    def cell(name):
        key = sizes(d[name])
        if key not in drawn:
            drawn[key] = draw(d[name], labels=False)
        return drawn[key], name

    # each capacitor sits between the two OTAs that sense its z node
    lower = [cell("Xc1"), cell("Xg11"), (Integrator(d, "XR1", "XC1_"), None), cell("Xg12")]
    upper = [cell("Xc2"), cell("Xg22"), (Integrator(d, "XR2", "XC2_"), None), cell("Xg21")]

    # channel between the rows, one met4 track a net; the z tracks and
    # supplies carry the capacitor current and are wide
    widths = {"z1": 6000, "z2": 6000, "vss": 5000, "vdd": 5000}
    nets = ["z1", "n1", "in", "out", "vg", "b2a", "b2b", "b2q", "b2z", "c2a", "c2b", "vss", "vdd", "p2", "z2"]
    y = max(item.height for item, _ in lower) + 2000
    track = {}
    for net in nets:
        track[net] = y + widths.get(net, 400) // 2
        y += widths.get(net, 400) + 500
    base = y + 1500
    reach = defaultdict(list)

    def ends(row, shift, mirrored):
        """Vertical met3 pieces that leave the row: (x1, x2, net, y), and the
        place of each item."""
        found, places, x = [], [], shift
        for item, name in row:
            places.append(x)
            end = base if mirrored else item.height
            if name:
                for port, net in zip(item.ports, d[name][1]):
                    px = x + item.port_x[port]
                    found.append((px - 200, px + 200, net, end))
            else:
                found.append((x + item.tongue[0], x + item.tongue[1], "vss", end))
            x += item.width + 4000
        return found, places, x

    def clash(shift):
        below, *_ = ends(lower, 0, False)
        above, *_ = ends(upper, shift, True)
        return any(a1 < b2 + 1000 and b1 < a2 + 1000 and n != m
                   for a1, a2, n, _ in below for b1, b2, m, _ in above)

    shift = 0
    while clash(shift):
        shift += 500
    below, lower_x, right = ends(lower, 0, False)
    above, upper_x, upper_right = ends(upper, shift, True)

    # rows, the upper one mirrored so its ports face the channel
    for (item, name), x in zip(lower, lower_x):
        top.place(item.sheet, x, 0)
    for (item, name), x in zip(upper, upper_x):
        top.place(item.sheet, x, base + item.height, mirror=True)
    for x1, x2, net, end in below + above:
        y, half = track[net], widths.get(net, 400) // 2
        top.box("m3", x1, min(end, y - half), x2, max(end, y + half))
        for x in range(x1 + 200, x2 - 199, 800):
            top.via3(x, y)
        reach[net] += [x1, x2]
    sensed = defaultdict(list)
    for (item, name), x in zip(lower + upper, lower_x + upper_x):
        if name and d[name][0] == "ota":
            sensed[d[name][1][0]].append(x + item.port_x["inp"])

    # lead resistors straight onto their z tracks in met4
    for (item, name), x in zip(lower + upper, lower_x + upper_x):
        if name is None:
            y = track[item.z]
            end = item.height if item in dict(lower) else base
            top.box("m4", x + item.resistor[0] + 250, min(end, y), x + item.resistor[1] - 250, max(end, y))
            sensed[item.z] += [x + item.resistor[0], x + item.resistor[1]]

    # a z track is wide only where the capacitor current passes the OTAs' taps
    for net, xs in reach.items():
        y, half = track[net], widths.get(net, 400) // 2
        top.box("m4", min(xs) - 500, y - 200, max(xs) + 500, y + 200)
        wide = sensed.get(net, xs)
        top.box("m4", min(wide) - 500, y - half, max(wide) + 500, y + half)
        if net in PORTS:
            top.label("m4", min(xs) - 200, y, net)
    layout_cell = Cell("bq_hpn", d, PORTS)
    layout_cell.sheet = top
    return layout_cell


def main():
    os.makedirs(OUT, exist_ok=True)

    # each cell alone, labelled, for its own checks
    d = read_cell("levels/bq_hpn.spice", "bq_hpn")
    cells = {sizes(item): item for item in d.values() if item[0] in ("ota", "cdi", "conveyor")}
    for item in cells.values():
        cell = draw(item)
        cell.write(os.path.join(OUT, cell.name + ".gds"))
        print("%-11s %8.2f x %6.2f um" % (cell.name, cell.width / 1000, cell.height / 1000))

    path = os.path.join(OUT, "bq_hpn.gds")
    bq_hpn().write(path)
    check = db.Layout()
    check.read(path)
    box = check.top_cell().dbbox()
    print("%-11s %8.2f x %6.2f um" % ("bq_hpn", box.width(), box.height()))


if __name__ == "__main__":
    main()
