# Draws the aubade-chirp core cells in IHP SG13G2 and writes their strip inductances to build/interconnect.spice
import itertools
import math
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# stage sizes (resistor w, l in um; capacitor side in um)
DRIVER = {
    "name": "driver_stage", "prefix": "drv",
    "ce_units": 4, "ce_nx": 1, "cb_nx": 4,
    "feed": (1.0, 23.2),
    "divider_top": (1.0, 17.67), "divider_bottom": (1.0, 45.83),
    "damper_cap": 18.0, "damper_res": (20.0, 0.5),
    "shunt": (1.0, 15.1), "collector_cap": 2.8,
    "snubber": None, "leg": None,
}
OUTPUT = {
    "name": "output_stage", "prefix": "out",
    "ce_units": 7, "ce_nx": 2, "cb_nx": 10,
    "feed": (1.0, 6.47),
    "divider_top": (1.0, 6.83), "divider_bottom": (1.0, 24.97),
    "damper_cap": 36.75, "damper_res": None,
    "shunt": (1.0, 30.8), "collector_cap": None,
    "snubber": ((5.0, 0.5), 12.7),
    "leg": {"top": (3.0, 5.6), "bottom": (3.0, 22.99),
            "pmos": {"w": "80u", "l": "0.45u", "ng": 4}, "nmos": {"w": "20u", "l": "0.45u", "ng": 2}},
}
BYPASS_SIDE = 30.0
BYPASS_DAMPER = (60.0, 0.5)   # rppd w, l in um, about 3.3 ohm, output stage only

# floor plan, um
BUS_WIDTH = 1.2          # base and collector buses
BUS_SPACE = 0.6
STRIP_WIDTH = 4.0        # CB strip and its landing pads, TopMetal2
OUT_HEIGHT = 2.0         # collector pads
STRAP_GAP = 0.3          # emitter straps to the other half's emitter islands

# layers
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
LAYER = {"M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
         "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0),
         "TM2": (134, 0), "MIM": (36, 0), "Poly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "TGO": (44, 0)}
# cut between METALS[i] and METALS[i + 1]: name, size, space, margin
CUTS = [("V1", 0.19, 0.29, 0.05), ("V2", 0.19, 0.29, 0.05), ("V3", 0.19, 0.29, 0.05),
        ("V4", 0.19, 0.29, 0.05), ("TV1", 0.42, 0.54, 0.42), ("TV2", 0.90, 1.06, 0.50)]
# metal thickness, um
THICKNESS = {"M1": 0.42, "M2": 0.49, "M3": 0.49, "M4": 0.49, "M5": 0.49, "TM1": 2.0, "TM2": 3.0}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
devices = {}


def snap(value):
    return round(value / 0.005) * 0.005


def layer(name, datatype=None):
    number, kind = LAYER[name]
    return layout.layer(number, kind if datatype is None else datatype)


def rect(cell, name, box):
    x0, y0, x1, y1 = box
    cell.shapes(layer(name)).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def label(cell, name, text, x, y):
    cell.shapes(layer(name, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def cut_array(cell, index, box):
    name, size, space, margin = CUTS[index]
    cuts(cell, name, size, space, margin, box)


def cuts(cell, name, size, space, margin, box):
    x0, y0, x1, y1 = box
    pitch = size + space
    columns = int((x1 - x0 - 2 * margin + space) // pitch)
    rows = int((y1 - y0 - 2 * margin + space) // pitch)
    if columns < 1 or rows < 1:
        raise ValueError("no room for %s in %s" % (name, box))
    left = snap((x0 + x1 - columns * pitch + space) / 2)
    bottom = snap((y0 + y1 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, name, (x, y, x + size, y + size))


def stack(cell, box, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        rect(cell, METALS[index], box)
    for index in range(first, last):
        cut_array(cell, index, box)


def device(name, **params):
    """One kit PCell variant, drawn once and reused."""
    key = (name, tuple(sorted(params.items())))
    if key not in devices:
        devices[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return devices[key]


def place(parent, child, trans):
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


def moved(box, trans):
    result = db.DBox(*box).transformed(trans)
    return (result.left, result.bottom, result.right, result.top)


def extent(child, name):
    """Bounding box of one layer inside a device cell."""
    result = child.dbbox_per_layer(layer(name))
    return (result.left, result.bottom, result.right, result.top)


def widen(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def write(cell):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(os.path.join(ROOT, "build", "gds", cell.name + ".gds"), options)


# devices
def npn(cell, nx, x_center, y, mirror=False):
    """npn13G2 with its emitters centred on x_center; returns its boxes in the parent."""
    child = device("npn13G2", Nx=nx)
    metal1 = []
    shapes = child.begin_shapes_rec(layer("M1"))
    while not shapes.at_end():
        metal1.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    base, collector = sorted(sorted(metal1, key=lambda box: box.width())[-2:], key=lambda box: box.bottom)
    emitter = child.dbbox_per_layer(layer("M2"))
    middle = emitter.center().x
    if mirror:
        trans = db.DCplxTrans(1.0, 180.0, True, x_center + middle, y)
    else:
        trans = db.DCplxTrans(1.0, 0.0, False, x_center - middle, y)
    place(cell, child, trans)
    boxes = {"cell": child.dbbox(), "collector": collector, "base": base, "emitter": emitter}
    return {key: moved((box.left, box.bottom, box.right, box.top), trans) for key, box in boxes.items()}


def resistor(cell, size, x_center, y_center, horizontal=False):
    """rppd centred on a point; returns the Metal1 of its two ends (low end first)."""
    width, length = size
    child = device("rppd", w="%gu" % width, l="%gu" % length, b=0)
    if horizontal:
        trans = db.DCplxTrans(1.0, 90.0, False, x_center + length / 2, y_center - width / 2)
    else:
        trans = db.DCplxTrans(1.0, 0.0, False, x_center - width / 2, y_center - length / 2)
    place(cell, child, trans)
    ends = [moved((0.02, -0.43, width - 0.02, -0.13), trans), moved((0.02, length + 0.13, width - 0.02, length + 0.43), trans)]
    ends.sort(key=lambda box: (box[0], box[1]))
    return ends


def capacitor(cell, side, x_center, y_center):
    """cap_cmim centred on a point; returns its MIM, Metal5 and TopMetal1 boxes."""
    child = device("cmim", w="%gu" % side, l="%gu" % side)
    trans = db.DCplxTrans(1.0, 0.0, False, x_center - side / 2, y_center - side / 2)
    place(cell, child, trans)
    return {name: moved(extent(child, name), trans) for name in ("MIM", "M5", "TM1")}


def substrate_tie(cell, box, high="M1"):
    x0, y0, x1, y1 = box
    child = device("ptap1", w="%gu" % (x1 - x0), l="%gu" % (y1 - y0))
    place(cell, child, db.DCplxTrans(1.0, 0.0, False, x0, y0))
    if high != "M1":
        stack(cell, box, "M1", high)


def switch(cell, kind, params, u, y, sign, bar_bottom):
    """hv MOS, upright fingers, active area from u off the axis and y up, mirrored for sign < 0;
    returns its drain (Metal2), gate (Metal1) and source (Metal1, down to bar_bottom) boxes."""
    child = device(kind, **params)
    if sign > 0:
        trans = db.DCplxTrans(1.0, 0.0, False, u, y)
    else:
        trans = db.DCplxTrans(1.0, 180.0, True, -u, y)
    place(cell, child, trans)

    def draw(name, box):
        result = moved(box, trans)
        rect(cell, name, result)
        return result

    stripes, gates = [], []
    for name, boxes in (("M1", stripes), ("Poly", gates)):
        shapes = child.begin_shapes_rec(layer(name))
        while not shapes.at_end():
            boxes.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        boxes.sort(key=lambda box: box.left)
    top = stripes[0].top

    # gate strap, with the thick-oxide marker grown over it
    strap = (gates[0].left, gates[0].top, gates[-1].right, gates[0].top + 0.5)
    draw("Poly", strap)
    cuts(cell, "Cont", 0.16, 0.18, 0.07, moved(strap, trans))
    gate = draw("M1", (strap[0], top + 0.3, strap[2], top + 1.4))
    cut_array(cell, 0, moved((strap[0], top + 0.75, strap[2], top + 1.4), trans))
    oxide = extent(child, "TGO")
    draw("TGO", (oxide[0], oxide[1], oxide[2], strap[3] + 0.4))

    # drains on Metal2
    for stripe in stripes[1::2]:
        middle = stripe.center().x
        cut_array(cell, 0, draw("M1", (middle - 0.15, 1.0, middle + 0.15, 3.0)))
    drain = draw("M2", (stripes[1].left - 0.3, 1.0, stripes[-2].right + 0.3, 3.0))

    # sources and bulk tap on one Metal1 bar below the fingers
    if kind == "pmosHV":
        tap_left = -2.4
        tap = device("ntap1", w="1u", l="%gu" % (top - stripes[0].bottom))
        well = extent(child, "NWell")
        draw("NWell", (tap_left - 0.24, well[1], well[2], well[3]))
    else:
        tap_left = oxide[2] + 0.8
        tap = device("ptap1", w="1u", l="%gu" % (top - stripes[0].bottom))
    place(cell, tap, trans * db.DCplxTrans(1.0, 0.0, False, tap_left, 0.0))
    low = bar_bottom - y
    draw("M1", (tap_left + 0.08, low, tap_left + 0.92, 1.0))
    for stripe in stripes[0::2]:
        draw("M1", (stripe.left, -0.2, stripe.right, 0.0))
    source = draw("M1", (min(stripes[0].left, tap_left + 0.08), low, max(stripes[-1].right, tap_left + 0.92), -0.2))
    return {"drain": drain, "gate": gate, "source": source}


# bypass cell, MIM from (0, 0), tie above its top left corner
def bypass_cell():
    cell = layout.create_cell("cb_bypass")
    side = BYPASS_SIDE
    plates = capacitor(cell, side, side / 2, side / 2)
    tab = (plates["M5"][0], plates["M5"][3], plates["M5"][0] + 3.0, plates["M5"][3] + 3.0)
    rect(cell, "M5", tab)
    substrate_tie(cell, widen(tab, -0.5), "M5")
    landing = widen(plates["TM1"], -0.6)
    rect(cell, "TM2", landing)
    cut_array(cell, METALS.index("TM1"), landing)
    label(cell, "TM2", "top", side / 2, side / 2)
    label(cell, "M1", "gnd", (tab[0] + tab[2]) / 2, (tab[1] + tab[3]) / 2)
    return cell, {"landing": landing, "outline": (plates["M5"][0], plates["M5"][1], plates["M5"][2], tab[3]),
                  "plate": plates["M5"]}


# damped bypass cell of the output stage, MIM from (0, 0), its damping resistor and the tie below it
# The stage's lower metals run under the plate, so the resistor sits below the stage's edge.
def damped_bypass_cell():
    cell = layout.create_cell("cb_bypass_damped")
    side = BYPASS_SIDE
    plates = capacitor(cell, side, side / 2, side / 2)
    plate = plates["M5"]
    tab = (plate[0], plate[1] - 2.6, plate[2], plate[1] + 0.1)
    rect(cell, "M5", tab)
    stack(cell, (0.5, tab[1], side - 0.5, plate[1] - 0.4), "M1", "M5")
    low, high = resistor(cell, BYPASS_DAMPER, side / 2, tab[1] - 0.6 - 0.68)
    rect(cell, "M1", (max(high[0], 0.5), high[1], min(high[2], side - 0.5), tab[1] + 0.5))
    tie = (low[0], low[1] - 2.0, low[2], low[1] - 1.0)
    substrate_tie(cell, tie)
    rect(cell, "M1", (tie[0], tie[1], tie[2], low[3]))
    landing = widen(plates["TM1"], -0.6)
    rect(cell, "TM2", landing)
    cut_array(cell, METALS.index("TM1"), landing)
    label(cell, "TM2", "top", side / 2, side / 2)
    label(cell, "M1", "gnd", side / 2, (tie[1] + tie[3]) / 2)
    return cell, {"landing": landing, "outline": (plate[0], tie[1], plate[2], plate[3]), "plate": plate,
                  "gnd": (side / 2, (tie[1] + tie[3]) / 2)}


def interleave(units):
    """Order of the CE row. Each half is the mirror of the other, so only the left half is free,
    and it is picked to bring the centroids of p and n closest, then to alternate most."""
    best = None
    for left in itertools.product("pn", repeat=units):
        order = list(left) + ["n" if half == "p" else "p" for half in reversed(left)]
        offset = abs(sum(index - units + 0.5 for index, half in enumerate(order) if half == "p"))
        changes = sum(a != b for a, b in zip(order, order[1:]))
        key = (round(offset, 6), -changes, [half != "p" for half in order])
        if best is None or key < best[0]:
            best = (key, order)
    return best[1]


# stage cell
def stage_cell(spec, bypass):
    cell = layout.create_cell(spec["name"])
    ports = {}

    # CE row, interleaved, with the n half mirrored about x = 0
    ce_nx, units = spec["ce_nx"], spec["ce_units"]
    pitch = device("npn13G2", Nx=ce_nx).dbbox().width()
    row = []
    for index, half in enumerate(interleave(units)):
        x = (index - units + 0.5) * pitch
        row.append((half, npn(cell, ce_nx, x, 0.0, mirror=(half == "n"))))
    left, right = -units * pitch, units * pitch
    cell_bottom, cell_top = row[0][1]["cell"][1], row[0][1]["cell"][3]

    # base buses below the row, collector buses above it
    # Each half takes the nearer track on the left and the farther one on the right, and the
    # two cross on the axis (p on Metal2, n on Metal3), so the halves stay mirror images.
    track = {}
    for band, edge, sign in (("b", cell_bottom, -1), ("c", cell_top, 1)):
        y = edge + sign * (BUS_SPACE + 0.1)
        near = (min(y, y + sign * BUS_WIDTH), max(y, y + sign * BUS_WIDTH))
        y += sign * (BUS_WIDTH + BUS_SPACE)
        far = (min(y, y + sign * BUS_WIDTH), max(y, y + sign * BUS_WIDTH))
        low, high = min(near[0], far[0]), max(near[1], far[1])
        for box in ((left, near[0], 0.6, near[1]), (-0.6, low, 0.6, high), (-0.6, far[0], right, far[1]),
                    (left, far[0], -1.0, far[1]), (1.0, near[0], right, near[1])):
            rect(cell, "M2", box)
        rect(cell, "M3", (-2.2, low, 2.2, high))
        cut_array(cell, 1, (-2.2, far[0], -1.0, far[1]))
        cut_array(cell, 1, (1.0, near[0], 2.2, near[1]))
        track[band + "p"] = (near, far)
        track[band + "n"] = (far, near)
    outermost = {"b": track["bp"][1][0], "c": track["cp"][1][1]}
    for half, boxes in row:
        side = 0 if boxes["cell"][0] < 0 else 1
        base, collector = boxes["base"], boxes["collector"]
        target = track["b" + half][side]
        rect(cell, "M1", (base[0], target[0], base[2], base[3]))
        cut_array(cell, 0, (base[0], target[0], base[2], target[1]))
        target = track["c" + half][side]
        rect(cell, "M1", (collector[0], collector[1], collector[2], target[1]))
        cut_array(cell, 0, (collector[0], target[0], collector[2], target[1]))

    # emitter straps: ep on Metal3 below the emitters, en on Metal4 above them
    # The straps must not overlap. Stacked full-width straps put 65 fF between the output
    # stage's emitters, which rang with the emitter returns near 180 GHz (kick, extracted).
    band_low = min(boxes["emitter"][1] for _, boxes in row)
    band_high = max(boxes["emitter"][3] for _, boxes in row)
    strap_width = min(band_low - STRAP_GAP - (cell_bottom + 0.1), (cell_top - 0.1) - (band_high + STRAP_GAP))
    ep_strap = (left, band_low - STRAP_GAP - strap_width, right, band_low - STRAP_GAP)
    en_strap = (left, band_high + STRAP_GAP, right, band_high + STRAP_GAP + strap_width)
    rect(cell, "M3", ep_strap)
    rect(cell, "M4", en_strap)
    for half, boxes in row:
        emitter = boxes["emitter"]
        cut_array(cell, 1, emitter)
        if half == "p":
            rect(cell, "M3", (emitter[0], ep_strap[3], emitter[2], emitter[3]))
        else:
            rect(cell, "M3", emitter)
            cut_array(cell, 2, emitter)
            rect(cell, "M4", (emitter[0], emitter[1], emitter[2], en_strap[1]))
    ports["ep"] = ("M3", 0.0, (ep_strap[1] + ep_strap[3]) / 2)
    ports["en"] = ("M4", 0.0, (en_strap[1] + en_strap[3]) / 2)
    ports["bp"] = ("M2", left + 1.0, sum(track["bp"][0]) / 2)
    ports["bn"] = ("M2", right - 1.0, sum(track["bn"][1]) / 2)
    return_length = right
    return_width = strap_width

    # CB pair above, with its strip landings between
    # The landings of cbp and cbn stay apart here. The core draws the strip that joins them,
    # because its inductance is an element of the top level.
    cb_nx = spec["cb_nx"]
    cb_outline = device("npn13G2", Nx=cb_nx).dbbox()
    cb_width = cb_outline.width()
    pad_bottom = outermost["c"] + 0.5
    pad_top = pad_bottom + STRIP_WIDTH
    cb_y = pad_top + 0.3 - cb_outline.bottom
    cb = {}
    for half, sign in (("p", -1), ("n", 1)):
        boxes = npn(cell, cb_nx, sign * cb_width / 2, cb_y, mirror=(half == "n"))
        cb[half] = boxes
        base = boxes["base"]
        pad = (base[0], pad_bottom, base[2], pad_top)
        rect(cell, "M1", (base[0], pad_bottom, base[2], base[3]))
        stack(cell, pad, "M1", "TM2")
        cb[half]["pad"] = pad
        ports["cb" + half] = ("TM2", (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)

        # CB emitter fed from the outer side on Metal3
        emitter, outline = boxes["emitter"], boxes["cell"]
        if half == "p":
            arm = (outline[0] - 2.5, emitter[1], emitter[0] + 0.5, emitter[3])
            riser = (outline[0] - 2.5, track["cp"][0][0], outline[0] - 0.5, emitter[3])
        else:
            arm = (emitter[2] - 0.5, emitter[1], outline[2] + 2.5, emitter[3])
            riser = (outline[2] + 0.5, track["cn"][1][0], outline[2] + 2.5, emitter[3])
        rect(cell, "M2", arm)
        rect(cell, "M3", riser)
        cut_array(cell, 1, (riser[0], emitter[1], riser[2], emitter[3]))
        target = track["c" + half][0 if half == "p" else 1]
        cut_array(cell, 1, (riser[0], target[0], riser[2], target[1]))

        # collector pads, Metal1 to Metal5
        collector = boxes["collector"]
        out = (collector[0], outline[3] + 0.3, collector[2], outline[3] + 0.3 + OUT_HEIGHT)
        rect(cell, "M1", (collector[0], collector[1], collector[2], out[3]))
        stack(cell, out, "M1", "M5")
        cb[half]["out"] = out
        ports["o" + half] = ("M5", (out[0] + out[2]) / 2, (out[1] + out[3]) / 2)

    # room for the bypass cells of the core, their landings level with the strip
    # Nothing of the stage at Metal5 or above may sit under a bypass cell, and the legs start above them.
    shift = cb["p"]["pad"][0] - 1.9 - BYPASS_SIDE
    lift = pad_top - bypass["landing"][3]
    bypass_places = [db.DCplxTrans(1.0, 0.0, False, shift, lift), db.DCplxTrans(1.0, 180.0, True, -shift, lift)]
    bypass_top = moved(bypass["outline"], bypass_places[0])[3]

    # tuning capacitor between the collector pads, shunt just above them
    pads_out = (cb["p"]["out"], cb["n"]["out"])
    inner = pads_out[1][0]
    top = pads_out[0][3]
    if spec["collector_cap"]:
        side = spec["collector_cap"]
        plates = capacitor(cell, side, 0.0, (pads_out[0][1] + pads_out[0][3]) / 2)
        if plates["M5"][2] > inner - 0.3:
            raise ValueError("collector capacitor wider than the gap between the collector pads")
        rect(cell, "M5", (plates["M5"][2], pads_out[1][1], inner, pads_out[1][3]))
        link = (-inner - 2.6, plates["TM1"][1], plates["TM1"][2], plates["TM1"][3])
        rect(cell, "TM1", link)
        cut_array(cell, METALS.index("M5"), (-inner - 2.2, pads_out[0][1], -inner, pads_out[0][3]))
        top = max(top + 0.6, link[3] + 1.7, plates["M5"][3] + 0.6)
    if spec["shunt"]:
        width = spec["shunt"][0]
        y = pads_out[0][3] + 0.8 + width / 2
        for end, pad in zip(resistor(cell, spec["shunt"], 0.0, y, horizontal=True), pads_out):
            if end[0] < pad[0] or end[2] > pad[2]:
                raise ValueError("collector shunt ends beyond the collector pads")
            rect(cell, "M1", (end[0], pads_out[0][1], end[2], end[3]))
        top = max(top, y + width / 2 + 0.9)

    # damper clear of the bypass plates
    side = spec["damper_cap"]
    bypass_plate = moved(bypass["plate"], bypass_places[0])
    if bypass_plate[2] > -2.6 - 1.2 - side - 2.0:
        top = max(top, bypass_plate[3] + 1.2)

    # damper: capacitor left of the axis, resistor on the axis with its current across,
    # or two halves in anti-parallel, one a side, where the stage has no damper resistor
    if spec["damper_res"]:
        width = spec["damper_res"][0]
        damp = (-2.6, top + 0.6, -0.38, top + 0.6 + width)
        damper = capacitor(cell, side, damp[0] - 0.6 - side / 2, (damp[1] + damp[3]) / 2)
        _, high = resistor(cell, spec["damper_res"], 0.0, (damp[1] + damp[3]) / 2, horizontal=True)
        rect(cell, "M1", damp)
        stack(cell, (damp[0], damp[1], -0.9, damp[3]), "M1", "M5")
        rect(cell, "M1", (high[0], high[1], 3.6, high[3]))
        stack(cell, (0.9, high[1], 3.6, high[3]), "M1", "TM2")
        halves = {"p": damper}
    else:
        # Each bottom plate reaches the other half's top plate across the axis, in two bands
        # placed point-symmetric about the pair's centre so that both nets see the same plate
        # and link parasitics.
        centre = top + 1.2 + side / 2
        halves = {"p": capacitor(cell, side, -3.2 - side / 2, centre), "n": capacitor(cell, side, 3.2 + side / 2, centre)}
        for half, sign in (("p", -1), ("n", 1)):
            bottom, other = halves[half]["M5"], halves["n" if half == "p" else "p"]["TM1"]
            band = (centre - sign * 2.0, centre - sign * 10.0)
            band = (min(band), max(band))
            tab = (bottom[2] - 1.0, band[0], 2.0, band[1]) if half == "p" else (-2.0, band[0], bottom[0] + 1.0, band[1])
            rect(cell, "M5", tab)
            reach = (-0.3, band[0], other[0] + 1.0, band[1]) if half == "p" else (other[2] - 1.0, band[0], 0.3, band[1])
            rect(cell, "TM1", reach)
            via = (-0.3, band[0], 2.0, band[1]) if half == "p" else (-2.0, band[0], 0.3, band[1])
            cut_array(cell, METALS.index("M5"), via)
        damper = halves["p"]

    # CB bases up to the damper on wide TopMetal2
    pad_p, pad_n = cb["p"]["pad"], cb["n"]["pad"]
    plate = halves["p"]["TM1"]
    riser_p = (max(pad_p[0], plate[0] + 0.6), pad_bottom, min(pad_p[2], plate[2] - 0.6), plate[3] - 0.6)
    rect(cell, "TM2", riser_p)
    cut_array(cell, METALS.index("TM1"), (riser_p[0], plate[1] + 0.6, riser_p[2], riser_p[3]))
    if "n" in halves:
        plate = halves["n"]["TM1"]
        riser_n = (max(pad_n[0], plate[0] + 0.6), pad_bottom, min(pad_n[2], plate[2] - 0.6), plate[3] - 0.6)
        cut_array(cell, METALS.index("TM1"), (riser_n[0], plate[1] + 0.6, riser_n[2], riser_n[3]))
        damper_top = max(half["M5"][3] for half in halves.values())
    else:
        riser_n = (0.9, pad_bottom, max(pad_n[2], 3.6), high[3])
        damper_top = max(damper["M5"][3], high[3])
    rect(cell, "TM2", riser_n)
    risers = {"p": riser_p, "n": riser_n}

    # divider legs and snubbers outside the damper, one group a side
    outer = max(cb_width + 2.5 + 2.0, -damper["M5"][0] + 1.0)
    leg_bottom = max(pads_out[0][3], bypass_top) + 1.0
    gnd_y = max(damper_top, leg_bottom + spec["divider_bottom"][1] + 1.2) + 1.6
    vcc_y = gnd_y + 2.6
    vcc_ends = []
    switches = {}
    for half, sign in (("p", -1), ("n", 1)):
        x = sign * (outer + 1.0)
        if spec["snubber"]:
            snub_size, snub_side = spec["snubber"]
            y = leg_bottom + 0.43 + snub_size[1] / 2 + 2.0
            s_low, s_high = resistor(cell, snub_size, sign * (outer + 2.0 + snub_size[0] / 2), y)
            cbx = (s_low[0], leg_bottom, s_low[2], s_low[3])
            rect(cell, "M1", cbx)
            stack(cell, (cbx[0], leg_bottom, cbx[2], leg_bottom + 2.0), "M1", "TM2")
            rect(cell, "TM2", (min(cbx[0], risers[half][0]), leg_bottom, max(cbx[2], risers[half][2]), leg_bottom + 2.0))
            plates = capacitor(cell, snub_side, sign * (outer + 2.0 + snub_side / 2 + 0.6), s_high[3] + 1.2 + 2.4 + snub_side / 2)
            snub = (s_high[0], s_high[1], s_high[2], s_high[3] + 2.4)
            rect(cell, "M1", snub)
            stack(cell, (snub[0], snub[3] - 2.0, snub[2], snub[3]), "M1", "TM1")
            rect(cell, "TM1", (snub[0], snub[3] - 2.0, snub[2], plates["TM1"][1] + 1.0))
            rect(cell, "M5", (plates["M5"][0], plates["M5"][3] - 1.0, plates["M5"][0] + 2.0, gnd_y + 1.0))
            stack(cell, (plates["M5"][0], gnd_y - 1.0, plates["M5"][0] + 2.0, gnd_y + 1.0), "M1", "M5")
            x = sign * (outer + 2.0 + snub_side + 2.0)
        top_leg = resistor(cell, spec["divider_top"], x, leg_bottom + 0.43 + spec["divider_top"][1] / 2)
        bottom_leg = resistor(cell, spec["divider_bottom"], x + sign * 2.0, leg_bottom + 0.43 + spec["divider_bottom"][1] / 2)
        joint = (min(top_leg[0][0], bottom_leg[0][0]), leg_bottom, max(top_leg[0][2], bottom_leg[0][2]), leg_bottom + 2.0)
        rect(cell, "M1", (joint[0], leg_bottom, joint[2], top_leg[0][3]))
        rect(cell, "M1", (joint[0], leg_bottom, joint[2], bottom_leg[0][3]))
        stack(cell, joint, "M1", "TM2")
        rect(cell, "TM2", (min(joint[0], risers[half][0]), joint[1], max(joint[2], risers[half][2]), joint[3]))
        rect(cell, "M1", (bottom_leg[1][0], bottom_leg[1][1], bottom_leg[1][2], gnd_y + 1.0))
        vcc_ends.append(top_leg[1])

        # long-range leg outside the divider, its switches above the supply
        # The leg meets the CB base only at its resistor ends, on a Metal1 bar no taller than
        # those ends, so that its wiring adds little to the base.
        if spec["leg"]:
            leg = spec["leg"]
            u = abs(x) + 2.0 + spec["divider_bottom"][0] / 2 + 1.0
            u_top = u + leg["top"][0] / 2
            u_bottom = u + leg["top"][0] + 1.0 + leg["bottom"][0] / 2
            high_leg = resistor(cell, leg["top"], sign * u_top, leg_bottom + 0.43 + leg["top"][1] / 2)
            low_leg = resistor(cell, leg["bottom"], sign * u_bottom, leg_bottom + 0.43 + leg["bottom"][1] / 2)
            edge = joint[0] if sign < 0 else joint[2]
            far = low_leg[0][0] if sign < 0 else low_leg[0][2]
            rect(cell, "M1", (edge, low_leg[0][1], far, low_leg[0][3]))

            y = vcc_y + 1.9
            nmos = device("nmosHV", **leg["nmos"])
            u_nmos = u_bottom - nmos.dbbox_per_layer(layer("M1")).center().x
            pmos = device("pmosHV", **leg["pmos"])
            u_pmos = u_nmos + nmos.dbbox_per_layer(layer("TGO")).left - 1.5 - pmos.dbbox_per_layer(layer("NWell")).right
            switches[half] = {
                "nmos": switch(cell, "nmosHV", leg["nmos"], u_nmos, y, sign, gnd_y - 1.0),
                "pmos": switch(cell, "pmosHV", leg["pmos"], u_pmos, y, sign, vcc_y - 0.6)}
            for end, drain in ((high_leg[1], switches[half]["pmos"]["drain"]), (low_leg[1], switches[half]["nmos"]["drain"])):
                foot = (end[0], end[1], end[2], end[3] + 1.0)
                rect(cell, "M1", foot)
                cut_array(cell, 0, foot)
                rect(cell, "M2", foot)
                reach = (max(foot[0], drain[0]), min(foot[2], drain[2]))
                if reach[1] - reach[0] < 0.5:
                    raise ValueError("leg resistor end misses its switch's drain bar")
                middle = (reach[0] + reach[1]) / 2
                runner = (middle - 0.25, end[1], middle + 0.25, drain[3])
                rect(cell, "M2", runner)

            # PMOS sources up from the supply bus, NMOS sources from the ground bus run out to them
            source = switches[half]["pmos"]["source"]
            inner = source[0] if sign > 0 else source[2]
            # The stack keeps clear of the divider's vcc vias, and Metal3 runs on to the bus.
            left, right = sorted((inner + sign * 1.2, inner + sign * 3.8))
            stack(cell, (left, source[1], right, source[1] + 1.2), "M1", "M3")
            left, right = sorted((inner, inner + sign * 3.8))
            rect(cell, "M3", (left, source[1], right, source[1] + 1.2))
            source = switches[half]["nmos"]["source"]
            rect(cell, "M1", (x, gnd_y - 1.0, source[2] if sign > 0 else source[0], gnd_y + 1.0))

    # supply above the ground bus, reached on Metal2 across it
    for end in vcc_ends:
        foot = (end[0], end[1], end[2], end[3] + 1.0)
        rect(cell, "M1", foot)
        cut_array(cell, 0, foot)
        rect(cell, "M2", (end[0], end[1], end[2], vcc_y + 0.6))
        cut_array(cell, 1, (end[0], vcc_y - 0.6, end[2], vcc_y + 0.6))
    rect(cell, "M3", (vcc_ends[0][0], vcc_y - 0.6, vcc_ends[1][2], vcc_y + 0.6))
    ports["vcc"] = ("M3", 0.0, vcc_y)
    rect(cell, "M1", (vcc_ends[0][0] - 4.0, gnd_y - 1.0, vcc_ends[1][2] + 4.0, gnd_y + 1.0))
    substrate_tie(cell, (-1.0, gnd_y - 0.9, 1.0, gnd_y + 0.9))
    ports["gnd"] = ("M1", 0.0, gnd_y)

    # switch gates across the axis, leg_pg on Metal2 and leg_ng on Metal3, labelled apart
    if switches:
        gate_p, gate_n = switches["p"]["pmos"]["gate"], switches["n"]["pmos"]["gate"]
        rect(cell, "M2", (gate_p[0], gate_p[1], gate_n[2], gate_p[3]))
        ports["leg_pg"] = ("M2", -20.0, (gate_p[1] + gate_p[3]) / 2)
        gate_p, gate_n = switches["p"]["nmos"]["gate"], switches["n"]["nmos"]["gate"]
        for gate in (gate_p, gate_n):
            rect(cell, "M2", gate)
            cut_array(cell, 1, (gate[0], gate[3] - 0.65, gate[2], gate[3]))
        rect(cell, "M3", (gate_p[0], gate_p[1], gate_n[2], gate_p[3]))
        ports["leg_ng"] = ("M3", 20.0, (gate_p[1] + gate_p[3]) / 2)

    # CE base feed, below the base buses
    y = outermost["b"] - 1.5
    feed = resistor(cell, spec["feed"], 0.0, y, horizontal=True)
    ports["bias"] = ("M1", (feed[0][0] + feed[0][2]) / 2, y)
    ports["ct"] = ("M1", (feed[1][0] + feed[1][2]) / 2, y)

    for net, (name, x, y) in ports.items():
        label(cell, name, net, x, y)
    geometry = {"return_length": return_length, "return_width": return_width, "ports": ports,
                "pads": [cb[half]["pad"] for half in "pn"], "bypass_places": bypass_places}
    return cell, geometry


# cores: stage, both bypass cells and the CB strip
def core_cell(spec, stage, geometry, bypass, bypass_geometry):
    cell = layout.create_cell(spec["name"].replace("stage", "core"))
    place(cell, stage, db.DCplxTrans())
    landings = []
    for trans in geometry["bypass_places"]:
        place(cell, bypass, trans)
        landings.append(moved(bypass_geometry["landing"], trans))
        # a damped bypass's tie meets the stage's ground in the chip's ground plane, above this cell
        if "gnd" in bypass_geometry:
            tie = trans * db.DPoint(*bypass_geometry["gnd"])
            label(cell, "M1", "gnd", tie.x, tie.y)
    pads = geometry["pads"]
    rect(cell, "TM2", (landings[0][2], pads[0][1], landings[1][0], pads[0][3]))
    for net, (name, x, y) in geometry["ports"].items():
        if net not in ("cbp", "cbn"):
            label(cell, name, net, x, y)

    # lengths from landing edge or pad centre to pad centre
    centres = [(pad[0] + pad[2]) / 2 for pad in pads]
    lengths = {"strip_end1": centres[0] - landings[0][2], "strip_mid": centres[1] - centres[0],
               "strip_end2": landings[1][0] - centres[1]}
    inductance = {key: flat_inductance(value, STRIP_WIDTH, THICKNESS["TM2"]) for key, value in lengths.items()}
    # Each half of the emitter strap collects its units evenly along its length and meets the
    # port on the axis, so it stores a third of its self-inductance, and the two halves share the current.
    inductance["return"] = flat_inductance(geometry["return_length"], geometry["return_width"], THICKNESS["M3"]) / 6
    return cell, inductance


def flat_inductance(length, width, thickness):
    """Straight flat conductor in pH from um, Grover's form:
    L = 2 l [ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)] nH with l, w, t in cm."""
    l, w, t = (value * 1e-4 for value in (length, width, thickness))
    return 2 * l * (math.log(2 * l / (w + t)) + 0.5 + (w + t) / (3 * l)) * 1e3


def main():
    os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
    bypasses = {"driver_stage": bypass_cell(), "output_stage": damped_bypass_cell()}
    for bypass, _ in bypasses.values():
        write(bypass)
    lines = ["* aubade_chirp: strip and emitter-return inductance, generated by layout/core.py from the drawn cores"]
    for spec in (DRIVER, OUTPUT):
        bypass, bypass_geometry = bypasses[spec["name"]]
        stage, geometry = stage_cell(spec, bypass_geometry)
        write(stage)
        core, inductance = core_cell(spec, stage, geometry, bypass, bypass_geometry)
        write(core)
        names = ("strip_end1", "strip_mid", "strip_end2", "return")
        lines.append(".param " + " ".join("%s_%s=%.1fp" % (spec["prefix"], key, inductance[key]) for key in names))
    # make interconnect copies this to circuits/, where the committed copy is compared with it
    with open(os.path.join(ROOT, "build", "interconnect.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
