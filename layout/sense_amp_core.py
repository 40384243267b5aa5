import math
import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "cells/sense_amp_core.spice")
OUT = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build/gds/sense_amp_core.gds")
PCELLS = os.path.join(ROOT, "build/pcells")

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
TEXT = 25

# RULES
SD = 0.38          # diffusion between gates, contact plus 0.11 to poly on each side
LINE = 0.24        # vertical Metal1 from a pin to its track
TRACK, PITCH = 0.3, 0.6
RAIL = 1.0         # vdd and vss on Metal2 over the taps
TAP = 0.5          # tap strips and rings
NW = 0.62          # n-well enclosure and spacing inside thick oxide
COLUMN, COLUMN_PITCH = 0.4, 0.8
EDGE = 5.0         # vdd and vss columns on Metal3
GAP = 1.0          # between islands in a row
RES_LMAX = 20.0    # longer rppd are split into equal segments in series

top = gdstk.Cell("sense_amp_core")
lib = gdstk.Library(unit=1e-6, precision=1e-9)


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Centred rows and columns of square cuts inside a box."""
    nx = max(1, int((x1 - x0 + space) // (size + space)))
    ny = max(1, int((y1 - y0 + space) // (size + space)))
    sx = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    sy = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            box(layer, x, y, x + size, y + size)


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# SCHEMATIC
def microns(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([num]?)", text)
    return float(match.group(1)) * {"n": 1e-3, "u": 1.0, "m": 1e3}.get(match.group(2), 1e6)


devices = {}
for line in open(SCHEMATIC):
    line = line.split(";")[0].split()
    if not line or not line[0].lower().startswith("x"):
        continue
    params = {k: microns(v) if k in ("w", "l") else v for k, v in (p.split("=") for p in line if "=" in p)}
    words = [w for w in line if "=" not in w]
    model = words[-1]
    devices[words[0]] = dict(model=model, nodes=words[1:-1], **params)

for name, dev in devices.items():
    if dev["model"].startswith("sg13_hv"):
        dev["ng"] = int(dev.get("ng", 1))
        dev["wf"] = snap(dev["w"] / dev["ng"])


def mirror_net(net):
    swap = {"a": "b", "b": "a", "p": "n", "n": "p"}
    if net in ("sump", "sumn", "outp", "outn"):
        return net[:-1] + swap[net[-1]]
    match = re.fullmatch(r"(.*_[np]?)([ab])|(.*_)([pn])", net)
    if not match:
        return net
    stem, end = match.group(1) or match.group(3), match.group(2) or match.group(4)
    return stem + swap[end]


# ISLANDS
# An island is one diffusion: strip nets and gate nets from left to right, all
# fingers of one length and width. Devices in a chain share gate and source.
def chain(parts, dummy=None):
    first = devices[parts[0][0]]
    gate, source = first["nodes"][1:3]
    islands, strips, gates = [], [source], []
    if dummy:
        strips, gates = [dummy, source], [dummy]
    for name, count in parts:
        dev = devices[name]
        assert dev["nodes"][1:3] == [gate, source] and (dev["l"], dev["wf"]) == (first["l"], first["wf"]), name
        if strips[-1] != source:
            islands.append(dict(strips=strips, gates=gates))
            strips, gates = [source], []
        for finger in range(count):
            gates.append(gate)
            strips.append(dev["nodes"][0] if finger % 2 == 0 else source)
    if dummy:
        if strips[-1] != dummy:
            islands.append(dict(strips=strips, gates=gates))
            strips, gates = [dummy], []
        strips, gates = strips + [dummy], gates + [dummy]
    islands.append(dict(strips=strips, gates=gates))
    kind = "p" if "pmos" in first["model"] else "n"
    for island in islands:
        island.update(l=first["l"], wf=first["wf"], kind=kind)
    return islands


def split(name, parts, step=2):
    """Finger counts of the parts of a device, multiples of step first."""
    ng = devices[name]["ng"]
    sizes = [step * (ng // (step * parts))] * parts
    for i in range((ng - sum(sizes)) // step):
        sizes[i % parts] += step
    sizes[-1] += ng - sum(sizes)
    return sizes


def around(big, *small):
    """Mirror fingers: the small devices centred between the halves of the big one."""
    left, right = split(big, 2)
    return chain([(big, left)] + [(s, devices[s]["ng"]) for s in small] + [(big, right)])


def single(name):
    return chain([(name, devices[name]["ng"])])


def dummy(like, rail):
    return [dict(strips=[rail, rail], gates=[rail], l=like[0]["l"], wf=like[0]["wf"], kind=like[0]["kind"])]


def flip(islands):
    """Side B of a side A group, mirrored about the core's axis."""
    out = []
    for island in reversed(islands):
        out.append(dict(island, strips=[mirror_net(n) for n in reversed(island["strips"])],
                        gates=[mirror_net(n) for n in reversed(island["gates"])]))
    return out


def width(island):
    return len(island["gates"]) * island["l"] + len(island["strips"]) * SD


# FLOORPLAN
# Rows from the inputs (bottom) to the outputs (top): w signal wells, n NMOS on
# the substrate, r the rppd, p the vdd well. A row is a list of blocks and a block
# is a list of islands; a block with a well net gets its own n-well, tie and p+ ring.
def half_well(name, half):
    dev = devices[name]
    size = split(name, 2)[half]
    return dict(well=dev["nodes"][2], islands=chain([(name, size)], dummy=dev["nodes"][2]))


def quad_n(order):
    units = {"A": "xquad_na", "B": "xquad_nb"}
    sizes = {k: split(v, 4, step=1) for k, v in units.items()}
    islands = []
    for i, key in enumerate(order):
        islands += chain([(units[key], sizes[key][i])])
    end = dummy(islands, "vss")
    return [dict(islands=end + islands + end)]


def pair(*groups):
    """Side A blocks, a centre block, side B mirrored."""
    left = [dict(islands=g) for g in groups[:-1]]
    centre = [dict(islands=groups[-1])] if groups[-1] else []
    return left + centre + [dict(islands=flip(b["islands"])) for b in reversed(left)]


sources = chain([(n, devices[n]["ng"]) for n in
                 ["xpush_p", "xsrc_lift_p", "xsrc_shift_p", "xsrc_fvf_a", "xbias",
                  "xsrc_fvf_b", "xsrc_shift_n", "xsrc_lift_n", "xpush_n"]])
cmc_group = chain([("xcmc_n", devices["xcmc_n"]["ng"]), ("xcmc", devices["xcmc"]["ng"]),
                   ("xcmc_p", devices["xcmc_p"]["ng"])])

# power-down switches, side B mirrored, in the centre of their rows
off_n = (single("xoff_shift_p") + single("xoff_gate_na") + single("xcasd")
         + flip(single("xoff_gate_na")) + flip(single("xoff_shift_p")))
off_p = single("xoff_gate_pa") + single("xoff_ibcore") + flip(single("xoff_gate_pa"))

ROWS = [
    ("w", [half_well("xlift_n", 1), half_well("xlift_p", 1)]),
    ("w", [half_well("xlift_p", 0), half_well("xlift_n", 0)]),
    ("w", [half_well("xquad_pb", 1), half_well("xquad_pa", 1)]),
    ("w", [half_well("xquad_pa", 0), half_well("xquad_pb", 0)]),
    ("n", quad_n("BAAB")),
    ("n", quad_n("ABBA")),
    ("n", pair(single("xshift_p"), around("xoutn_a", "xmirn_a"), off_n)),
    ("n", pair(single("xcasn_a"), single("xfvf_a"), cmc_group)),
    ("r", None),
    ("p", [dict(islands=sources)]),
    ("p", pair(single("xcasp_a"), around("xoutp_a", "xmirp_a"), single("xcopy_a"), off_p)),
]

# Metal3 columns, one per net, side A left of the axis
SPINE_A = ["lift_p", "shift_p", "cs_a", "x_a", "top_a", "outp", "gate_na", "drain_na", "gate_pa", "drain_pa", "sump"]
SPINE = SPINE_A + ["casd", "power_off_hv", "casf", "ibcore", "casn", "power_on_hv", "cmc"] + [mirror_net(n) for n in reversed(SPINE_A)]
column = {net: snap((i - (len(SPINE) - 1) / 2) * COLUMN_PITCH) for i, net in enumerate(SPINE)}


# KIT CELLS
# IHP's PCells are written one at a time by KLayout's Python and read back.
PCELL_SCRIPT = """
import os, sys
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import klayout.db as db
import sg13g2_pycell_lib
layout = db.Layout()
layout.create_cell(sys.argv[1], "SG13_dev", dict(a.split("=") for a in sys.argv[3:]))
layout.write(sys.argv[2])
"""


def pcell(kind, **params):
    tag = "_".join(f"{k}{v}" for k, v in params.items()).replace(".", "p").replace("u", "")
    path = os.path.join(PCELLS, f"{kind}_{tag}.gds")
    if not os.path.exists(path):
        os.makedirs(PCELLS, exist_ok=True)
        args = [f"{k}={v}" for k, v in params.items()]
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c", PCELL_SCRIPT, kind, path] + args, check=True)
    cell = [c for c in gdstk.read_gds(path).cells if c.name == kind][0]
    if not cell.polygons:
        os.remove(path)
        sys.exit(f"PCell {kind} {params} came out empty")
    cell.name = f"{kind}_{tag}"
    if cell.name not in [c.name for c in lib.cells]:
        lib.add(cell)
    return [c for c in lib.cells if c.name == cell.name][0]


# RESISTOR ROW
def segments(name):
    dev = devices[name]
    count = math.ceil(dev["l"] / RES_LMAX - 1e-9)
    return dict(nodes=dev["nodes"][:2], w=dev["w"], l=snap(dev["l"] / count), count=count)


def res_dummy(like):
    return dict(nodes=["vss", "vss"], w=like["w"], l=like["l"], count=1)


pa, pb = segments("xres_pa"), segments("xres_pb")
casn, casf = segments("xres_casn"), segments("xres_casf")
RESISTORS = [res_dummy(pa), pa, res_dummy(pa), res_dummy(casn), casn, casf, res_dummy(casf),
             res_dummy(pb), pb, res_dummy(pb)]


# DEVICES
def draw_island(island, x0, y_top, rail, tap_y, pins):
    l, wf = island["l"], island["wf"]
    y_bottom = y_top - wf
    box(ACTIV, x0, y_bottom, x0 + width(island), y_top)
    if island["kind"] == "p":
        box(PSD, x0 - 0.18, y_bottom - 0.4, x0 + width(island) + 0.18, y_top + 0.4)
    for i, net in enumerate(island["strips"]):
        x = x0 + i * (SD + l) + SD / 2
        cuts(CONT, x - 0.08, y_bottom + 0.07, x + 0.08, y_top - 0.07, 0.16, 0.18)
        if net == rail:
            box(M1, x - LINE / 2, tap_y, x + LINE / 2, y_top + 0.35)
            if rail not in ("vss", "vdd"):
                pins.append((x, tap_y, net))
        else:
            pins.append((x, y_bottom + 0.02, net))
    for j, net in enumerate(island["gates"]):
        x = x0 + SD + j * (SD + l)
        box(GATPOLY, x, y_bottom - 0.18, x + l, y_top + 0.37)
        box(CONT, x + l / 2 - 0.08, y_top + 0.14, x + l / 2 + 0.08, y_top + 0.30)
        if net == rail:
            # dummy gate strapped to the strips on both sides
            box(M1, x - SD / 2 - LINE / 2, y_top + 0.09, x + l + SD / 2 + LINE / 2, y_top + 0.35)
        else:
            pins.append((x + l / 2, y_top + 0.09, net))


def tap_strip(x0, x1, y, kind):
    box(ACTIV, x0, y, x1, y + TAP)
    if kind == "p":
        box(PSD, x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.6)
    cuts(CONT, x0 + 0.1, y + 0.17, x1 - 0.1, y + 0.33, 0.16, 0.34)
    box(M1, x0, y + 0.05, x1, y + 0.45)


def ring(x0, y0, x1, y1):
    """p+ substrate ring, Metal1 all round."""
    for a, b, c, d in [(x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1), (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]:
        box(ACTIV, a, b, c, d)
        box(M1, a, b, c, d)
        box(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        if d - b > c - a:
            b, d = b + TAP, d - TAP
        cuts(CONT, a + 0.1, b + 0.1, c - 0.1, d - 0.1, 0.16, 0.34)


def block_width(block):
    inner = sum(width(i) for i in block["islands"]) + GAP * (len(block["islands"]) - 1)
    return inner + (2 * (TAP + 2 * NW) if "well" in block else 0)


def res_width(res):
    return res["count"] * (res["w"] + 2.0)


def row_width(kind, blocks):
    if kind == "r":
        return sum(res_width(r) for r in RESISTORS)
    return sum(block_width(b) for b in blocks) + GAP * (len(blocks) - 1)


HALF = max(row_width(k, b) for k, b in ROWS) / 2 + 1.0
VDD_X = (HALF, HALF + EDGE)
VSS_X = (HALF + EDGE + 1.0, HALF + 2 * EDGE + 1.0)
X = VSS_X[1]


# ROWS
tracks = {}    # net: list of (y, x0, x1)
wells = {}     # net: list of n-well boxes
rails = {"vss": [], "vdd": []}
vdd_well = None
thin_oxide = None  # the resistor row
y0 = 0.0
for kind, blocks in ROWS:
    pins = []
    x = -row_width(kind, blocks) / 2
    if kind == "r":
        lmax = max(r["l"] for r in RESISTORS)
        y_body = y0 + 1.0 + lmax
        y_top = y_body + 0.43
        for res in RESISTORS:
            cell = pcell("rppd", w=f"{res['w']}u", l=f"{res['l']}u", b="0")
            heads = []
            for k in range(res["count"]):
                xr = x + k * (res["w"] + 2.0)
                top.add(gdstk.Reference(cell, (snap(xr), snap(y_body - res["l"]))))
                heads.append((xr, y_body + 0.13, y_body + 0.43))
                heads.append((xr, y_body - res["l"] - 0.43, y_body - res["l"] - 0.13))
            for k in range(res["count"] - 1):
                # series segments joined bottom to bottom, then top to top
                a, b = (heads[2 * k + 1], heads[2 * k + 3]) if k % 2 == 0 else (heads[2 * k], heads[2 * k + 2])
                box(M1, a[0] + 0.02, a[1], b[0] + res["w"] - 0.02, a[2])
            pins.append((x + res["w"] / 2, y_body + 0.13, res["nodes"][0]))
            end = heads[-2] if res["count"] % 2 == 0 else heads[-1]
            if res["count"] % 2 == 0:
                pins.append((end[0] + res["w"] / 2, end[1], res["nodes"][1]))
            else:
                line = end[0] + res["w"] + 0.6
                box(M1, end[0] + 0.02, end[1], line + LINE, end[2])
                pins.append((line + LINE / 2, end[1], res["nodes"][1]))
            x += res_width(res)
        thin_oxide = [y0 - 0.6, None]
    else:
        # a signal well row has its ring below, then the well's own tie
        well_tap = y0 + TAP + 2 * NW
        tap = well_tap if kind == "w" else y0
        wf = max(i["wf"] for b in blocks for i in b["islands"])
        y_top = tap + TAP + 0.6 + wf
        net = "vdd" if kind == "p" else "vss"
        reach = VDD_X[1] if kind == "p" else X
        box(M2, -reach, y0 + TAP / 2 - RAIL / 2, reach, y0 + TAP / 2 + RAIL / 2)
        rails[net].append(y0 + TAP / 2)
        if kind != "w":
            x1 = x + row_width(kind, blocks)
            tap_strip(x - 0.5, x1 + 0.5, y0, "p" if kind == "n" else "n")
            cuts(VIA1, x, y0 + 0.155, x1, y0 + 0.345, 0.19, 0.81)
        if kind == "p":
            edges = [x - TAP - NW, y0 - NW, x + row_width(kind, blocks) + TAP + NW, y_top + NW]
            vdd_well = edges if vdd_well is None else [min(vdd_well[0], edges[0]), vdd_well[1],
                                                        max(vdd_well[2], edges[2]), edges[3]]
        for block in blocks:
            rail = block.get("well", net)
            xi = x
            if "well" in block:
                xi = x + TAP + 2 * NW
                inner = block_width(block) - 2 * (TAP + 2 * NW)
                well = (x + TAP + NW, y0 + TAP + NW, xi + inner + NW, y_top + NW)
                box(NWELL, *well)
                wells.setdefault(rail, []).append(well)
                tap_strip(xi, xi + inner, well_tap, "n")
                block["ring"] = (x, y0, x + block_width(block))
            for island in block["islands"]:
                draw_island(island, xi, y_top, rail, tap + TAP - 0.05, pins)
                xi += width(island) + GAP
            x += block_width(block) + GAP

    # CHANNEL
    # one Metal2 track per net above the row; every pin rises on Metal1 to its own track
    order = {net: i for i, net in enumerate(SPINE)}
    # gate pins start highest, so gate nets take the lowest tracks and gate lines stay short
    start = {}
    for p in pins:
        start[p[2]] = max(start.get(p[2], -1e9), p[1])
    nets = sorted(start, key=lambda n: (-round(start[n], 2), order.get(n, -1), n))
    channel = y_top + 0.8
    for k, net in enumerate(nets):
        y = channel + 0.15 + k * PITCH
        xs = [p[0] for p in pins if p[2] == net]
        if net in column:
            xs.append(column[net])
        x0, x1 = min(xs) - 0.2, max(xs) + 0.2
        if net in ("vss", "vdd"):
            x0, x1 = -X, X
        box(M2, x0, y - TRACK / 2, x1, y + TRACK / 2)
        tracks.setdefault(net, []).append((y, x0, x1))
        for p in pins:
            if p[2] == net:
                box(M1, p[0] - LINE / 2, p[1], p[0] + LINE / 2, y + 0.15)
                via1(p[0], y)
    y_end = channel + len(nets) * PITCH
    if kind == "w":
        for block in blocks:
            bx0, by0, bx1 = block["ring"]
            ring(bx0, by0, bx1, y_end + 0.7)
            cuts(VIA1, bx0 + 0.1, by0 + 0.155, bx1 - 0.1, by0 + 0.345, 0.19, 0.81)
            for y, _, _ in tracks.get("vss", []):
                if channel < y < y_end:
                    via1(bx0 + 0.25, y)
                    via1(bx1 - 0.25, y)
        y_end += 0.7
    if kind == "r":
        thin_oxide[1] = y_end + 0.6
    y0 = y_end + 1.2

Y_BOTTOM, Y_TOP = -3.0, y0 + 2.0

# WELLS AND THICK OXIDE
box(NWELL, *vdd_well)
box(TGO, -X - 1.0, Y_BOTTOM - 1.0, X + 1.0, thin_oxide[0])
box(TGO, -X - 1.0, thin_oxide[1], X + 1.0, Y_TOP + 1.0)

# OUTPUT CAPACITOR PLACES
# The cmim of each output stack down from the top edge on its own net's side of the
# spine, side B mirroring side A plate for plate.
CAP_GAP = 2.0
caps = [(n, d) for n, d in devices.items() if d["model"] == "cap_cmim"]
plates = {}    # cap name: (x0, y0) of its PCell frame
for name, dev in caps:
    plus = dev["nodes"][0]
    side = 1 if column[plus] > 0 else -1
    level = sum(1 for other in plates if devices[other]["nodes"][0] == plus)
    inner = abs(column[plus]) + 2.0
    x0 = inner if side > 0 else -inner - dev["w"] - 1.2
    y0 = Y_TOP - 2.0 - (level + 1) * (dev["l"] + 1.2) - level * CAP_GAP
    plates[name] = (x0, y0)
frames = sorted((devices[n]["w"], devices[n]["l"], round(abs(x + devices[n]["w"] / 2 + 0.6), 3), round(y, 3))
                for n, (x, y) in plates.items())
assert all(frames[k] == frames[k + 1] for k in range(0, len(frames), 2)), "output capacitors not mirrored"
assert min(y for _, y in plates.values()) > Y_BOTTOM, "output capacitors overrun the core"
plate_centres = {}
for name, (x0, y0) in plates.items():
    plate_centres.setdefault(devices[name]["nodes"][0], []).append(snap(y0 + 0.6 + devices[name]["l"] / 2))

# COLUMNS
PORTS_UP, PORTS_DOWN = ["outp", "outn", "cmc", "ibcore", "power_on_hv", "power_off_hv"], ["sump", "sumn"]
for net, x in column.items():
    ys = [t[0] for t in tracks.get(net, [])]
    if not ys:
        continue
    y0, y1 = min(ys + plate_centres.get(net, [])) - 0.2, max(ys) + 0.2
    if net in PORTS_UP:
        y1 = Y_TOP
    if net in PORTS_DOWN:
        y0 = Y_BOTTOM
    box(M3, x - COLUMN / 2, y0, x + COLUMN / 2, y1)
    for y in ys:
        via2(x, y)
    if net in PORTS_UP + PORTS_DOWN:
        top.add(gdstk.Label(net, (x, y1 - 0.5 if net in PORTS_UP else y0 + 0.5), layer=M3[0], texttype=TEXT))

# SUPPLY RAILS
for net, (a, b) in (("vss", VSS_X), ("vdd", VDD_X)):
    ys = rails[net] + [t[0] for t in tracks.get(net, [])]
    y0, y1 = (Y_BOTTOM, Y_TOP) if net == "vss" else (min(ys) - 0.5, max(ys) + 0.5)
    for side in (1, -1):
        box(M3, side * a, y0, side * b, y1)
        for y in ys:
            half = 0.5 if y in rails[net] else 0.15
            cuts(VIA2, min(side * a, side * b) + 0.2, y - half + 0.05, max(side * a, side * b) - 0.2, y + half - 0.05,
                 0.19, 0.29)
    top.add(gdstk.Label(net, (-(a + b) / 2, (y0 + y1) / 2), layer=M3[0], texttype=TEXT))

# OUTPUT CAPACITORS
# The top plate reaches its net's column through a TopVia1 stack, the bottom plate
# the vss rail through a Metal4 strap.
def stack(x, y):
    for layer, half in ((TOPMETAL1, 0.82), (TOPVIA1, 0.21), (M5, 0.31), (VIA4, 0.095), (M4, 0.2), (VIA3, 0.095)):
        box(layer, x - half, y - half, x + half, y + half)


def strap(x_plate, x_to, y, net):
    if net in ("vss", "vdd"):
        edge = VSS_X if net == "vss" else VDD_X
        x_to = math.copysign((edge[0] + edge[1]) / 2, x_plate)
    margin = EDGE / 2 if net in ("vss", "vdd") else 1.0
    box(M4, min(x_plate, x_to) - margin, y - 1.0, max(x_plate, x_to) + margin, y + 1.0)
    cuts(VIA4, x_plate - 1.0, y - 0.9, x_plate + 1.0, y + 0.9, 0.19, 0.29)
    if net in ("vss", "vdd"):
        cuts(VIA3, x_to - EDGE / 2 + 0.2, y - 0.9, x_to + EDGE / 2 - 0.2, y + 0.9, 0.19, 0.29)
    else:
        box(VIA3, x_to - 0.095, y - 0.095, x_to + 0.095, y + 0.095)


for name, (x0, y0) in plates.items():
    dev = devices[name]
    plus, minus = dev["nodes"]
    side = 1 if x0 > 0 else -1
    cell = pcell("cmim", w=f"{dev['w']}u", l=f"{dev['l']}u")
    top.add(gdstk.Reference(cell, (snap(x0 + 0.6), snap(y0 + 0.6))))
    yc = snap(y0 + 0.6 + dev["l"] / 2)
    edge = x0 + 0.6 + 0.47 if side > 0 else x0 + 0.6 + dev["w"] - 0.47
    box(TOPMETAL1, min(edge, column[plus]) - 0.82, yc - 0.82, max(edge, column[plus]) + 0.82, yc + 0.82)
    stack(column[plus], yc)
    strap(x0 + 0.6 + dev["w"] / 2, column.get(minus, 0.0), yc + dev["l"] / 4, minus)

lib.add(top)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
lib.write_gds(OUT)

# REPORT
for net in ("cs_a", "cs_b", "lift_p", "lift_n"):
    area = sum((b[2] - b[0]) * (b[3] - b[1]) for b in wells.get(net, []))
    perimeter = sum(2 * (b[2] - b[0] + b[3] - b[1]) for b in wells.get(net, []))
    print(f"n-well {net}: {area:.1f} um2, {perimeter:.1f} um")
print(f"cell {2 * X:.1f} x {Y_TOP - Y_BOTTOM:.1f} um")
