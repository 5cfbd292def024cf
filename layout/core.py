import os
import sys
from pathlib import Path

KIT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
ACTIV, POLY, CONT, PSD, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, THICK_OXIDE, METAL3_PIN = (31, 0), (44, 0), (30, 2)

# SPACINGS (um)
PITCH = 0.42          # M2 tracks and M3 spines
RING = 0.5            # tie and guard ring width
RUN_GAP = 1.5         # between PCells in a row
MARGIN = 1.2          # from a ring or tie to what it encloses
CHANNEL = 1.1         # from the tallest active area of a row to its first track
REGION_GAP = 2.6      # from a substrate ring to the next well


def snap(value):
    return round(value / 0.005) * 0.005


# SCHEMATIC

class Device:
    def __init__(self, words):
        self.name, self.drain, self.gate, self.source = words[:4]
        self.kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[words[5]]
        sizes = dict(word.split("=") for word in words[6:])
        if sizes.get("m", "1") != "1":
            raise SystemExit(f"{self.name}: draw m={sizes['m']} as fingers")
        self.w, self.l = (float(sizes[key].rstrip("u")) for key in ("w", "l"))
        self.fingers = 0


def read_schematic(cell):
    devices = {}
    for line in (ROOT / "ip" / f"{cell}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "xX":
            devices[words[0]] = Device(words)
        elif words and words[0][0] in "cCrRvViI":
            raise SystemExit(f"{cell}: {words[0]} is not a drawn device")
    return devices


# ROWS OF FINGERS
# A row lists its fingers left to right as device*count. A chain of fingers that share diffusions
# becomes one PCell, and "|" starts a new chain. "~" is a dummy finger on the chain's outer net.

class Finger:
    def __init__(self, device):
        self.device = device
        self.left = self.right = self.gate = None


class Chain:
    def __init__(self, fingers):
        real = [finger.device for finger in fingers if finger.device]
        self.fingers, self.kind, self.l = fingers, real[0].kind, real[0].l
        self.width = snap(real[0].w / real[0].fingers)
        if any((d.kind, d.l, snap(d.w / d.fingers)) != (self.kind, self.l, self.width) for d in real):
            raise SystemExit(f"chain of {[d.name for d in real]} mixes sizes")
        for device in real:
            if abs(self.width * device.fingers - device.w) > 1e-6 or abs(self.width * 100 - round(self.width * 100)) > 1e-6:
                raise SystemExit(f"{device.name}: {device.w} um does not split into {device.fingers} fingers on 10 nm")
        self.orient()

    def orient(self):
        for start in (0, 1):
            net = None
            for finger in self.fingers:
                device = finger.device
                if device is None:
                    finger.left = finger.right = finger.gate = net
                    continue
                ends = [device.source, device.drain]
                if net is None:
                    net = ends[start]
                if net not in ends:
                    break
                finger.left, finger.right, finger.gate = net, ends[1 - ends.index(net)], device.gate
                net = finger.right
            else:
                first = next(f for f in self.fingers if f.device)
                for finger in self.fingers:
                    if finger.device:
                        break
                    finger.left = finger.right = finger.gate = first.left
                return
        raise SystemExit(f"fingers {[f.device and f.device.name for f in self.fingers]} share no diffusion")

    def nets(self):
        return [self.fingers[0].left] + [finger.right for finger in self.fingers]


class Row:
    def __init__(self, text, tracks):
        self.text, self.tracks = text, [track.split("/") for track in tracks]

    def resolve(self, devices):
        self.chains, fingers = [], []
        for word in self.text.split() + ["|"]:
            if word == "|":
                self.chains.append(fingers)
                fingers = []
                continue
            name, _, count = word.partition("*")
            for _ in range(int(count or 1)):
                fingers.append(Finger(None if name == "~" else devices[name]))
                if name != "~":
                    devices[name].fingers += 1

    def build(self, layout):
        self.chains = [Chain(fingers) for fingers in self.chains]
        for chain in self.chains:
            chain.cell = layout.create_cell(chain.kind, "SG13_dev", {
                "w": f"{snap(chain.width * len(chain.fingers)):.3f}u", "l": f"{chain.l:.3f}u", "ng": len(chain.fingers)})
            chain.strips = sorted(shape_boxes(chain.cell, layout, METAL1), key=lambda box: box.left)
            chain.gates = sorted(shape_boxes(chain.cell, layout, POLY), key=lambda box: box.left)
            chain.size = chain.cell.dbbox_per_layer(layout.layer(*ACTIV))
        nets = {net for chain in self.chains for net in chain.nets() + [f.gate for f in chain.fingers]}
        listed = {net.rstrip("*") for group in self.tracks for net in group}
        if nets - listed:
            raise SystemExit(f"row '{self.text}' has no track for {sorted(nets - listed)}")
        if listed - nets:
            raise SystemExit(f"row '{self.text}' has tracks for nets it does not have: {sorted(listed - nets)}")
        self.width = sum(chain.size.width() for chain in self.chains) + RUN_GAP * (len(self.chains) - 1)
        self.activ = max(chain.size.height() for chain in self.chains)
        self.height = self.activ + CHANNEL + PITCH * len(self.tracks)


def shape_boxes(cell, layout, layer):
    return [shape.dbbox() for shape in cell.shapes(layout.layer(*layer)).each() if shape.is_box()]


# DRAWING

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.tracks = []        # net, y, x0, x1, joins every spine of its net
        self.rings = []         # net, x of a vertical tie, y0, y1
        self.bars = []          # net, y of a horizontal tie, x0, x1
        self.spines = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size, width=0, height=0):
        self.box(layer, x - size / 2 - width, y - size / 2 - height, x + size / 2 + width, y + size / 2 + height)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.19)
        self.square(METAL1, x, y, 0.19, 0.01, 0.05)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)

    def tie(self, net, x0, y0, x1, y1, well):
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(METAL1, x0, y0, x1, y1)
        if not well:
            self.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        long = x1 - x0 > y1 - y0
        length = (x1 - x0) if long else (y1 - y0)
        count = int((length - 0.3) // 0.36) + 1
        offset = (length - 0.36 * (count - 1)) / 2
        for index in range(count):
            along = offset + 0.36 * index
            self.square(CONT, x0 + along if long else (x0 + x1) / 2, (y0 + y1) / 2 if long else y0 + along, 0.16)
        if long:
            self.bars.append((net, (y0 + y1) / 2, x0, x1))
        else:
            self.rings.append((net, (x0 + x1) / 2, y0, y1))

    def row(self, row, x, y):
        top = y + row.activ
        reach = {}
        for chain in row.chains:
            self.top.insert(db.DCellInstArray(chain.cell.cell_index(), db.DTrans(x, y)))
            bar = y + chain.size.height() + 0.18
            strips = [(x + strip.center().x, net) for strip, net in zip(chain.strips, chain.nets())]
            index = 0
            while index < len(chain.fingers):
                end = index
                while end + 1 < len(chain.fingers) and chain.fingers[end + 1].gate == chain.fingers[index].gate:
                    end += 1
                left, right = x + chain.gates[index].left, x + chain.gates[end].right
                self.box(POLY, left, bar, right, bar + 0.3)
                middle = chain.gates[(index + end) // 2]
                contact = x + middle.center().x
                self.square(CONT, contact, bar + 0.15, 0.16)
                self.square(METAL1, contact, bar + 0.15, 0.16, 0, 0.05)
                reach.setdefault(chain.fingers[index].gate, []).append((contact, bar + 0.15))
                index = end + 1
            for strip_x, net in strips:
                reach.setdefault(net, []).append((strip_x, y + chain.size.height()))
            x += chain.size.width() + RUN_GAP
        for level, group in enumerate(row.tracks):
            track_y = top + CHANNEL + PITCH * (level + 0.5)
            for net in group:
                everything = net.endswith("*")
                net = net.rstrip("*")
                points = reach.pop(net, [])
                for point_x, point_y in points:
                    self.box(METAL1, point_x - 0.08, point_y, point_x + 0.08, track_y)
                    self.via1(point_x, track_y)
                xs = [point[0] for point in points]
                self.tracks.append([net, track_y, min(xs, default=None), max(xs, default=None), everything])

    def route(self):
        for track in self.tracks:
            net, y, x0, x1, everything = track
            spines = self.spines.get(net, [])
            if spines and not everything and x0 is not None:
                spines = [min(spines, key=lambda spine: min(abs(spine - x0), abs(spine - x1)))]
            xs = spines + [x for x in (x0, x1) if x is not None]
            x0, x1 = min(xs), max(xs)
            if x1 - x0 < 0.6:
                x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
            track[2:4] = x0, x1
            self.box(METAL2, x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)
            for ring_net, ring_x, ring_y0, ring_y1 in self.rings:
                if ring_net == net and x0 - 0.1 <= ring_x <= x1 + 0.1 and ring_y0 < y < ring_y1:
                    self.square(VIA1, ring_x, y, 0.19)
        self.ends = {}
        for net, xs in self.spines.items():
            for spine_x in xs:
                ys = [y for track_net, y, x0, x1, _ in self.tracks if track_net == net and x0 - 1e-6 <= spine_x <= x1 + 1e-6]
                if not ys:
                    raise SystemExit(f"spine of {net} at {spine_x} meets no track")
                for y in ys:
                    self.via2(spine_x, y)
                for bar_net, y, x0, x1 in self.bars:
                    if bar_net == net and x0 < spine_x < x1:
                        self.via1(spine_x, y)
                        self.square(METAL2, spine_x, y, 0.38)
                        self.via2(spine_x, y)
                        ys.append(y)
                y0, y1 = min(ys), max(ys)
                if y1 - y0 < 0.6:
                    y1 = y0 + 0.6
                self.box(METAL3, spine_x - 0.1, y0 - 0.145, spine_x + 0.1, y1 + 0.145)
                self.ends.setdefault(net, (spine_x, y1))
        split = {track[0] for track in self.tracks} - set(self.spines)
        for net in split:
            if sum(track[0] == net for track in self.tracks) > 1:
                raise SystemExit(f"{net} runs on more than one track and has no spine")

    def label(self, nets):
        for net in nets:
            x, y = self.ends[net]
            self.box(METAL3_PIN, x - 0.1, y - 0.3, x + 0.1, y + 0.145)
            self.top.shapes(self.layout.layer(*METAL3_PIN)).insert(db.DText(net, db.DTrans(db.DVector(x, y - 0.1))))

    def write(self, path):
        hull = self.top.dbbox()
        self.box(THICK_OXIDE, hull.left - 1, hull.bottom - 1, hull.right + 1, hull.top + 1)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# REGIONS
# Rows inside one guard ring, bottom to top; "tie" draws a tie bar across the region.

class Region:
    def __init__(self, net, well, items):
        self.net, self.well, self.items = net, well, items

    def size(self):
        rows = [item for item in self.items if item != "tie"]
        self.width = max(row.width for row in rows) + 2 * (RING + MARGIN)
        self.height = 2 * RING + MARGIN + sum((RING if item == "tie" else item.height) + MARGIN for item in self.items)
        return self

    def draw(self, drawing, x, y):
        right, top = x + self.width, y + self.height
        well = self.well is not None
        drawing.tie(self.net, x, y, right, y + RING, well)
        drawing.tie(self.net, x, top - RING, right, top, well)
        drawing.tie(self.net, x, y + RING, x + RING, top - RING, well)
        drawing.tie(self.net, right - RING, y + RING, right, top - RING, well)
        if well:
            drawing.box(NWELL, x - 0.62, y - 0.62, right + 0.62, top + 0.62)
        level = y + RING + MARGIN
        for item in self.items:
            if item == "tie":
                drawing.tie(self.net, x + RING, level, right - RING, level + RING, well)
                level += RING + MARGIN
            else:
                drawing.row(item, x + (self.width - item.width) / 2, level)
                level += item.height + MARGIN


def prepare(drawing, devices, regions):
    for region in regions:
        for item in region.items:
            if item != "tie":
                item.resolve(devices)
    missing = [name for name, device in devices.items() if not device.fingers]
    if missing:
        raise SystemExit(f"not placed: {missing}")
    for region in regions:
        for item in region.items:
            if item != "tie":
                item.build(drawing.layout)
        region.size()


# CHOPPER
# Mirror image about the WE/VCM axis: ca with the left switches, cb with the right ones.

def chopper():
    drawing, devices = Drawing("chopper"), read_schematic("chopper")
    switches = Region("VSS", None, [
        Row("xd_vcm_a xd_vcm_b", ["VCM", "PH2B/PH1B"]),
        Row("xs_vcm_a xs_vcm_b", ["ca/cb", "VCM", "PH2/PH1"]),
        Row("xs_we_a xs_we_b", ["PH1/PH2", "WE", "ca/cb"]),
        Row("xd_we_a xd_we_b", ["PH1B/PH2B", "WE"]),
        Row("xinv1_n xinv2_n", ["PH1B/PH2B", "VSS*", "PH1*", "PH2*"]),
    ])
    inverters = Region("VDD", "VDD", [Row("xinv1_p xinv2_p", ["PH1B*", "PH2B*", "VDD*", "PH1", "PH2"])])
    prepare(drawing, devices, [switches, inverters])
    width = max(switches.width, inverters.width)
    switches.draw(drawing, -switches.width / 2, 0)
    inverters.draw(drawing, -inverters.width / 2, switches.height + REGION_GAP)
    edge = width / 2 + 1.5
    drawing.spines = {"WE": [0], "VCM": [0], "ca": [-edge - PITCH], "cb": [edge + PITCH],
                      "PH1": [-edge - 2 * PITCH, edge + 3 * PITCH], "PH2": [-edge - 3 * PITCH, edge + 2 * PITCH],
                      "PH1B": [-edge - 4 * PITCH, edge + 5 * PITCH], "PH2B": [-edge - 5 * PITCH, edge + 4 * PITCH],
                      "VSS": [-edge, edge], "VDD": [-edge - 6 * PITCH, edge + 6 * PITCH]}
    drawing.route()
    drawing.label(["VDD", "VSS", "WE", "VCM", "PH1", "PH2", "ca", "cb"])
    return drawing


# OTA
# The input pair sits in its own well (its bulk is tail) at the top left, the PMOS of the folded
# cascode at the top right, and the NMOS below both. Every net that leaves its row runs on a
# spine in the bus between the two wells.
# In a channel that carries the latch, its clock and control tracks lie above a supply track, away
# from the signal tracks, because charge coupled unevenly into the two signal halves at a clock edge
# is demodulated into offset. Each signal pair has the same neighbours on both halves.

def ota():
    drawing, devices = Drawing("ota"), read_schematic("ota")
    pair = Region("tail", "tail", [
        Row("~ xpair_a*2 xpair_b*4 xpair_a*4 xpair_b*4 xpair_a*4 xpair_b*2 ~", ["fold_a", "ga", "tail", "gb", "fold_b"]),
        "tie",
        Row("~ xpair_b*2 xpair_a*4 xpair_b*4 xpair_a*4 xpair_b*4 xpair_a*2 ~", ["fold_a", "ga", "tail", "gb", "fold_b"]),
    ])
    pmos = Region("VDD", "VDD", [
        Row("xinv1_p xinv3_p | xnand1_pa xnand1_pb xnand2_pb xnand2_pa | xinv4_p xinv2_p | "
            "xswap_1a xswap_2a xswap_1b xswap_2b | xdelay1a_p xdelay1b_p | xdelay2a_p xdelay2b_p | xdiode_cp",
            ["load_1", "top_a", "casp", "top_b", "load_2", "VDD", "ctl1b", "ctl2b", "ctl1", "ctl2",
             "ph1b", "ph2b", "PH1", "PH2", "delay1", "delay1b", "delay2", "delay2b"]),
        "tie",
        Row("xcasp_a*4 xrep_p xrep_drop_p*2 xrep_p xcasp_a*4 | xcasp_b*8 | ~ xload_1*2 xload_2*4 xload_1*2 ~ | "
            "xbias_p*2 xmirror_cn*2",
            ["ibp", "top_a", "load_1", "load_gate", "load_2", "top_b", "casp", "casn", "rep_p", "bottom",
             "abp", "gp", "VDD"]),
        "tie",
        Row("~ xtail*10 ~", ["VDD", "ibp", "tail"]),
    ])
    nmos = Region("VSS", None, [
        Row("~ xsink_a*2 xsink_b*4 xsink_a*2 ~", ["fold_a", "VSS", "ibn", "fold_b"]),
        "tie",
        Row("~ xsink_b*2 xsink_a*4 xsink_b*2 ~", ["fold_a", "VSS", "ibn", "fold_b"]),
        "tie",
        Row("xbias_n xmirror_cp | xdiode_cn | xdelay1a_n xdelay1b_n | xdelay2a_n xdelay2b_n | "
            "xcasn_a*4 xrep_n xrep_drop_n*2 xrep_n xcasn_a*4 | xcasn_b*8 | "
            "xdemod_1a xdemod_2b xdemod_1b xdemod_2a | "
            "xinv1_n xinv3_n | xnand1_na xnand1_nb xnand2_nb xnand2_na | xinv4_n xinv2_n",
            ["ibn", "casp", "src_a", "fold_a", "casn", "fold_b", "src_b", "load_gate", "rep_n", "bottom",
             "abn", "gn", "VSS", "ctl1", "ctl2", "ctl1b", "ctl2b", "delay1", "delay1b", "delay2", "delay2b",
             "nand1", "nand2", "ph1b", "ph2b", "PH1", "PH2"]),
    ])
    prepare(drawing, devices, [pair, pmos, nmos])
    bus = ["VSS", "ibn", "fold_a", "ga", "tail", "gb", "fold_b", "ibp", "casn", "casp", "bottom", "load_gate",
           "abp", "abn", "gp", "gn", "top_a", "top_b", "load_1", "load_2", "ctl1", "ctl2", "ctl1b", "ctl2b",
           "ph1b", "ph2b", "delay1", "delay2", "delay1b", "delay2b", "PH1", "PH2", "VDD"]
    gap = PITCH * len(bus) + 4
    nmos.draw(drawing, 0, 0)
    pair.draw(drawing, 0, nmos.height + REGION_GAP)
    pmos.draw(drawing, pair.width + gap, nmos.height + REGION_GAP)
    drawing.spines = {net: [pair.width + 2 + PITCH * index] for index, net in enumerate(bus)}
    drawing.route()
    drawing.label(["VDD", "VSS", "ga", "gb", "PH1", "PH2", "gp", "gn", "ibp", "ibn", "abp", "abn"])
    return drawing


def main():
    for build in (chopper, ota):
        drawing = build()
        drawing.write(ROOT / "build" / "gds" / f"{drawing.top.name}.gds")


if __name__ == "__main__":
    main()
