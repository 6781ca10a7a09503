"""core: gate_quad, bpsk_mod and driver drawn from the kit's PCells, mirrored about x = 0."""

import math
import os
import pathlib
import re
import shutil
import sys
import tempfile

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402

# the kit's library writes and deletes fixed names in the temporary folder while it loads, so two
# layouts built at once (the planted faults' builds) removed each other's file; each build gets its own
tempfile.tempdir = tempfile.mkdtemp(prefix="core-layout-")
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = None

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build/layout/core.gds"

# device sizes, checked against the netlists: a size change is one line here
DEVICES = {
    "quad": ("ip/gate_quad.sp", ["xsa", "xsb", "xsc", "xsd"], "nmos", {"w": "8u", "l": "0.13u", "ng": "1"}),
    "restore": ("ip/gate_quad.sp", ["xra", "xrb"], "rppd", {"w": "1u", "l": "1.6u", "b": "0"}),
    "commutator": ("ip/bpsk_mod.sp", ["xs1", "xs2", "xs3", "xs4"], "nmos", {"w": "8u", "l": "0.13u", "ng": "1"}),
    "coupling": ("ip/driver.sp", ["xcp", "xcn"], "cmim", {"w": "25u", "l": "25u"}),
    "gate_bias": ("ip/driver.sp", ["xrbp", "xrbn"], "rppd", {"w": "0.5u", "l": "40u", "b": "0"}),
    "driver": ("ip/driver.sp", ["xmp", "xmn"], "nmos", {"w": "100u", "l": "0.13u", "ng": "10"}),
    "termination": ("ip/driver.sp", ["xrlp", "xrln"], "rsil", {"w": "4u", "l": "28u", "b": "0"}),
}

# placement (um)
PAIR_GAP = 1.0        # diffusion gap inside a switch pair
CENTRE_GAP = 10.0     # inner switches apart: b's bp/bn stay beyond a's 8 um extraction halo
TRACK_CLEAR = 9.0     # a and b to the bp/bn tracks, beyond the same halo
ROW_GAP = 10.0        # quad to commutator: mp/mn beyond the halo of bp/bn
CAP_GAP = 3.0
TRACK_W = 0.6
TRACK_PITCH = 2.2     # wide gaps keep the pairs' mutual capacitance low

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut, space across x, space along y (arrays need the wider space in one direction only),
# enclosure below, enclosure above
CUTS = {
    "Via1": (0.19, 0.29, 0.22, 0.05, 0.05), "Via2": (0.19, 0.29, 0.22, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.22, 0.05, 0.05), "Via4": (0.19, 0.29, 0.22, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.1, 0.42),
}
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# sheet (ohm/sq) and cut (ohm) resistances: typical from the kit's typical interconnect technology
# file; high end from the Max column of its process specification, the kit having no worst-case file
ITF = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf").read_text()
TYPICAL = {name: float(value) for name, value in re.findall(r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([\d.]+)", ITF)}
TYPICAL.update({name: float(value) for name, value in re.findall(r"VIA\s+(\w+)\s*\{[^}]*RPV=([\d.]+)", ITF)})
HIGH = {  # SG13G2 Process Specification Rev. 1.2, 2.13 (RSMET1-5, RSTM1) and 2.14 (RCM1NSD, RCM1NPLY, RVIA1-4, RTV1)
    "Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103, "TopMetal1": 0.021,
    "ContIntActiv": 22.0, "Cont": 20.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0,
}
VALUES = {"typical": TYPICAL, "high end": HIGH}
LIMIT = 0.5           # ohm, any high-current path, at either value set
PINS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}


def um(text):
    scale = {"u": 1.0, "n": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def check_sizes():
    """Every table size must equal the netlist's."""
    for group, (path, names, _, params) in DEVICES.items():
        text = (ROOT / path).read_text().lower()
        for name in names:
            line = re.search(rf"^{name}\s.*$", text, re.M)
            if not line:
                sys.exit(f"core.py: {name} not found in {path}")
            found = dict(re.findall(r"(\w+)=(\S+)", line.group(0)))
            for key, value in params.items():
                if key not in found or abs(um(found[key]) - um(value)) > 1e-6:
                    sys.exit(f"core.py: {path} {name} has {key}={found.get(key)}, DEVICES['{group}'] says {value}")


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
L = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(low, high, x1, y1, x2, y2):
    """Metal on every level from low to high over the box, with as many cuts as fit; the cuts per level."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        box(METALS[level], x1, y1, x2, y2)
    counts = {}
    for level in range(first, last):
        cut, space_x, space_y, enc_low, enc_high = CUTS[VIAS[level]]
        enc = max(enc_low, enc_high)
        for lo, hi, space, axis in ((x1, x2, space_x, "x"), (y1, y2, space_y, "y")):
            count = max(1, int((hi - lo - 2 * enc + space) // (cut + space)))
            start = (lo + hi - count * cut - (count - 1) * space) / 2
            if axis == "x":
                xs = [start + k * (cut + space) for k in range(count)]
            else:
                ys = [start + k * (cut + space) for k in range(count)]
        for x in xs:
            for y in ys:
                box(VIAS[level], x, y, x + cut, y + cut)
        counts[VIAS[level]] = len(xs) * len(ys)
    return counts


# a path is a list of terms, each a function of the value set
def bar(length, width, *metals, share=1):
    """A bar's resistance; stacked layers, joined by via arrays along it, in parallel; share alike bars in parallel."""
    return lambda v: length / width / sum(1 / v[metal] for metal in metals) / share


def cuts(via, count, share=1):
    return lambda v: v[via] / count / share


def ladder(length, width, low, high, stack, per_um):
    """In at one end of the low layer, out at the other end of the high one, the two joined along
    the way by per_um stacks of cuts a um (the layers between not counted): two coupled lines,
    R = (ra rb L + (ra^2 + rb^2) coth(kL)/k + 2 ra rb csch(kL)/k) / (ra + rb), k^2 = g (ra + rb)."""
    def ohm(v):
        ra, rb = v[low] / width, v[high] / width
        k = math.sqrt(per_um / sum(v[via] for via in stack) * (ra + rb))
        return (ra * rb * length + (ra ** 2 + rb ** 2) / (k * math.tanh(k * length))
                + 2 * ra * rb / (k * math.sinh(k * length))) / (ra + rb)
    return ohm


def label(name, metal, x, y, half=0.1):
    top.shapes(layout.layer(PINS[metal], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    top.shapes(layout.layer(PINS[metal], 2)).insert(db.DBox(x - half, y - half, x + half, y + half))


def pcell(group):
    _, _, kind, params = DEVICES[group]
    return layout.create_cell(kind, "SG13_dev", params)


def extent(cell, layer, trans=db.DTrans()):
    region = db.Region(cell.begin_shapes_rec(L[layer])).transformed(trans.to_itype(layout.dbu))
    return region.bbox().to_dtype(layout.dbu)


def place(cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def tap(x1, y1, x2, y2):
    """ptap1 strip over the box (0.78 um across), its metal tied to whatever vss metal covers it."""
    length = max(x2 - x1, y2 - y1)
    size = f"{round(length, 2)}u"
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": size, "l": "0.78u"} if x2 - x1 > y2 - y1 else {"w": "0.78u", "l": size})
    place(cell, db.DTrans(db.DVector(min(x1, x2), min(y1, y2))))


check_sizes()
for group in ("quad", "commutator"):
    if DEVICES[group][3]["ng"] != "1":
        sys.exit(f"core.py: the {group} switches are drawn as single fingers on their side")
switch = pcell("quad")
commutator_switch = pcell("commutator")

# a single-finger switch turned on its side: diffusion strip at the bottom, gate, strip at the top
turn = db.DTrans(db.DTrans.R90)
active = extent(switch, "Activ", turn)
WIDTH = active.width()
HEIGHT = active.height()
gate = extent(switch, "GatPoly", turn)
GATE_Y = gate.center().y - active.bottom
GATE_L = gate.height()
strips = sorted(db.Region(switch.begin_shapes_rec(L["Metal1"])).transformed(turn.to_itype(layout.dbu)).each(),
                key=lambda polygon: polygon.bbox().bottom)
LOW_TOP = strips[0].bbox().top * layout.dbu - active.bottom
HIGH_BOTTOM = strips[-1].bbox().bottom * layout.dbu - active.bottom

X_INNER = CENTRE_GAP / 2 + WIDTH / 2
X_OUTER = X_INNER + WIDTH + PAIR_GAP
BAR = 0.45            # metal1 past the diffusion, where the vias land
PAD = 0.45            # gate contact centre past the diffusion end


def switch_at(cell, x, y, pad_side):
    """Switch centred at x with its diffusion from y; its gate contact on pad_side (-1 left, +1 right)."""
    trans = db.DTrans(db.DTrans.R90, db.DVector(x - active.center().x, y - active.bottom))
    place(cell, trans)
    end = x + pad_side * WIDTH / 2
    centre = y + GATE_Y
    box("GatPoly", end, centre - GATE_L / 2, end + pad_side * (PAD + 0.16), centre + GATE_L / 2)
    box("GatPoly", end + pad_side * (PAD - 0.16), centre - 0.16, end + pad_side * (PAD + 0.16), centre + 0.16)
    box("Cont", end + pad_side * PAD - 0.08, centre - 0.08, end + pad_side * PAD + 0.08, centre + 0.08)
    box("Metal1", end + pad_side * PAD - 0.15, centre - 0.15, end + pad_side * PAD + 0.15, centre + 0.15)
    box("Via1", end + pad_side * PAD - 0.095, centre - 0.095, end + pad_side * PAD + 0.095, centre + 0.095)
    box("Metal1", x - WIDTH / 2, y - BAR, x + WIDTH / 2, y + LOW_TOP)
    box("Metal1", x - WIDTH / 2, y + HIGH_BOTTOM, x + WIDTH / 2, y + HEIGHT + BAR)
    return end + pad_side * PAD, centre


def lead(x, y1, y2):
    """Gate lead in metal2 from a contact to a metal3 track."""
    box("Metal2", x - 0.2, min(y1, y2) - 0.2, x + 0.2, max(y1, y2) + 0.2)
    vias("Metal2", "Metal3", x - 0.2, y2 - 0.2, x + 0.2, y2 + 0.2)


def cross(y_upper, y_lower, z_left, z_right, bridge_left, bridge_right):
    """Two tracks swap at x = 0: the upper-left net steps down in metal3, the lower-left one
    bridges up in metal4. Each end is the x where that track starts or stops."""
    half = TRACK_W / 2
    step = 1.5
    box("Metal3", z_left, y_upper - half, half, y_upper + half)
    box("Metal3", -half, y_lower - half, half, y_upper + half)
    box("Metal3", -half, y_lower - half, z_right, y_lower + half)
    box("Metal3", bridge_left, y_lower - half, -step + half, y_lower + half)
    vias("Metal3", "Metal4", -step - half, y_lower - half, -step + half, y_lower + half)
    box("Metal4", -step - half, y_lower - half, step + half, y_lower + half)
    box("Metal4", step - half, y_lower - half, step + half, y_upper + half)
    vias("Metal3", "Metal4", step - half, y_upper - half, step + half, y_upper + half)
    box("Metal3", step - half, y_upper - half, bridge_right, y_upper + half)


def drop(x, y_bar, y_track):
    """A strip's via cluster at x and a metal2 drop from it to a metal3 track."""
    vias("Metal1", "Metal2", x - 0.5, y_bar - 0.175, x + 0.5, y_bar + 0.175)
    box("Metal2", x - TRACK_W / 2, min(y_bar, y_track) - 0.175, x + TRACK_W / 2, max(y_bar, y_track) + 0.175)
    if y_track != y_bar:
        vias("Metal2", "Metal3", x - TRACK_W / 2, y_track - TRACK_W / 2, x + TRACK_W / 2, y_track + TRACK_W / 2)


# quad: SA SC | SD SB, drains (bp, bn) on top, a and b below. Inside the halo, a sees bp and bn
# only through SA and SC, translated copies of one drawing, so the two couplings are equal.
Y_QUAD = 0.0
low_bar = Y_QUAD - BAR / 2 - 0.02
high_bar = Y_QUAD + HEIGHT + BAR / 2 + 0.02
T_LOWER = Y_QUAD + LOW_TOP + TRACK_CLEAR + TRACK_W / 2
T_UPPER = T_LOWER + TRACK_PITCH
T_GOFF = T_UPPER + 1.4
T_GATE = T_GOFF + 1.2
pads = {}
for side in (-1, 1):
    pads[("gate", side)] = switch_at(switch, side * X_OUTER, Y_QUAD, side)
    pads[("goff", side)] = switch_at(switch, side * X_INNER, Y_QUAD, -side)
    # a (left) or b (right): both sources in one bar
    box("Metal1", side * (X_OUTER + WIDTH / 2), Y_QUAD - BAR, side * (X_INNER - WIDTH / 2), Y_QUAD + LOW_TOP)
for side in (-1, 1):
    lead(pads[("gate", side)][0], pads[("gate", side)][1], T_GATE)
    lead(pads[("goff", side)][0], pads[("goff", side)][1], T_GOFF)
box("Metal3", pads[("gate", -1)][0] - 0.2, T_GATE - 0.3, pads[("gate", 1)][0] + 0.2, T_GATE + 0.3)
box("Metal3", pads[("goff", -1)][0] - 0.2, T_GOFF - 0.3, pads[("goff", 1)][0] + 0.2, T_GOFF + 0.3)
label("gate", "Metal3", 0, T_GATE)
label("goff", "Metal3", 0, T_GOFF)

# bp feeds SA and SD, bn feeds SC and SB; they swap tracks once, at the centre
drop(-X_OUTER, high_bar, T_UPPER)
drop(-X_INNER, high_bar, T_LOWER)
drop(X_INNER, high_bar, T_LOWER)
drop(X_OUTER, high_bar, T_UPPER)
port_x = X_OUTER + WIDTH / 2
cross(T_UPPER, T_LOWER, -port_x, X_INNER + 0.5, -X_INNER - 0.5, port_x)
label("bp", "Metal3", -port_x + 0.3, T_UPPER)
label("bn", "Metal3", port_x - 0.3, T_UPPER)

# commutator: S1 S3 | S4 S2, a and b on top, mp and mn below
Y_COMM = Y_QUAD - ROW_GAP
comm_low = Y_COMM - BAR / 2 - 0.02
comm_high = Y_COMM + HEIGHT + BAR / 2 + 0.02
T_Q = Y_COMM + HEIGHT + BAR + 3.0
T_QB = T_Q - 1.0
T_VSW = T_Q + 1.4
for side in (-1, 1):
    pads[("q", side)] = switch_at(commutator_switch, side * X_OUTER, Y_COMM, side)
    pads[("qb", side)] = switch_at(commutator_switch, side * X_INNER, Y_COMM, -side)
    box("Metal1", side * (X_OUTER + WIDTH / 2), Y_COMM + HIGH_BOTTOM, side * (X_INNER - WIDTH / 2), Y_COMM + HEIGHT + BAR)
    lead(pads[("q", side)][0], pads[("q", side)][1], T_Q)
    lead(pads[("qb", side)][0], pads[("qb", side)][1], T_QB)
    # a and b legs, one under each switch
    for x in (side * X_OUTER, side * X_INNER):
        vias("Metal1", "Metal2", x - 0.5, low_bar - 0.175, x + 0.5, low_bar + 0.175)
        vias("Metal1", "Metal2", x - 0.5, comm_high - 0.175, x + 0.5, comm_high + 0.175)
        box("Metal2", x - TRACK_W / 2, comm_high, x + TRACK_W / 2, low_bar)
box("Metal3", pads[("q", -1)][0] - 0.2, T_Q - 0.3, pads[("q", 1)][0] + 0.2, T_Q + 0.3)
box("Metal3", pads[("qb", -1)][0] - 0.2, T_QB - 0.3, pads[("qb", 1)][0] + 0.2, T_QB + 0.3)
label("q", "Metal3", 0, T_Q)
label("qb", "Metal3", 0, T_QB)

# restore resistors on the pair's axis, a (b) above, vsw below
restore = pcell("restore")
r_heads = sorted(db.Region(restore.begin_shapes_rec(L["Metal1"])).each(), key=lambda polygon: polygon.bbox().bottom)
r_top = r_heads[-1].bbox().to_dtype(layout.dbu)
r_bottom = r_heads[0].bbox().to_dtype(layout.dbu)
X_PAIR = (X_OUTER + X_INNER) / 2
for side in (-1, 1):
    x = side * X_PAIR
    shift = db.DVector(x - r_top.center().x, Y_QUAD - BAR - 0.8 - r_top.top)
    place(restore, db.DTrans(shift))
    head = r_top.moved(shift)
    box("Metal1", head.left, head.bottom, head.right, Y_QUAD - BAR)
    foot = r_bottom.moved(shift)
    vias("Metal1", "Metal3", foot.left, foot.bottom, foot.right, foot.top)
    box("Metal3", x - 0.4, foot.bottom, x + 0.4, T_VSW)
box("Metal3", -X_PAIR - 0.4, T_VSW - 0.3, X_PAIR + 0.4, T_VSW + 0.3)
label("vsw", "Metal3", 0, T_VSW)

# mp and mn below the commutator, swapped once at the centre like bp and bn
U_UPPER = Y_COMM - BAR - 1.7
U_LOWER = U_UPPER - TRACK_PITCH
drop(-X_OUTER, comm_low, U_LOWER)
drop(-X_INNER, comm_low, U_UPPER)
drop(X_INNER, comm_low, U_UPPER)
drop(X_OUTER, comm_low, U_LOWER)
cross(U_UPPER, U_LOWER, -X_INNER - 0.5, X_OUTER + 0.5, -X_OUTER - 0.5, X_INNER + 0.5)

# coupling caps: top plate (topmetal1) on mp or mn, bottom plate (metal5) is gp or gn
cap = pcell("coupling")
plate = extent(cap, "Metal5")
cap_top_metal = extent(cap, "TopMetal1")
X_CAP = CAP_GAP / 2 + plate.width() / 2
Y_CAP_TOP = U_LOWER - TRACK_W / 2 - 2.0 - 0.7
Y_CAP_BOT = Y_CAP_TOP - plate.height()
for side in (-1, 1):
    x = side * X_CAP
    shift = db.DVector(x - plate.center().x, Y_CAP_TOP - plate.top)
    place(cap, db.DTrans(shift))
    vias("Metal3", "Metal5", x - 1.0, U_LOWER - 2.0 - TRACK_W / 2, x + 1.0, U_LOWER + TRACK_W / 2)
    vias("Metal5", "TopMetal1", x - 1.0, U_LOWER - 2.0 - TRACK_W / 2, x + 1.0, U_LOWER - TRACK_W / 2)
    box("TopMetal1", x - 1.0, U_LOWER - TRACK_W / 2, x + 1.0, cap_top_metal.moved(shift).top - 1.0)

# driver pair under the caps: fingers upright, gates strapped on top, sources down into a vss bus,
# drains up to a metal3 plate
driver = pcell("driver")
d_active = extent(driver, "Activ")
fingers = [polygon.bbox().to_dtype(layout.dbu) for polygon in db.Region(driver.begin_shapes_rec(L["GatPoly"])).each()]
d_contacts = db.Region(driver.begin_shapes_rec(L["Cont"]))
d_strips = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in db.Region(driver.begin_shapes_rec(L["Metal1"])).each()),
                  key=lambda strip: strip.left)
Y_DRIVER = Y_CAP_BOT - 1.8 - d_active.height()
poly_top = max(finger.top for finger in fingers)
STRAP = 0.29          # each strip strapped 0.29 um wide: 0.22 um apart at the fingers' 0.51 um pitch
Y_BUS_TOP = Y_DRIVER - 0.45
Y_BUS_BOT = Y_BUS_TOP - 3.0
OUT_W = 6.0           # drain column beside each driver, in metal3 over the bus: about 2 squares to the pin
DRAIN_DROP = 0.23     # drain strips below the diffusion, 0.22 um from the bus: one more via1 and via2 each
HEAD_OUT = 1.3        # far head's via field past the head, 0.47 um from vbd

termination = pcell("termination")
t_heads = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in db.Region(termination.begin_shapes_rec(L["Metal1"])).each()),
                 key=lambda head: head.bottom)
t_body = extent(termination, "PolyRes")
X_OUT = X_CAP + plate.width() / 2 + 1.3
X_BIAS = max(X_OUT + 0.75, 1.4 + t_heads[-1].top - t_heads[0].bottom + 0.4) + 1.7
X_SPINE = X_BIAS + 2.3
Y_TERM_TOP = Y_BUS_BOT - 0.6
Y_TERM_BOT = Y_TERM_TOP - t_body.width()
Y_RUN_BOT = Y_TERM_BOT - 0.8  # far head's via field below the body, 0.8 um from vbd
OUTPUT = {-1: "outp", 1: "outn"}
ohms = {}
column = {}
for side in (-1, 1):
    x = side * X_CAP
    trans = db.DTrans(db.DTrans.M90) if side > 0 else db.DTrans()
    local = d_active.transformed(trans)
    shift = db.DVector(x - local.center().x, Y_DRIVER - local.bottom)
    place(driver, db.DTrans(shift) * trans)

    def at(b):
        return b.transformed(trans).moved(shift)
    left, right = at(d_active).left, at(d_active).right
    bottom, top_y = Y_DRIVER, Y_DRIVER + d_active.height()
    # gate strap
    strap_low = top_y + (poly_top - d_active.top)
    box("GatPoly", left + 0.2, strap_low, right - 0.2, strap_low + 0.5)
    for finger in fingers:
        fx = at(finger).center().x
        box("Cont", fx - 0.08, strap_low + 0.17, fx + 0.08, strap_low + 0.33)
    box("Metal1", left + 0.3, strap_low + 0.07, right - 0.3, strap_low + 0.5)
    vias("Metal1", "Metal2", x - 1.0, strap_low + 0.07, x + 1.0, strap_low + 0.5)
    box("Metal2", x - 1.0, strap_low + 0.07, x + 1.0, Y_CAP_BOT + 1.5)
    vias("Metal2", "Metal5", x - 1.0, Y_CAP_BOT + 0.3, x + 1.0, Y_CAP_BOT + 1.5)
    # sources in metal1 and metal2 down into the bus, drains through via1 and via2 to the plate
    drain_cuts = {}
    for index, strip in enumerate(d_strips):
        cx = at(strip).center().x
        if index % 2 == 0:
            vias("Metal1", "Metal2", cx - STRAP / 2, Y_BUS_TOP, cx + STRAP / 2, top_y)
        else:
            for via, count in vias("Metal1", "Metal3", cx - STRAP / 2, bottom - DRAIN_DROP, cx + STRAP / 2, top_y).items():
                drain_cuts[via] = drain_cuts.get(via, 0) + count
    outer = left if side < 0 else right
    column[side] = (outer + side * 0.5, outer + side * (0.5 + OUT_W))
    box("Metal3", right if side < 0 else left, bottom, column[side][1], top_y)
    box("Metal3", column[side][0], Y_RUN_BOT, column[side][1], top_y)
    # the output pin on the plate's middle, where the drains' current spreads least
    pin = db.DPoint(x, (bottom + top_y) / 2)
    label(OUTPUT[side], "Metal3", pin.x, pin.y)
    tap(left, bottom - 1.7, right, bottom - 0.92)
    label("vss", "Metal2", x, (Y_BUS_TOP + Y_BUS_BOT) / 2)

    # a strip collects its current evenly along its length, so it counts a third of it; the two end
    # source strips serve one finger each, so the strips count as ng/2 in parallel, and so do their
    # diffusion contacts
    strips = int(DEVICES["driver"][3]["ng"]) / 2
    per_strip = [len(list(d_contacts.interacting(db.Region(strip.to_itype(layout.dbu))).each())) for strip in d_strips]
    height, width = top_y - bottom, right - left
    ohms[f"{OUTPUT[side]} sources to vss pin"] = [
        cuts("ContIntActiv", min(per_strip[0::2]), strips),
        bar(height / 3 + Y_DRIVER - Y_BUS_TOP, STRAP, "Metal1", "Metal2", share=strips),
        bar(width / 2 / 3, Y_BUS_TOP - Y_BUS_BOT, "Metal1", "Metal2", share=2)]
    # the plate gathers the drains from each side of the pin
    ohms[f"{OUTPUT[side]} drain to pin"] = [
        cuts("ContIntActiv", sum(per_strip[1::2])),
        *(cuts(via, count) for via, count in drain_cuts.items()),
        bar(width / 2 / 3, height, "Metal3", share=2)]
    # the termination's current up the column from the far head's field, then across the plate
    ohms[f"{OUTPUT[side]} drain column to pin"] = [
        bar(pin.y - (Y_RUN_BOT + Y_TERM_TOP) / 2, OUT_W, "Metal3"),
        bar(abs(sum(column[side]) / 2 - pin.x), height, "Metal3")]

# vss bus under both drivers, metal1 to metal5 between the drain columns, joined to both spines
# above the bias resistors' heads
X_BUS = X_BIAS - 1.0
vias("Metal1", "Metal2", -X_BUS, Y_BUS_BOT, X_BUS, Y_BUS_TOP)
vias("Metal2", "Metal5", column[-1][0] + 0.4, Y_BUS_BOT, column[1][0] - 0.4, Y_BUS_TOP)
ohms["vss pin to vss pin"] = [bar(2 * X_CAP, Y_BUS_TOP - Y_BUS_BOT, *METALS[:5])]
for side in (-1, 1):
    for metal in ("Metal1", "Metal2"):
        box(metal, side * X_BUS, Y_BUS_TOP - 1.5, side * X_SPINE, Y_BUS_TOP)
    vias("Metal1", "Metal2", side * (X_BUS + 0.3), Y_BUS_TOP - 1.5, side * (X_SPINE - 1.1), Y_BUS_TOP)

# termination under each driver, its vdd end at the centre; bias resistors outside the caps
bias = pcell("gate_bias")
b_heads = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in db.Region(bias.begin_shapes_rec(L["Metal1"])).each()),
                 key=lambda head: head.bottom)
Y_VBD = Y_TERM_BOT - 2.0
Y_TAP_LOW = Y_VBD - 2.0
Y_TAP_HIGH = Y_QUAD + HEIGHT + BAR + 1.0
for side in (-1, 1):
    trans = db.DTrans(db.DTrans.R90) if side < 0 else db.DTrans(db.DTrans.M45)
    inner = t_heads[0].transformed(trans)
    shift = db.DVector(side * 1.4 - (inner.right if side < 0 else inner.left), Y_TERM_TOP - t_body.transformed(trans).top)
    place(termination, db.DTrans(shift) * trans)
    inner = inner.moved(shift)
    outer = t_heads[-1].transformed(trans).moved(shift)
    # vdd: both inner heads joined across the centre in metal1 and metal2, the pin on metal1
    vias("Metal1", "Metal2", inner.left if side < 0 else 0, inner.bottom, 0 if side < 0 else inner.right, inner.top)
    ohms[f"{OUTPUT[side]} vdd pin to rsil head"] = [
        bar(max(abs(inner.left), abs(inner.right)), inner.height(), "Metal1", "Metal2")]
    # far head: metal1 to metal3 with via1 and via2 all along, over the body's out end (12 of its
    # 28 um) to the drain column's metal3
    x_far = outer.left - HEAD_OUT if side < 0 else outer.right + HEAD_OUT
    field = vias("Metal1", "Metal3", x_far, Y_RUN_BOT, column[side][0], outer.top)
    ohms[f"{OUTPUT[side]} rsil head to drain column"] = [
        ladder(abs(sum(column[side]) / 2 - outer.center().x), outer.top - Y_RUN_BOT, "Metal1", "Metal3",
               ("Via1", "Via2"), min(field.values()) / abs(column[side][0] - x_far))]

    # gate bias: gp/gn on top from the plate, vbd at the bottom
    shift = db.DVector(side * X_BIAS - b_heads[0].center().x, Y_CAP_TOP - 0.4 - b_heads[-1].top)
    place(bias, db.DTrans(shift))
    high, low = b_heads[-1].moved(shift), b_heads[0].moved(shift)
    vias("Metal1", "Metal5", high.left - 0.1, high.bottom, high.right + 0.1, high.top + 0.4)
    box("Metal5", side * X_BIAS, high.bottom, side * (X_CAP + plate.width() / 2 - 0.5), high.top + 0.4)
    vias("Metal1", "Metal3", low.left - 0.1, low.bottom - 0.4, low.right + 0.1, low.top)
    box("Metal3", low.left - 0.1, Y_VBD, low.right + 0.1, low.top)

    # vss spine with its taps
    box("Metal1", side * X_SPINE - 0.75, Y_TAP_LOW, side * X_SPINE + 0.75, Y_TAP_HIGH + 0.78)
    vias("Metal1", "Metal2", side * X_SPINE - 0.75, Y_TAP_LOW, side * X_SPINE + 0.75, Y_TAP_HIGH + 0.78)
    tap(side * X_SPINE - 0.39, Y_TAP_LOW + 1.0, side * X_SPINE + 0.39, Y_TAP_HIGH - 0.2)

label("vdd", "Metal1", 0, (Y_TERM_TOP + Y_TERM_BOT) / 2)
box("Metal3", -X_BIAS - 0.4, Y_VBD - 0.4, X_BIAS + 0.4, Y_VBD + 0.4)
label("vbd", "Metal3", 0, Y_VBD)
for y in (Y_TAP_LOW, Y_TAP_HIGH):
    tap(-X_SPINE + 0.8, y, X_SPINE - 0.8, y + 0.78)
    box("Metal1", -X_SPINE, y + 0.09, X_SPINE, y + 0.69)

# the 2.2 mA a side in order: vdd, termination, drain plate, driver, vss
ORDER = ["vdd pin to rsil head", "rsil head to drain column", "drain column to pin", "drain to pin", "sources to vss pin"]
paths = [f"{OUTPUT[side]} {name}" for side in (-1, 1) for name in ORDER] + ["vss pin to vss pin"]
print("wiring resistance (ohm) at 27 C: typical, sg13g2_typ.itf; high end, the Max column of SG13G2 Process")
print("Specification Rev. 1.2, 2.13 and 2.14 (sheet, via and contact resistances)")
print(f"  {'':40} {'typical':>8} {'high end':>8}")
worst = []
for path in paths:
    values = {name: sum(term(v) for term in ohms[path]) for name, v in VALUES.items()}
    print(f"  {path:40} {values['typical']:8.3f} {values['high end']:8.3f}")
    worst += [(path, name, ohm) for name, ohm in values.items() if ohm > LIMIT]
if worst:
    sys.exit("".join(f"core.py: {path} is {ohm:.3f} ohm at {name} values, more than {LIMIT} ohm\n"
                     for path, name, ohm in worst).rstrip())

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"{OUT.relative_to(ROOT)}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
