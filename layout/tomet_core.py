# ============================================================================
# tomet_core.py    drawn TOMET core on SG13G2 PCells
# ============================================================================
# Run from the project root with KLAYOUT_PATH set to the kit's klayout folder:
#   klayout -zz -r layout/tomet_core.py [-rd out=GDS] [-rd png=PNG]

import os

import klayout.db as db

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------
# One row per schematic instance of cells/tomet_core.spice. A change of the
# schematic's sizes is an edit here only. The equaliser must keep an odd ng,
# so that its A and B strips stay mirror images.

DEVICES = {
    #  name      kind    w       l        ng
    "XMNA1":  ("nmos", "6u",   "0.18u",  1),
    "XMNA2":  ("nmos", "6u",   "0.18u",  1),
    "XMNB1":  ("nmos", "6u",   "0.18u",  1),
    "XMNB2":  ("nmos", "6u",   "0.18u",  1),
    "XMFOOT": ("nmos", "24u",  "0.13u",  4),
    "XMPA":   ("pmos", "4u",   "0.13u",  2),
    "XMPB":   ("pmos", "4u",   "0.13u",  2),
    "XMHDR":  ("pmos", "8u",   "0.13u",  2),
    "XMPCA":  ("pmos", "3u",   "0.13u",  1),
    "XMPCB":  ("pmos", "3u",   "0.13u",  1),
    "XMEQ":   ("pmos", "4u",   "0.13u",  1),
    "XMEQN":  ("nmos", "6u",   "0.13u",  1),
}

# Instances drawn as mirror images or on a common centroid must be equal.
MATCHED = [("XMNA1", "XMNA2", "XMNB1", "XMNB2"), ("XMPA", "XMPB"), ("XMPCA", "XMPCB")]

# Each half, left (A) then right (B): upper pull-down, lower pull-down,
# pre-charge switch, PMOS of the pair.
HALVES = {
    -1: ("XMNA1", "XMNB2", "XMPCA", "XMPA"),
    +1: ("XMNB1", "XMNA2", "XMPCB", "XMPB"),
}

# Dummies copy the pull-down they stand beside.
DUMMY = DEVICES["XMNA1"]

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# The mirror axis is x = 0. The left half holds XMNA1 (upper row) and XMNB2
# (lower row), the right half their mirror images XMNB1 and XMNA2. Each half
# has one A and one B trunk on Metal3. The trunk of the half's own node is
# the inner one, so the mirror of every A wire is the matching B wire.

PITCH       = 2.0     # pull-down column pitch, dummies included
CHANNEL     = 1.4     # gap between the two pull-down rows, holds TAIL
TRUNK_INNER = 1.64    # own node of the half
TRUNK_OUTER = 3.30    # other node of the half, kept 1.6 um from the own trunk
TAP_X       = 4.40    # substrate tap columns
EDGE_X      = 5.10    # block edge, where the control ports start
ROW_GAP     = 0.60    # active to active inside a PMOS row

WIRE  = 0.29          # Metal2 wires and via landings
TRUNK = 0.30          # Metal3 trunks

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":   (1, 0),   "GatPoly": (5, 0),   "Cont":    (6, 0),
    "Metal1":  (8, 0),   "Via1":    (19, 0),  "Metal2":  (10, 0),
    "Via2":    (29, 0),  "Metal3":  (30, 0),  "NWell":   (31, 0),
    "pSD":     (14, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("tomet_core")
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise SystemExit("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    # ---- shapes ----
    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def hwire(self, layer, x0, x1, y, width=WIRE):
        self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=WIRE):
        self.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def via1(self, x, y):
        # Metal1 landing of 0.31 um, because a lone 0.29 um pad is under the
        # minimum area (M1.d).
        self.box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        self.box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def stub(self, x, y, trunk):
        """Metal1 at (x, y) to the Metal3 trunk at x = trunk."""
        self.via1(x, y)
        self.hwire("Metal2", x, trunk, y)
        self.via2(trunk, y)

    def port_line(self, name, y):
        """A control line across the whole block, labelled at the left edge.

        Full width, so that it crosses every trunk and couples to A and B
        alike.
        """
        self.hwire("Metal2", -EDGE_X, EDGE_X, y)
        self.label("Metal2", name, -EDGE_X + 0.2, y)

    def label(self, layer, text, x, y, width=WIRE):
        self.box(layer + ".pin", x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        self.top.shapes(self.layers[layer + ".pin"]).insert(db.DText(text, x, y))

    # ---- devices ----
    def pcell(self, kind, **parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.variants:
            pcell_id = self.library.layout().pcell_id(kind)
            index = self.layout.add_pcell_variant(self.library, pcell_id, parameters)
            self.variants[key] = self.layout.cell(index)
        return self.variants[key]

    def device(self, spec, x_center, y_bottom, mirror=False):
        kind, w, l, ng = spec
        cell = self.pcell(kind, w=w, l=l, ng=str(ng))
        return Device(self, cell, x_center, y_bottom, mirror)

    def width(self, spec):
        kind, w, l, ng = spec
        cell = self.pcell(kind, w=w, l=l, ng=str(ng))
        active = db.DBox()
        for shape in cell.shapes(self.layers["Activ"]).each():
            active += shape.dbox
        return active.width()

    def tap(self, kind, x0, y0, width, length):
        cell = self.pcell(kind, w=f"{width:.3f}u", l=f"{length:.3f}u")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
        return cell


class Device:
    """One placed PCell, with its strips and gates in top-cell coordinates."""

    def __init__(self, core, cell, x_center, y_bottom, mirror):
        self.core = core
        self.cell = cell
        active = db.DBox()
        for shape in cell.shapes(core.layers["Activ"]).each():
            active += shape.dbox
        rotation = db.DTrans.M90 if mirror else db.DTrans.R0
        place = db.DTrans(rotation, 0, 0)
        moved = place * active
        shift = db.DTrans(x_center - moved.center().x, y_bottom - moved.bottom)
        self.trans = shift * place
        core.top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.active = self.trans * active
        self.strips = sorted((self.trans * s.dbox for s in cell.shapes(core.layers["Metal1"]).each()
                              if s.dbox.height() >= self.active.height() - 1e-6),
                             key=lambda b: b.left)
        self.strips = [b for i, b in enumerate(self.strips) if i == 0 or b != self.strips[i - 1]]
        self.gates = sorted((self.trans * s.dbox for s in cell.shapes(core.layers["GatPoly"]).each()),
                            key=lambda b: b.left)
        self.gates = [b for i, b in enumerate(self.gates) if i == 0 or b != self.gates[i - 1]]

    def bounds(self, layer):
        total = db.DBox()
        for shape in self.cell.shapes(self.core.layers[layer]).each():
            total += self.trans * shape.dbox
        return total

    def x(self, index):
        return self.strips[index].center().x

    def gate_contact(self, end):
        """Poly bar, contacts and a Metal1 bar at one end of every gate; returns the bar's y."""
        core = self.core
        if end == "top":
            y = self.active.top + 0.36
            edge = self.active.top
        else:
            y = self.active.bottom - 0.36
            edge = self.active.bottom
        xs = [g.center().x for g in self.gates]
        for gate in self.gates:
            core.box("GatPoly", gate.left, edge, gate.right, y)
        core.box("GatPoly", xs[0] - 0.15, y - 0.15, xs[-1] + 0.15, y + 0.15)
        for x in xs:
            core.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        core.box("Metal1", xs[0] - 0.155, y - 0.155, xs[-1] + 0.155, y + 0.155)
        return y

    def extend(self, index, y):
        """Metal1 strip carried on past the active edge to y."""
        strip = self.strips[index]
        self.core.box("Metal1", strip.left, strip.bottom if y < strip.bottom else strip.top,
                      strip.right, y)


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def height(name):
    kind, w, l, ng = DEVICES[name]
    return float(w.rstrip("u")) / ng


def snap(value):
    """Nearest point of the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


class Plan:
    """Heights of every row, from the device table."""

    def __init__(self):
        self.y_tap = 0.0
        self.y_foot = 1.40
        self.y_low = snap(self.y_foot + height("XMFOOT") + 1.60)
        self.y_up = snap(self.y_low + height("XMNA1") + CHANNEL)
        self.y_tail = snap(self.y_low + height("XMNA1") + CHANNEL / 2)
        self.y_link_a = snap(self.y_up + height("XMNA1") + 1.80)
        self.y_link_b = self.y_link_a + 0.60
        self.y_eqn = snap(self.y_link_b + 1.80)
        self.y_pc = snap(self.y_eqn + height("XMEQN") + 2.10)
        self.y_hdr = snap(self.y_pc + max(height("XMPCA"), height("XMEQ")) + 1.00)
        self.y_pa = snap(self.y_hdr + height("XMHDR") - height("XMPA"))
        self.y_ntap = snap(self.y_hdr + height("XMHDR") + 0.80)
        self.y_well = self.y_pc - 1.26

        # node lines of the pre-charge row; an equaliser with more than one
        # finger needs separate A and B lines
        y_node = snap(self.y_pc + min(height("XMPCA"), height("XMEQ")) / 3)
        single = DEVICES["XMEQ"][3] == 1
        self.y_pc_a = y_node if single else y_node - 0.3
        self.y_pc_b = y_node if single else y_node + 0.3
        self.y_vpc = snap(self.y_pc + height("XMPCA") * 2 / 3)
        self.y_pa_drain = snap(self.y_pa + height("XMPA") * 0.3)
        self.y_hdr_line = snap(self.y_pa + height("XMPA") * 0.7)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(core):
    for group in MATCHED:
        if len({DEVICES[name] for name in group}) != 1:
            raise SystemExit(f"matched devices differ in size: {', '.join(group)}")
    plan = Plan()
    centre = draw_centre(core, plan)
    sides = [draw_half(core, plan, side, centre) for side in (-1, +1)]
    draw_links(core, plan)
    draw_rows(core, plan, centre, sides)
    draw_trunks(core, plan)
    draw_supplies(core, plan, sides)


def draw_centre(core, plan):
    """Devices on the axis: footer, equaliser pair and header."""
    centre = {}

    # ---- footer ----
    foot = core.device(DEVICES["XMFOOT"], 0.0, plan.y_foot)
    y_eva = foot.gate_contact("top")
    for index in range(0, len(foot.strips), 2):
        foot.extend(index, plan.y_tap + 0.3)
    y_bar = snap(plan.y_foot + height("XMFOOT") * 0.6)
    tail_x = [foot.x(i) for i in range(1, len(foot.strips), 2)]
    for x in tail_x:
        core.via1(x, y_bar)
    core.hwire("Metal2", tail_x[0], tail_x[-1], y_bar)
    core.via1(foot.gates[0].center().x, y_eva)
    core.port_line("EVA", y_eva)

    # ---- TAIL up to the channel ----
    core.via1(0.0, plan.y_tail)
    core.via2(0.0, plan.y_tail)
    core.box("Metal2", -0.145, plan.y_tail - 0.28, 0.145, plan.y_tail + 0.28)  # M2.d area
    core.via2(0.0, y_bar)
    core.vwire("Metal3", 0.0, plan.y_tail, y_bar, TRUNK)

    # ---- NMOS equaliser ----
    # PCH is taken out at the top, away from the cross-links, because the
    # nodes float when PCH falls and any imbalance of its coupling to A and B
    # is an offset.
    eqn = core.device(DEVICES["XMEQN"], 0.0, plan.y_eqn)
    y_pch = eqn.gate_contact("top")
    core.via1(0.0, y_pch)
    core.port_line("PCH", y_pch)
    y_node = snap(plan.y_eqn + height("XMEQN") / 2)
    single = DEVICES["XMEQN"][3] == 1
    equaliser_lines(core, eqn, y_node if single else y_node - 0.3, y_node if single else y_node + 0.3)

    # ---- PMOS equaliser ----
    eq = core.device(DEVICES["XMEQ"], 0.0, plan.y_pc)
    centre["y_pchb"] = eq.gate_contact("bottom")
    equaliser_lines(core, eq, plan.y_pc_a, plan.y_pc_b)
    centre["eq"] = eq

    # ---- header ----
    hdr = core.device(DEVICES["XMHDR"], 0.0, plan.y_hdr)
    y_hdrb = hdr.gate_contact("bottom")
    core.via1(0.0, y_hdrb)
    core.port_line("HDRB", y_hdrb)
    for index in range(0, len(hdr.strips), 2):
        hdr.extend(index, plan.y_ntap + 0.5)
    for index in range(1, len(hdr.strips), 2):
        core.via1(hdr.x(index), plan.y_hdr_line)
    centre["hdr"] = hdr
    return centre


def equaliser_lines(core, device, y_a, y_b):
    """Even strips to the left A trunk, odd strips to the right B trunk.

    An odd ng keeps the device its own mirror image.
    """
    a_x = [device.x(i) for i in range(0, len(device.strips), 2)]
    b_x = [device.x(i) for i in range(1, len(device.strips), 2)]
    for x in a_x:
        core.via1(x, y_a)
    for x in b_x:
        core.via1(x, y_b)
    core.hwire("Metal2", -TRUNK_INNER, a_x[-1], y_a)
    core.hwire("Metal2", b_x[0], TRUNK_INNER, y_b)
    core.via2(-TRUNK_INNER, y_a)
    core.via2(TRUNK_INNER, y_b)


def draw_half(core, plan, side, centre):
    """One half of the core. Side -1 is the A half, +1 its mirror, the B half."""
    mirror = side > 0
    own = TRUNK_INNER * side
    other = TRUNK_OUTER * side
    inner = 0 if mirror else -1          # strip nearest the axis
    outer = -1 if mirror else 0
    name_upper, name_lower, name_pc, name_pa = HALVES[side]
    devices = {}

    # ---- pull-down columns ----
    upper = core.device(DEVICES[name_upper], side * PITCH / 2, plan.y_up, mirror)
    lower = core.device(DEVICES[name_lower], side * PITCH / 2, plan.y_low, mirror)
    core.stub(upper.gates[0].center().x, upper.gate_contact("top"), other)
    core.stub(upper.x(outer), snap(plan.y_up + height("XMNA1") / 2), own)
    core.stub(lower.gates[0].center().x, lower.gate_contact("bottom"), own)
    core.stub(lower.x(outer), snap(plan.y_low + height("XMNA1") / 2), other)

    # ---- TAIL bar ----
    upper.extend(inner, plan.y_tail)
    lower.extend(inner, plan.y_tail)
    x_tail = upper.strips[inner].right if mirror else upper.strips[inner].left
    core.box("Metal1", 0.0, plan.y_tail - 0.155, x_tail, plan.y_tail + 0.155)

    # ---- dummies ----
    # Gate, source and drain on VSS, under one Metal1 plate tied to the tap
    # column.
    for y_row, end in ((plan.y_up, "top"), (plan.y_low, "bottom")):
        dummy = core.device(DUMMY, side * 1.5 * PITCH, y_row, mirror)
        y_contact = dummy.gate_contact(end)
        x_near = dummy.strips[inner].left if mirror else dummy.strips[inner].right
        core.box("Metal1", side * TAP_X, min(dummy.active.bottom, y_contact - 0.155),
                 x_near, max(dummy.active.top, y_contact + 0.155))

    # ---- pre-charge switch ----
    eq = centre["eq"]
    x_pc = side * (eq.active.width() / 2 + ROW_GAP + core.width(DEVICES[name_pc]) / 2)
    pc = core.device(DEVICES[name_pc], x_pc, plan.y_pc, mirror)
    pc.gate_contact("bottom")
    core.stub(pc.x(inner), plan.y_pc_a if side < 0 else plan.y_pc_b, own)
    core.via1(pc.x(outer), plan.y_vpc)
    devices["pc"] = pc

    # ---- PMOS pair ----
    hdr = centre["hdr"]
    x_pa = side * (hdr.active.width() / 2 + ROW_GAP + core.width(DEVICES[name_pa]) / 2)
    pa = core.device(DEVICES[name_pa], x_pa, plan.y_pa, mirror)
    core.stub(pa.gates[0].center().x, pa.gate_contact("bottom"), other)
    if DEVICES[name_pa][3] == 1:
        core.stub(pa.x(outer), plan.y_pa_drain, own)
        core.via1(pa.x(inner), plan.y_hdr_line)
    else:
        # Two fingers: the node on the middle strip, HDR on both outer ones
        core.stub(pa.x(1), plan.y_pa_drain, own)
        core.via1(pa.x(0), plan.y_hdr_line)
        core.via1(pa.x(2), plan.y_hdr_line)
    devices["pa"] = pa
    return devices


def draw_links(core, plan):
    """A and B from one half to the other."""
    # The two links cannot be mirror images, because they would meet on the
    # axis. They are equal in length and layer and differ only in height.
    core.via2(-TRUNK_INNER, plan.y_link_a)
    core.via2(TRUNK_OUTER, plan.y_link_a)
    core.hwire("Metal2", -TRUNK_INNER, TRUNK_OUTER, plan.y_link_a)
    core.via2(-TRUNK_OUTER, plan.y_link_b)
    core.via2(TRUNK_INNER, plan.y_link_b)
    core.hwire("Metal2", -TRUNK_OUTER, TRUNK_INNER, plan.y_link_b)


def draw_rows(core, plan, centre, sides):
    """Lines shared by both halves of the PMOS rows."""
    left, right = sides

    # ---- PCHB ----
    y_pchb = centre["y_pchb"]
    x_gate = right["pc"].gates[0].center().x
    core.box("Metal1", -x_gate - 0.155, y_pchb - 0.155, x_gate + 0.155, y_pchb + 0.155)
    core.via1(0.0, y_pchb)
    core.port_line("PCHB", y_pchb)

    # ---- VPC and HDR ----
    core.port_line("VPC", plan.y_vpc)
    x_hdr = max(abs(strip.center().x) for strip in right["pa"].strips)
    core.hwire("Metal2", -x_hdr, x_hdr, plan.y_hdr_line)

    # ---- implant ----
    # One pSD region a row, since the devices' own implants sit closer than
    # pSD.b allows.
    for name in ("pc", "pa"):
        row = [left[name], right[name], centre["eq" if name == "pc" else "hdr"]]
        implant = db.DBox()
        for device in row:
            implant += device.bounds("pSD")
        core.box("pSD", implant.left, implant.bottom, implant.right, implant.top)


def draw_trunks(core, plan):
    y_low = plan.y_low - 0.36
    y_high = plan.y_pa_drain
    for x in (-TRUNK_OUTER, -TRUNK_INNER, TRUNK_INNER, TRUNK_OUTER):
        core.vwire("Metal3", x, y_low, y_high, TRUNK)
    core.label("Metal3", "A", -TRUNK_INNER, plan.y_tail, TRUNK)
    core.label("Metal3", "B", TRUNK_INNER, plan.y_tail, TRUNK)


def draw_supplies(core, plan, sides):
    # ---- substrate taps ----
    y_top = plan.y_well - 1.2
    core.tap("ptap1", -EDGE_X + 0.3, plan.y_tap, 2 * EDGE_X - 0.6, 0.6)
    core.box("Metal1", -EDGE_X + 0.3, plan.y_tap, EDGE_X - 0.3, plan.y_tap + 0.6)
    core.label("Metal1", "VSS", 0.0, plan.y_tap + 0.3)
    for side in (-1, +1):
        x0 = side * TAP_X - 0.25
        core.tap("ptap1", x0, plan.y_tap + 0.6, 0.5, y_top - plan.y_tap - 0.6)
        core.box("Metal1", x0, plan.y_tap, x0 + 0.5, y_top)

    # ---- well and well tap ----
    right = sides[1]
    x_well = max(right["pc"].active.right, right["pa"].active.right) + 0.8
    core.tap("ntap1", -x_well + 0.3, plan.y_ntap, 2 * x_well - 0.6, 1.0)
    core.box("Metal1", -x_well + 0.3, plan.y_ntap, x_well - 0.3, plan.y_ntap + 1.0)
    core.label("Metal1", "VDD", 0.0, plan.y_ntap + 0.5)
    core.box("NWell", -x_well, plan.y_well, x_well, plan.y_ntap + 1.3)


def picture(gds, png):
    """doc/tomet_core.png is generated here, from the GDS just written."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 360, 1000)
    print(f"wrote {png}")


def main():
    core = Core()
    draw(core)
    out = globals().get("out", "build/gds/tomet_core.gds")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    core.layout.write(out)
    print(f"wrote {out}")
    if "png" in globals():
        picture(out, globals()["png"])


main()
