"""Draws the channel core, every device at its size in circuits/core.sp, into build/layout/core.gds."""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met4pin": (71, 16), "met4label": (71, 5), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "urpm": (79, 20),
    "diode": (81, 23),
}

PORTS = ("VDDA VSS VSIG VGR CLK1 CLK2 RAMP CMPIN NB NBC PB PBC PD TRACK PRESET COARSE "
         "FINE JOIN CINT XHOLD MUXI MUXQ").split()

TRACK_PITCH = 1.2
SPINE_PITCH = 1.4
COLUMN_WIDTH = 0.28


def snap(value):
    return round(value / 0.005) * 0.005


# netlist

def read_subcircuits(path):
    text = path.read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            subcircuits.update(read_subcircuits(path.parent / words[1]))
        elif head == ".subckt":
            current = {"ports": words[2:], "instances": []}
            subcircuits[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=") for w in words[1:] if "=" in w)
            current["instances"].append((words[0].lower(), nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, name, prefix="", mapping=None):
    devices = {}
    cell = subcircuits[name]
    mapping = mapping or {port: port for port in cell["ports"]}
    for instance, nodes, model, params in cell["instances"]:
        nets = [mapping.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            devices.update(flatten(subcircuits, model, prefix + instance + ".", inner))
        else:
            devices[prefix + instance] = {"model": model, "nets": nets,
                                          "params": {k: float(v) for k, v in params.items()}}
    return devices


# drawing

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      *LAYERS[layer]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - COLUMN_WIDTH / 2, y - 0.16, x + COLUMN_WIDTH / 2, y + 0.16)

    def tap_ring(self, x0, y0, x1, y1, implant):
        width = 0.29
        for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                                   (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
            self.box("tap", bx0, by0, bx1, by1)
            self.box(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
            self.box("li", bx0 + 0.06, by0 + 0.06, bx1 - 0.06, by1 - 0.06)
            self.box("met1", bx0 + 0.0, by0 + 0.0, bx1 - 0.0, by1 - 0.0)
            horizontal = bx1 - bx0 > by1 - by0
            length = (bx1 - bx0) if horizontal else (by1 - by0)
            count = int((length - 0.8) / 0.5)
            for k in range(count):
                offset = 0.4 + 0.085 + k * 0.5
                if horizontal:
                    cx, cy = bx0 + offset, (by0 + by1) / 2
                else:
                    cx, cy = (bx0 + bx1) / 2, by0 + offset
                self.square("licon", cx, cy, 0.17)
                self.square("mcon", cx, cy, 0.17)


def contact_column(draw, cx, y, width):
    """A source or drain strip's contacts, local interconnect and metal 1 contacts."""
    count = max(1, int((width - 0.16 - 0.17) / 0.34) + 1)
    span = (count - 1) * 0.34
    for k in range(count):
        draw.square("licon", cx, y + width / 2 - span / 2 + k * 0.34, 0.17)
    draw.box("li", cx - 0.085, y, cx + 0.085, y + width)
    count = max(1, int((width - 0.12 - 0.17) / 0.36) + 1)
    span = (count - 1) * 0.36
    for k in range(count):
        draw.square("mcon", cx, y + width / 2 - span / 2 + k * 0.36, 0.17)


def gate_contact(draw, x, y):
    """A poly pad contacted up to metal 2."""
    draw.box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    draw.square("licon", x, y, 0.17)
    draw.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    draw.box("li", x - 0.085, y - 0.185, x + 0.085, y + 0.185)
    draw.square("mcon", x, y, 0.17)
    draw.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    draw.via1(x, y)


def mos(draw, x, y, kind, width, length, fingers, nets):
    """One transistor with shared diffusion; returns pins (x, y, net) and its extent."""
    drain, gate, source = nets
    pitch = length + 0.29
    right = x + fingers * pitch + 0.29
    top = y + width
    draw.box("diff", x, y, right, top)
    implant = "psdm" if kind == "p" else "nsdm"
    draw.box(implant, x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    pins = []
    for strip in range(fingers + 1):
        cx = x + 0.145 + strip * pitch
        contact_column(draw, cx, y, width)
        if fingers == 1:
            draw.box("met1", cx - 0.13, y, cx + 0.13, top)
            draw.via1(cx, top - 0.16)
            pins.append((cx, top - 0.16, source if strip % 2 == 0 else drain))
        elif strip % 2 == 0:
            draw.box("met1", cx - 0.13, y - 0.62, cx + 0.13, top)
        else:
            draw.box("met1", cx - 0.13, y, cx + 0.13, top + 1.0)
    # fingers joined on metal 1, sources below and drains above, so each side rises once
    if fingers > 1:
        first, last = x + 0.145, x + 0.145 + fingers * pitch
        draw.box("met1", first - 0.13, y - 0.62, first + (fingers // 2) * 2 * pitch + 0.13, y - 0.3)
        draw.box("met1", first + pitch - 0.13, top + 0.68, first + pitch + ((fingers - 1) // 2) * 2 * pitch + 0.13,
                 top + 1.0)
        draw.via1(first, y - 0.46)
        draw.via1(first + pitch, top + 0.84)
        pins += [(first, y - 0.46, source), (first + pitch, top + 0.84, drain)]
    for finger in range(fingers):
        gx = x + 0.29 + finger * pitch
        draw.box("poly", gx, y - 0.13, gx + length, top + 0.45)
    gate_x = right + 0.3
    draw.box("poly", x + 0.29, top + 0.12, gate_x + 0.165, top + 0.45)
    gate_contact(draw, gate_x, top + 0.285)
    pins.append((gate_x, top + 0.285, gate))
    if kind == "nlvt":
        draw.box("lvtn", x + 0.29 - 0.18, y - 0.31, right - 0.29 + 0.18, top + 0.18)
    if fingers > 1:
        return pins, (x - 0.125, y - 0.62, gate_x + 0.185, top + 1.0)
    return pins, (x - 0.125, y - 0.13, gate_x + 0.185, top + 0.47)


def stack(draw, x, y, kind, width, lengths, nets):
    """Two transistors in series in one diffusion, the node between them uncontacted: the lower
    one's gate is taken out below the diffusion on the left, the upper one's above it on the right."""
    source, lower_gate, upper_gate, drain = nets
    lower, upper = lengths
    gap = 0.21
    lower_x = x + 0.29
    upper_x = lower_x + lower + gap
    right = upper_x + upper + 0.29
    top = y + width
    draw.box("diff", x, y, right, top)
    implant = "psdm" if kind == "p" else "nsdm"
    draw.box(implant, x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    pins = []
    for cx, net in ((x + 0.145, source), (right - 0.145, drain)):
        contact_column(draw, cx, y, width)
        draw.box("met1", cx - 0.13, y, cx + 0.13, top)
        draw.via1(cx, top - 0.16)
        pins.append((cx, top - 0.16, net))

    lower_gate_x, upper_gate_x = x - 0.35, right + 0.3
    draw.box("poly", lower_x, y - 0.45, lower_x + lower, top + 0.13)
    draw.box("poly", lower_gate_x, y - 0.45, lower_x + lower, y - 0.12)
    gate_contact(draw, lower_gate_x, y - 0.285)
    draw.box("poly", upper_x, y - 0.13, upper_x + upper, top + 0.45)
    draw.box("poly", upper_x, top + 0.12, upper_gate_x, top + 0.45)
    gate_contact(draw, upper_gate_x, top + 0.285)
    pins += [(lower_gate_x, y - 0.285, lower_gate), (upper_gate_x, top + 0.285, upper_gate)]
    if kind == "nlvt":
        draw.box("lvtn", x + 0.29 - 0.18, y - 0.31, right - 0.29 + 0.18, top + 0.18)
    return pins, (lower_gate_x - 0.185, y - 0.47, upper_gate_x + 0.185, top + 0.47)


RESISTORS = {
    # poly width, contact columns, pitch between segments
    "sky130_fd_pr__res_xhigh_po_0p35": (0.35, [0.0], 1.0),
    "sky130_fd_pr__res_xhigh_po_1p41": (1.41, [-0.355, 0.355], 2.2),
}


def resistor(draw, x, y, model, segments, length, nets):
    """Straight segments in series, joined at alternate ends on local interconnect."""
    width, contacts, pitch = RESISTORS[model]
    half = width / 2
    head = 2.08
    pins = []
    for k in range(segments):
        cx = x + k * pitch
        draw.box("poly", cx - half, y, cx + half, y + length + 2 * head)
        draw.box("polyres", cx - half, y + head, cx + half, y + head + length)
        for low, high in ((y + 0.08, y + head), (y + head + length, y + head + length + 2.0)):
            for dx in contacts:
                draw.box("licon", cx + dx - 0.095, low, cx + dx + 0.095, high)
            draw.box("li", cx - half + 0.05, low - 0.08, cx + half - 0.05, high + 0.08)
    left, right = x - half, x + (segments - 1) * pitch + half
    draw.box("urpm", left - 0.2 - 0.26, y - 0.2, right + 0.2 + 0.26, y + length + 2 * head + 0.2)
    draw.box("psdm", left - 0.11, y - 0.11, right + 0.11, y + length + 2 * head + 0.11)
    draw.box("npc", left - 0.095, y - 0.095, right + 0.095, y + length + 2 * head + 0.095)

    def end(segment, at_top):
        return x + segment * pitch, (y + head + length + 1.0) if at_top else (y + 1.0)

    for k in range(segments - 1):
        at_top = k % 2 == 0
        join_y = (y + head + length + 0.6) if at_top else (y + 0.6)
        draw.box("li", x + k * pitch - 0.1, join_y, x + (k + 1) * pitch + 0.1, join_y + 0.8)
    # a single wide segment takes its two pins to either side, so their risers do not meet
    offsets = (-0.35, 0.35) if segments == 1 else (0.0, 0.0)
    if segments == 1 and width < 1.0:
        raise ValueError("a narrow resistor needs two segments or more")
    for (segment, at_top), net, offset in zip(((0, False), (segments - 1, segments % 2 == 1)), nets, offsets):
        cx, cy = end(segment, at_top)
        for k in range(-2, 3):
            for dx in contacts:
                draw.square("mcon", cx + dx, cy + k * 0.36, 0.17)
        draw.box("met1", cx - half, cy - 0.9, cx + half, cy + 0.9)
        draw.via1(cx + offset, cy)
        pins.append((cx + offset, cy, net))
    return pins, (left - 0.46, y - 0.2, right + 0.46, y + length + 2 * head + 0.2)


def mim(draw, x, y, width, length, nets):
    """A MIM capacitor with both plates brought up to metal 2 above it."""
    top_net, bottom_net = nets
    draw.box("capm", x, y, x + width, y + length)
    draw.box("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 1.4)
    draw.box("met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    columns = int((width - 0.8 - 0.2) / 0.4) + 1
    rows = int((length - 0.8 - 0.2) / 0.4) + 1
    for i in range(columns):
        for j in range(rows):
            draw.box("via3", x + 0.4 + i * 0.4, y + 0.4 + j * 0.4, x + 0.6 + i * 0.4, y + 0.6 + j * 0.4)
    bottom_x = x + 0.3
    draw.square("via2", bottom_x, y + length + 1.0, 0.2)
    draw.box("met2", bottom_x - COLUMN_WIDTH / 2, y + length + 0.8, bottom_x + COLUMN_WIDTH / 2,
             y + length + 1.2)
    top_x = x + width - 0.75
    draw.box("met4", top_x - 0.35, y + length - 0.5, top_x + 0.35, y + length + 3.0)
    draw.square("via3", top_x, y + length + 2.6, 0.2)
    draw.box("met3", top_x - 0.3, y + length + 2.3, top_x + 0.3, y + length + 2.9)
    draw.square("via2", top_x, y + length + 2.6, 0.2)
    draw.box("met2", top_x - COLUMN_WIDTH / 2, y + length + 2.4, top_x + COLUMN_WIDTH / 2,
             y + length + 2.8)
    pins = [(bottom_x, y + length + 1.0, bottom_net), (top_x, y + length + 2.6, top_net)]
    return pins, (x - 0.2, y - 0.2, x + width + 0.2, y + length + 3.0)


def diode(draw, x, y, nets):
    """An n+ diffusion in the substrate, 0.5 um square."""
    draw.box("diff", x, y, x + 0.5, y + 0.5)
    draw.box("nsdm", x - 0.125, y - 0.125, x + 0.625, y + 0.625)
    draw.box("diode", x, y, x + 0.5, y + 0.5)
    draw.square("licon", x + 0.25, y + 0.25, 0.17)
    draw.box("li", x + 0.165, y + 0.05, x + 0.335, y + 0.45)
    draw.square("mcon", x + 0.25, y + 0.25, 0.17)
    draw.via1(x + 0.25, y + 0.25)
    return [(x + 0.25, y + 0.25, nets[1])], (x - 0.125, y - 0.125, x + 0.625, y + 0.625)


# placement

def dummy(width, length, fingers=1):
    return {"dummy": (width, length, fingers)}


def part(name, index=0, parts=1, fingers=None):
    return {"device": name, "part": index, "parts": parts, "fingers": fingers}


def stacked(lower, upper):
    return {"stack": (lower, upper)}


def centroid(names, parts, **options):
    """Halves of each device mirrored about the middle: A B C C B A."""
    return ([part(name, 0, parts, **options) for name in names]
            + [part(name, 1, parts, **options) for name in reversed(names)])


def channels(stem, *members):
    """The in-phase channel's devices, then the quadrature channel's in mirror order."""
    return ([f"x{stem}i.{member}" for member in members]
            + [f"x{stem}q.{member}" for member in reversed(members)])


UNITS = ["xrep.xd1", "xmemi.xm1a", "xmemq.xm1a", "xrep.xd2", "xmemq.xm1b", "xmemi.xm1b",
         "xrep.xd3", "xmemi.xm1c", "xmemq.xm1c", "xrep.xd4", "xmemq.xm1d", "xmemi.xm1d",
         "xrep.xd5"]

# Rows from the bottom. The rows that touch X (write switches, cascodes, low-pass output
# cascodes, amplifier inputs and integrator switches) are kept together, with the switch
# drivers outside them, to keep X short.
ROWS = [
    [("n", "VSS", [dummy(8, 2.5)] + centroid(["xmixi.xmixer", "xmixq.xmixer", "xmixr.xmixer"], 2)
      + [dummy(8, 2.5)])],
    [("rn", "VDDA", centroid(["xlpi.xr1", "xlpq.xr1", "xlpr.xr1"], 2)
      + centroid(["xlpi.xr2", "xlpq.xr2", "xlpr.xr2"], 2)
      + centroid(["xlpi.xr3", "xlpq.xr3", "xlpr.xr3"], 2)
      + centroid(["xlpi.xrs", "xlpq.xrs", "xlpr.xrs"], 2))],
    [("dnw", f"xlp{c}.f{k}", [part(f"xlp{c}.xf{k}", fingers=8 // k)])
     for k in (1, 2) for c in "iqr"],
    [("n", "VSS", [part(f"xlp{c}.{m}") for m in ("xs1", "xs2", "xdps") for c in "iqr"]),
     ("p", "VDDA", centroid(["xlpi.xout", "xlpq.xout", "xlpr.xout"], 2))],
    [("c", None, [part(f"xlp{c}.xc{k}a") for k in (1, 2, 3) for c in "iqr"]
      + [part(f"xlp{c}.xc{k}b") for k in (3, 2, 1) for c in "rqi"])],
    [("n", "VSS", [dummy(2, 8)] + [part(name) for name in UNITS] + [dummy(2, 8)])],
    [("c", None, [part("xmemi.xs2"), part("xmemi.xs3"), part("xrep.xhold"), part("xcq"),
                  part("xmemq.xs3"), part("xmemq.xs2")])],
    [("p", "vddq", [part(name) for name in channels(
        "mem", "xpp1", "xpp2", "xcp1", "xcp2", "xfp1", "xfp2", "xlc2", "xlc3")]
      + [part("xrep.xtp1"), part("xrep.xtp2")])],
    [("n", "VSS", [part(name) for name in channels(
        "mem", "xpn1", "xpn2", "xcn1", "xcn2", "xfn1", "xfn2")]
      + [part("xrep.xtn1"), part("xrep.xtn2")])],
    [("rs", "VSS", centroid(["xmemi.xr2", "xmemq.xr2"], 2) + centroid(["xmemi.xr3", "xmemq.xr3"], 2)
      + [part(name) for name in channels("mem", "xro", "xrr")] + [part("xrq")])],
    [("n", "VSS", [part(name) for name in channels(
        "mem", "xwfn", "xwfm", "xsfm", "xdfn", "xwpn", "xwcp", "xwcn", "xdcn")]
      + [part("xrep.xwt"), part("xrep.xdt")])],
    [("n", "VSS", [dummy(0.42, 8)] + centroid(["xmemi.xm2", "xmemq.xm2"], 2)
      + [dummy(0.42, 8), dummy(2, 3)] + centroid(["xmemi.xm2k", "xmemq.xm2k"], 2)
      + [dummy(2, 3), dummy(0.5, 1.21)]
      + [stacked(f"xmem{c}.xm3{half}", f"xmem{c}.xm3k{half}") for c, half in (("i", "a"), ("q", "a"), ("q", "b"), ("i", "b"))]
      + [dummy(0.5, 1.21), dummy(4, 8)] + centroid(["xmemi.xm1k", "xmemq.xm1k", "xrep.xk"], 2)
      + [dummy(4, 8)])],
    [("p", "xlpi.pd", [part("xlpi.xcas")]),
     ("p", "xlpr.pd", [part("xlpr.xcas")]),
     ("p", "VDDA", [part(name) for name in channels(
         "mem", "xla", "xlb", "xma", "xmb", "xoba", "xrefp")]),
     ("p", "xlpq.pd", [part("xlpq.xcas")])],
    [("n", "VSS", [part(name) for name in channels(
        "mem", "xtaila", "xtailb", "xina", "xinb", "xrsa", "xrsb", "xnd", "xnm", "xod", "xrd")])],
    [("n", "VSS", [part(name) for name in channels(
        "int", "xwjn", "xdjn1", "xdjn2", "xwrn", "xdrn", "xwhn", "xdhn", "xwmn", "xdmn")])],
    [("p", "vddq", [part(name) for name in channels(
        "int", "xwjp", "xdjp1", "xdjp2", "xwrp", "xdrp", "xwhp", "xdhp", "xwmp", "xdmp")])],
    [("c", None, [part("xinti.xcinta"), part("xintq.xcinta"), part("xintq.xcintb"),
                  part("xinti.xcintb")])],
    [("n", "VSS", [part(name) for name in channels(
        "int", "xjn1", "xjn2", "xrn1", "xrn2", "xhn1", "xhn2", "xmn1", "xmn2")])],
    [("p", "vddq", [part(name) for name in channels(
        "int", "xjp1", "xjp2", "xrp1", "xrp2", "xhp1", "xhp2", "xmp1", "xmp2")])],
]

# segments in each half of a resistor, sized to keep the rows near 20 um tall
SEGMENTS = {"xr1": 4, "xr2": 3, "xr3": 3, "xrs": 2, "xro": 2, "xrr": 2, "xrq": 2}
MEMORY_SEGMENTS = {"xr2": 2, "xr3": 2, "xro": 1, "xrr": 1}

MOS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p",
       "sky130_fd_pr__nfet_01v8_lvt": "nlvt"}


def draw_item(draw, x, y, item, devices, body):
    if "dummy" in item:
        width, length, fingers = item["dummy"]
        kind = "p" if body != "VSS" and body is not None else "n"
        return mos(draw, x, y, kind, width, length, fingers, (body, body, body))
    if "stack" in item:
        lower, upper = (devices[name] for name in item["stack"])
        if (lower["model"] != upper["model"] or lower["params"]["w"] != upper["params"]["w"]
                or lower["nets"][0] != upper["nets"][2]):
            raise ValueError(f"{' and '.join(item['stack'])} are no series pair of one width")
        return stack(draw, x, y, MOS[lower["model"]], lower["params"]["w"], (lower["params"]["l"], upper["params"]["l"]),
                     (lower["nets"][2], lower["nets"][1], upper["nets"][1], upper["nets"][0]))
    name = item["device"]
    device = devices[name]
    model, nets, params = device["model"], device["nets"], device["params"]
    parts = item["parts"]
    if model in MOS:
        fingers = item["fingers"] or max(1, int(params.get("nf", 1)) // parts)
        width = params["w"] / parts / fingers
        return mos(draw, x, y, MOS[model], width, params["l"], fingers, nets[:3])
    if model in RESISTORS:
        leaf = name.split(".")[-1]
        segments = (MEMORY_SEGMENTS if name.startswith("xmem") else SEGMENTS)[leaf]
        if RESISTORS[model][0] < 1.0:
            segments = max(segments, 2)
        middle = name + ".middle"
        ends = [(nets[0], middle), (middle, nets[1])][item["part"]] if parts == 2 else nets[:2]
        return resistor(draw, x, y, model, segments, params["l"] / parts / segments, ends)
    if model == "sky130_fd_pr__cap_mim_m3_1":
        return mim(draw, x, y, params["w"], params["l"], nets)
    if model == "sky130_fd_pr__diode_pw2nd_05v5":
        return diode(draw, x, y, nets)
    raise ValueError(f"no drawing for {model} ({name})")


def draw_island(draw, x, y, kind, body, items, devices):
    pins = []
    extents = []
    inset = {"dnw": 3.6, "c": 0.0}.get(kind, 0.9)
    cursor = x + inset
    gap = {"rn": 1.2, "rs": 1.2, "c": 1.6}.get(kind, 0.6)
    for item in items:
        item_pins, extent = draw_item(draw, cursor + 1.2, y + inset + 0.5, item, devices, body)
        pins += item_pins
        extents.append(extent)
        cursor = extent[2] + gap
    x0 = min(e[0] for e in extents)
    y0 = min(e[1] for e in extents)
    x1 = max(e[2] for e in extents)
    y1 = max(e[3] for e in extents)
    if kind == "c":
        return pins, (x0, y0, x1, y1), extents
    ring = (x0 - 0.5 - 0.29, y0 - 0.5 - 0.29, x1 + 0.5 + 0.29, y1 + 0.5 + 0.29)
    if kind in ("n", "rs"):
        draw.tap_ring(*ring, "psdm")
    elif kind in ("p", "rn"):
        draw.tap_ring(*ring, "nsdm")
        draw.box("nwell", ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[3] + 0.2)
    elif kind == "dnw":
        draw.tap_ring(*ring, "psdm")
        inner = (ring[0] - 0.4, ring[1] - 0.4, ring[2] + 0.4, ring[3] + 0.4)
        deep = (inner[0] - 1.3, inner[1] - 1.3, inner[2] + 1.3, inner[3] + 1.3)
        for bx0, by0, bx1, by1 in ((deep[0] - 0.5, deep[1] - 0.5, deep[2] + 0.5, inner[1]),
                                   (deep[0] - 0.5, inner[3], deep[2] + 0.5, deep[3] + 0.5),
                                   (deep[0] - 0.5, inner[1], inner[0], inner[3]),
                                   (inner[2], inner[1], deep[2] + 0.5, inner[3])):
            draw.box("nwell", bx0, by0, bx1, by1)
        draw.box("dnwell", *deep)
        outer = (deep[0], deep[1], deep[2], deep[3])
        draw.tap_ring(*outer, "nsdm")
        pins.append((outer[0] + 0.145, outer[3] - 0.145, "VDDA"))
        draw.via1(outer[0] + 0.145, outer[3] - 0.145)
        ring_top = deep[3] + 0.5
        pins.append((ring[0] + 0.145, ring[3] - 0.145, body))
        draw.via1(ring[0] + 0.145, ring[3] - 0.145)
        return pins, (deep[0] - 0.5, deep[1] - 0.5, deep[2] + 0.5, ring_top), []
    pins.append((ring[0] + 0.145, ring[3] - 0.145, body))
    draw.via1(ring[0] + 0.145, ring[3] - 0.145)
    well = 0.2 if kind in ("p", "rn") else 0.0
    return pins, (ring[0] - well, ring[1] - well, ring[2] + well, ring[3] + well), []


# routing

def island_gap(left, right):
    kinds = {left, right}
    if "dnw" in kinds:
        return 7.0
    if kinds & {"p", "rn"}:
        return 2.0
    return 1.0


def draw_row(draw, row, x, y, devices):
    pins, obstacles, top, previous = [], [], y, None
    for kind, body, items in row:
        if previous:
            x += island_gap(previous, kind)
        island_pins, box, island_obstacles = draw_island(draw, x, y, kind, body, items, devices)
        pins += island_pins
        obstacles += island_obstacles
        x, top, previous = box[2], max(top, box[3]), kind
    return pins, obstacles, x, top


SWITCHED = ("CLK1", "CLK2", "PRESET", "COARSE", "FINE", "JOIN", "CINT", "XHOLD", "MUXI", "MUXQ",
            "TRACK")
QUIET = ("VSS", "VDDA", "vddq", "NB", "NBC", "PB", "PBC")


def counterpart(net):
    """The quadrature channel's net for an in-phase one."""
    named = {"xi": "xq", "g2i": "g2q", "g3i": "g3q", "di": "dq", "MUXI": "MUXQ"}
    if net in named:
        return named[net]
    for stem in ("xmem", "xint", "xlp", "xmix"):
        if net.startswith(stem + "i."):
            return stem + "q." + net[len(stem) + 2:]
    return None


def assign_tracks(pins, mirrored):
    """Channel tracks: signals, then supplies and bias, then switched nets, with an in-phase net and
    its quadrature twin sharing a track where they lie on either side of the axis."""
    xs = {}
    for px, _, net in pins:
        xs.setdefault(net, []).append(px)

    order, index = {}, 0
    # signals take the lowest tracks, so the metal 2 risers of a switch's two sides stay short
    queue = sorted(xs, key=lambda net: (-kind(net), min(xs[net])))
    previous = None
    while queue:
        net = queue.pop(0)
        if net in order:
            continue
        # twins on tracks of their own get another signal between them, so I and Q do not couple
        if previous is not None and net == counterpart(previous) and kind(net) == 2:
            between = next((other for other in queue if other not in order and kind(other) == 2
                            and other != counterpart(net)), None)
            if between is not None:
                queue.remove(between)
                queue.insert(0, net)
                net = between
        previous = net
        order[net] = index
        twin = counterpart(net)
        if (twin in xs and twin not in order and max(xs[net]) + 0.64 <= min(xs[twin])
                and max(xs[net]) <= 0.3 and min(xs[twin]) >= -0.3):
            order[twin] = index
        # a signal track keeps an empty track beside it
        index += 2 if kind(net) == 2 else 1
    return order


def kind(net):
    """0 for a switched net, 1 for a supply or bias line, 2 for a signal."""
    if net in SWITCHED or net.endswith(("_t", "_b")):
        return 0
    return 1 if net in QUIET else 2


def apart(net, other):
    """Spine pitch between two nets: a signal keeps three pitches from all but supplies and bias."""
    if 2 in (kind(net), kind(other)) and 1 not in (kind(net), kind(other)):
        return 3 * SPINE_PITCH
    return SPINE_PITCH


def clear(net, x, low, high, placed, obstacles):
    return (all(abs(x - other) >= apart(net, name) or high + 0.5 < other_low or low - 0.5 > other_high
                for name, other, other_low, other_high in placed)
            and all(x < box[0] - 0.6 or x > box[2] + 0.6 or high + 0.5 < box[1] or low - 0.5 > box[3]
                    for box in obstacles))


def place_spine(net, span, wanted, placed, obstacles, twin_span=None):
    """The nearest free metal 4 column to the net's pins, clear of other spines and the capacitors;
    with a twin, the mirror column is taken for it as well."""
    twin = counterpart(net)
    for step in range(1200):
        for x in ((wanted + step * 0.35, wanted - step * 0.35) if step else (wanted,)):
            x = snap(x)
            if not clear(net, x, *span, placed, obstacles):
                continue
            if twin_span is not None and (x > -1.0 or not clear(twin, -x, *twin_span, placed, obstacles)):
                continue
            placed.append((net, x, *span))
            if twin_span is not None:
                placed.append((twin, -x, *twin_span))
            return x
    raise SystemExit(f"no room for the spine of {net}")


def build(devices):
    library = gdstk.Library("kuriq")
    cell = library.new_cell("core")
    draw = Drawing(cell)
    scratch = Drawing(gdstk.Cell("scratch"))
    placed = []
    rows = []
    obstacles = []

    # rows are centred on one axis, so each net's spine lies near its pins
    widths, sides = [], {}
    for row in ROWS:
        _, _, width, _ = draw_row(scratch, row, 0.0, 0.0, devices)
        widths.append(width)
        for px, _, net in draw_row(scratch, row, -width / 2, 0.0, devices)[0]:
            sides.setdefault(net, []).append(px)
    mirrored = {net for net in sides if counterpart(net) in sides and max(sides[net]) < -1.0
                and min(sides[counterpart(net)]) > 1.0}

    y = 0.0
    for number, row in enumerate(ROWS):
        pins, row_obstacles, right, top = draw_row(draw, row, round(-widths[number] / 2, 1), y, devices)
        obstacles += row_obstacles
        for kind, body, items in row:
            placed += [item["device"] for item in items if "device" in item]
            placed += [name for item in items if "stack" in item for name in item["stack"]]
        order = assign_tracks(pins, mirrored)
        base = top + 1.5
        tracks = {net: base + index * TRACK_PITCH for net, index in order.items()}
        count = max(order.values()) + 1
        for px, py, net in pins:
            draw.box("met2", px - COLUMN_WIDTH / 2, py - 0.16, px + COLUMN_WIDTH / 2, tracks[net] + 0.185)
            draw.square("via2", px, tracks[net], 0.2)
        rows.append({"pins": pins, "tracks": tracks, "right": right})
        deep = any(kind == "dnw" for kind, _, _ in row)
        following = ROWS[number + 1] if number + 1 < len(ROWS) else []
        deep = deep or any(kind == "dnw" for kind, _, _ in following)
        y = base + count * TRACK_PITCH + (7.0 if deep else 2.0)

    missing = sorted(set(devices) - set(placed))
    if missing:
        raise SystemExit(f"devices not placed: {' '.join(missing)}")

    top = y
    reach, where = {}, {}
    for row in rows:
        for net, track_y in row["tracks"].items():
            low, high = reach.get(net, (track_y, track_y))
            reach[net] = (min(low, track_y), max(high, track_y))
            where.setdefault(net, []).extend(px for px, _, pin_net in row["pins"] if pin_net == net)
    counts = {}
    for row in rows:
        for net in row["tracks"]:
            counts[net] = counts.get(net, 0) + 1
    spined = [net for net in reach if counts[net] > 1 or net in PORTS]
    spined.sort(key=lambda net: reach[net][0] - (top if net in PORTS else reach[net][1]))
    taken = []
    spines = {}

    def span(net):
        low, high = reach[net]
        return (low, max(high, low + 2.0)) if net in PORTS else (low, high)

    for net in spined:
        if net in spines:
            continue
        xs = sorted(where[net])
        twin = counterpart(net)
        if twin in spined:
            # twins take mirror columns, the in-phase one left of the axis
            others = sorted(where[twin])
            wanted = -(abs(xs[len(xs) // 2]) + abs(others[len(others) // 2])) / 2
            spines[net] = place_spine(net, span(net), wanted, taken, obstacles, span(twin))
            spines[twin] = -spines[net]
        else:
            spines[net] = place_spine(net, span(net), xs[len(xs) // 2], taken, obstacles)
    right = max(row["right"] for row in rows)
    for net in PORTS:
        if net not in spines:
            reach[net] = (top - 2.0, top - 2.0)
            spines[net] = place_spine(net, span(net), right + 2.0, taken, obstacles)
    for net in PORTS:
        reach[net] = span(net)

    for row in rows:
        extents = {}
        for net, track_y in row["tracks"].items():
            xs = [px for px, _, pin_net in row["pins"] if pin_net == net]
            x0, x1 = min(xs) - 0.17, max(xs) + 0.17
            if net in spines:
                x0, x1 = min(x0, spines[net] - 0.2), max(x1, spines[net] + 0.2)
                draw.square("via3", spines[net], track_y, 0.2)
            if x1 - x0 < 0.8:
                x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
            extents[net] = (x0, x1)
        # twins on tracks of their own are drawn equally long, so both carry the same wire load
        for net, (x0, x1) in list(extents.items()):
            twin = counterpart(net)
            if twin in extents and row["tracks"][twin] != row["tracks"][net]:
                union = (min(x0, extents[twin][0]), max(x1, extents[twin][1]))
                extents[net] = extents[twin] = union
        for net, (x0, x1) in extents.items():
            track_y = row["tracks"][net]
            draw.box("met3", x0, track_y - 0.17, x1, track_y + 0.17)
    for net, spine_x in spines.items():
        low, high = reach[net]
        draw.box("met4", spine_x - 0.17, low - 0.2, spine_x + 0.17, high + 0.2)
        if net in PORTS:
            draw.box("met4pin", spine_x - 0.17, high - 0.4, spine_x + 0.17, high + 0.2)
            layer, texttype = LAYERS["met4label"]
            cell.add(gdstk.Label(net, (snap(spine_x), snap(high - 0.1)), layer=layer, texttype=texttype))
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "core.gds"))
    arguments = parser.parse_args()
    devices = flatten(read_subcircuits(ROOT / "circuits" / "core.sp"), "core")
    library = build(devices)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
