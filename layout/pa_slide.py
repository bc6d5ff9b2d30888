# pa_slide layout

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from parts import Capacitor, Sheet, tie, um  # noqa: E402

sheet = Sheet("pa_slide")
draw, label, stack, pcell = sheet.draw, sheet.label, sheet.stack, sheet.pcell

CUT_SIDE = {"Cont": 160, "Via1": 190, "Via2": 190, "Via3": 190, "Via4": 190}
LIFT = {"Metal2": ("Via1",), "Metal3": ("Via1", "Via2")}


def cut(name, box):
    """Put one cut in the middle of box."""
    half = CUT_SIDE[name] // 2
    centre = box.center()
    return draw(name, db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))


def lift(box, layer):
    """Carry a Metal1 landing up to layer with one cut on each level."""
    for level, via in enumerate(LIFT[layer]):
        cut(via, box)
        draw(("Metal2", "Metal3")[level], box)
    return box


class Device:
    """An sg13_lv MOS PCell of one finger, with landings and a contacted gate pad."""

    def __init__(self, kind, x, y, width, length):
        cell = pcell(kind, x, y, w=um(width), l=um(length), ng=1)
        self.x, self.y, self.top = x, y, y + width
        self.left, self.right = sheet.shapes_of(cell, "Metal1", x, y)
        self.poly = sheet.shapes_of(cell, "GatPoly", x, y)[0]

    def landing(self, side, bottom=None, top=None):
        """Widen one diffusion strap to 290 nm, over the whole finger or between bottom and top."""
        column = self.left if side == "left" else self.right
        centre = column.center().x
        bottom = self.y if bottom is None else bottom
        top = self.top if top is None else top
        return draw("Metal1", db.Box(centre - 145, bottom, centre + 145, top))

    def column(self, side, bottom, top):
        """Extend one diffusion strap at its own width."""
        column = self.left if side == "left" else self.right
        return draw("Metal1", db.Box(column.left, bottom, column.right, top))

    def gate(self, side):
        """Contact the gate past the diffusion end on side, and return the Metal1 pad."""
        centre = self.poly.center().x
        half = max(self.poly.width(), 300) // 2
        base = self.poly.top if side == "above" else self.poly.bottom - 300
        draw("GatPoly", db.Box(centre - half, base, centre + half, base + 300))
        draw("Cont", db.Box(centre - 80, base + 70, centre + 80, base + 230))
        pad = min(max(half, 180), 300)
        return draw("Metal1", db.Box(centre - pad, base + 20, centre + pad, base + 280))


class Bend:
    """An rhigh PCell of one bend lying along x, both heads beside its end at x and its legs over y to y + 1180."""

    def __init__(self, x, y, length, heads):
        cell = sheet.layout.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": um(length), "b": "1"})
        place = db.Trans(db.Trans.M45 if heads == "west" else db.Trans.R90, x, y)
        sheet.top.insert(db.CellInstArray(cell.cell_index(), place))
        ends = db.Region(cell.begin_shapes_rec(sheet.layout.layer(8, 0)))
        ends.transform(place)
        self.low, self.high = sorted((shape.bbox() for shape in ends.each_merged()), key=lambda box: box.bottom)


def well_tie(x, width):
    """An ntap1 strip 1 um high, the least that its buried layer may be (NBL.a)."""
    return tie(sheet, x, NTAP_Y, width, 1000, "ntap1")


def riser(head, top):
    """Lift a resistor head to Metal3 and run it straight up to top."""
    lift(head, "Metal3")
    draw("Metal2", head.enlarged(0, 60))
    return draw("Metal3", db.Box(head.left, head.bottom, head.right, top))


# Rows and pitches
FINGER = 2400
ROW_X = 9500
LOGIC_X = 27000
N_ROW = 14000
P_ROW = 22600
TAP_Y = 12000
NTAP_Y = 25300
REP_Y = (15200, 15460)
SUB_X = 36600
SINK_Y = (21650, 21910)

# Tie the substrate under every device
print("pa_slide: drawing the ties")
ground = tie(sheet, -2600, TAP_Y, 45200, 1000)

# Bend each resistor once, so that both terminals sit at one end. Rrep ends under the replica's switch, Rdb
# under Mdet's gate, Rth under Cth and Rsub under the slide buffer.
print("pa_slide: drawing the resistors")
rrep = Bend(LOGIC_X + 3165, 4940, 32200, "east")
rth = Bend(7310, 7120, 17700, "west")
rdb = Bend(18350, 9300, 16700, "east")
rsub = Bend(33500, 2760, 32200, "east")

# Place the detector and its quiet copy: dummy, four copy fingers about Mdet, dummy
print("pa_slide: drawing the detector and the mirror")
roles = ["dummy", "copy", "copy", "detector", "copy", "copy", "dummy"]
detector_row = [Device("nmos", ROW_X + FINGER * k, N_ROW, 1000, 1000) for k in range(7)]
pads = [finger.gate("above") for finger in detector_row]
for finger, role, pad in zip(detector_row, roles, pads):
    finger.column("left", ground.top - 100, finger.y)
    if role == "dummy":
        finger.column("right", ground.top - 100, finger.y)
        finger.column("left", finger.y, pad.top)
        draw("Metal1", db.Box(finger.left.left, pad.bottom, pad.right, pad.top))
    elif role == "copy":
        finger.column("right", finger.top, P_ROW)
        cut("Via1", pad)

# Strap the copy's gates on rep
rep = draw("Metal2", db.Box(pads[1].left, REP_Y[0], LOGIC_X + 5105, REP_Y[1]))

# Place Cs between the rows, right over Mdet's gate. Its bottom plate takes g_drv, so that det_g carries only
# the top plate and a short stack, not the bottom plate's load.
print("pa_slide: drawing the capacitors")
mdet = detector_row[3]
stub = pads[3].center().x
cs = Capacitor(sheet, stub - 5040, 16300, 4800)
det_g = db.Box(stub - 150, 15700, stub + 150, 16200)
draw("Metal1", db.Box(stub - 145, pads[3].top - 100, stub + 145, det_g.top))
stack(det_g, "Metal1", "Metal3")

# Lift det_g to the top plate beside Cs, clear of the bottom plate
plate_feed = db.Box(cs.bottom.right + 210, cs.plate.bottom + 320, cs.bottom.right + 830, cs.plate.bottom + 940)
draw("Metal3", db.Box(plate_feed.left, det_g.bottom, plate_feed.right, plate_feed.top))
for via, metal in (("Via3", "Metal4"), ("Via4", "Metal5")):
    cut(via, plate_feed)
    draw(metal, plate_feed)
sheet.fill("TopVia1", plate_feed, (100, 100))
draw("TopMetal1", db.Box(cs.plate.right - 1000, cs.plate.bottom, plate_feed.right + 320, cs.plate.bottom + 1640))

# Take Mdet's drain over the rep strap and up to Mq_out's drain
mdet.column("right", mdet.top, 16200)
mdet_drain = lift(mdet.landing("right", 15700, 16200), "Metal2")

# Place the 4:1 mirror the same way, Mq_out in the middle, in an n-well on vdd_core
mirror_row = [Device("pmos", ROW_X + FINGER * k, P_ROW, 2000, 1000) for k in range(7)]
mq_out = mirror_row[3]
first, last = mirror_row[1].poly, mirror_row[5].poly
draw("GatPoly", db.Box(first.left, first.bottom - 300, last.right, first.bottom))
for finger in mirror_row[1:6]:
    centre = finger.poly.center().x
    draw("Cont", db.Box(centre - 80, finger.poly.bottom - 230, centre + 80, finger.poly.bottom - 70))
quiet = draw("Metal1", db.Box(first.left, first.bottom - 290, mirror_row[5].right.right, first.bottom - 10))
out_foot = lift(mq_out.landing("right", mq_out.y, mq_out.y + 500), "Metal2")
draw("Metal2", db.Box(mdet_drain.left, mdet_drain.bottom, mdet_drain.right, out_foot.top))
sink_g = draw("Metal2", db.Box(6000, SINK_Y[0], mdet_drain.right, SINK_Y[1]))
vdd_core = well_tie(ROW_X - 300, FINGER * 6 + 2280)
for finger in mirror_row:
    finger.column("left", finger.top, vdd_core.bottom + 100)
for finger in (mirror_row[0], mirror_row[6]):
    pad = finger.gate("above")
    draw("Metal1", db.Box(finger.left.left, pad.bottom, pad.right, pad.top))
    finger.column("right", finger.top, vdd_core.bottom + 100)
draw("NWell", db.Box(ROW_X - 700, P_ROW - 400, ROW_X + FINGER * 6 + 2400, NTAP_Y + 1300))

# Place Cth on the left, its plate lifted to sink_g through an island beside it
Capacitor(sheet, 1000, 13600, 4000)
island = db.Box(6000, 15300, 8400, 17500)
draw("TopMetal1", db.Box(4000, island.bottom, island.right, island.top))
stack(island, "Metal2", "Metal5")
sheet.fill("TopVia1", island)
draw("Metal2", db.Box(island.left, island.top, island.left + 300, SINK_Y[1]))

# Ground Cth's bottom plate on the tie below it
stack(db.Box(400, 12100, 5600, 12950), "Metal1", "Metal5")
draw("Metal5", db.Box(400, 12100, 5600, 13100))

# Place Mrep beside the rows, a diode on rep
print("pa_slide: drawing the replica and the slide buffer")
mrep = Device("nmos", LOGIC_X, N_ROW, 2500, 1000)
mrep.column("left", ground.top - 100, mrep.y)
cut("Via1", mrep.landing("right", REP_Y[0], REP_Y[1]))
pad = mrep.gate("above")
mrep.column("right", mrep.top, pad.top)
draw("Metal1", db.Box(pad.left, pad.bottom, mrep.right.right, pad.top))

# Place the replica's switch and pulldown on rep
switch = Device("nmos", LOGIC_X + 2800, N_ROW, 1000, 130)
feed = lift(switch.landing("left"), "Metal2")
draw("Metal2", db.Box(feed.left, feed.bottom, feed.right, REP_Y[1]))
landing = switch.landing("right")
rep_top = lift(db.Box(landing.left, landing.bottom, landing.right, landing.top - 300), "Metal3")
switch_gate = switch.gate("below")
switch_gate = draw("Metal1", db.Box(switch_gate.left, 13300, switch_gate.right, switch_gate.top))
pulldown = Device("nmos", LOGIC_X + 4300, N_ROW, 500, 130)
pulldown.column("left", ground.top - 100, pulldown.y)
pulldown_drain = lift(pulldown.landing("right"), "Metal2")
draw("Metal2", db.Box(pulldown_drain.left, pulldown_drain.bottom, pulldown_drain.right, REP_Y[1]))
pulldown_gate = pulldown.gate("above")
pulldown_gate = draw("Metal1", db.Box(pulldown_gate.left, pulldown_gate.bottom, pulldown_gate.right, 16260))

# Place the slide buffer, two inverters on vdd_core
inverters = []
for x, n_width, p_width in ((LOGIC_X + 5800, 500, 1000), (LOGIC_X + 7300, 1000, 2000)):
    lower, upper = Device("nmos", x, N_ROW, n_width, 130), Device("pmos", x, P_ROW, p_width, 130)
    lower.column("left", ground.top - 100, lower.y)
    upper.column("left", upper.top, NTAP_Y + 100)
    low_pad, high_pad = lower.gate("above"), upper.gate("below")
    gate = draw("Metal1", db.Box(low_pad.left, low_pad.bottom, low_pad.right, high_pad.top))
    lift(lower.landing("right"), "Metal2")
    high_drain = lift(upper.landing("right"), "Metal2")
    output = draw("Metal2", db.Box(high_drain.left, lower.y, high_drain.right, high_drain.top))
    inverters.append((gate, output))
(slide, slideb), (slideb_gate, slide_on) = inverters
well_tie(LOGIC_X + 5500, 2700)
draw("NWell", db.Box(LOGIC_X + 5200, P_ROW - 400, LOGIC_X + 8600, NTAP_Y + 1300))

# Run slideb to the second inverter and the pulldown, and slide_on to the switch
jog = db.Box(LOGIC_X + 7000, 16000, LOGIC_X + 7290, 16260)
draw("Metal1", db.Box(jog.left, jog.bottom, slideb_gate.right, jog.top))
cut("Via1", jog)
cut("Via1", db.Box(pulldown_gate.left, 16000, pulldown_gate.right, 16260))
draw("Metal2", db.Box(pulldown_gate.left, 16000, jog.right, 16260))
draw("Metal2", db.Box(slide_on.left, 13300, slide_on.right, slide_on.top))
cut("Via1", db.Box(switch_gate.left, 13300, switch_gate.right, 13600))
draw("Metal2", db.Box(switch_gate.left, 13300, slide_on.right, 13600))

# Join the two n-well ties on Metal2
for x in (25000, LOGIC_X + 6000):
    cut("Via1", db.Box(x, NTAP_Y + 250, x + 500, NTAP_Y + 750))
draw("Metal2", db.Box(25000, NTAP_Y + 250, LOGIC_X + 6500, NTAP_Y + 750))

# Carry Rdb's upper head up to det_g
riser(rdb.high, det_g.top)
draw("Metal3", db.Box(det_g.left, det_g.bottom, rdb.high.right, det_g.top))

# Jog Rdb's other head east, clear of the det_g riser and the plate feed, before it rises to rep
rep_foot = rdb.low.moved(db.Vector(1800, 0))
draw("Metal1", db.Box(rdb.low.left, rdb.low.bottom, rep_foot.right, rep_foot.top))
cut("Via2", db.Box(rep_foot.left, REP_Y[0], rep_foot.right, REP_Y[1]))
riser(rep_foot, REP_Y[1] + 60)

# Take Rth and Rrep up from their lower heads, over the labelled upper ones
riser(rth.low, 15600)
riser(rrep.low, rep_top.top)

# Place the subtraction mirror right of the slide buffer, its gates joined on Metal1 above both
print("pa_slide: drawing the subtraction mirror")
msub_d = Device("nmos", SUB_X, N_ROW, 4000, 1000)
msub_o = Device("nmos", SUB_X + FINGER, N_ROW, 3000, 1000)
for device in (msub_d, msub_o):
    device.column("left", ground.top - 100, device.y)
sub_pads = [device.gate("above") for device in (msub_d, msub_o)]
msub_d.column("right", msub_d.top, sub_pads[0].top)
sub_top = draw("Metal1", db.Box(sub_pads[0].left, sub_pads[1].bottom, SUB_X + FINGER + 3200, sub_pads[0].top))

# Run Msub_o's drain to the end of the rep strap on Metal3, over the slide buffer
sub_drain = lift(msub_o.landing("right", 15050, 15610), "Metal3")
draw("Metal3", db.Box(31600, REP_Y[0] - 15, sub_drain.right, REP_Y[1] + 15))
cut("Via2", db.Box(31600, REP_Y[0], 31990, REP_Y[1]))

# Take Rsub's lower head up to slide_on's jog, and its upper head east and up to the mirror's gates
riser(rsub.low, 13600)
cut("Via2", db.Box(rsub.low.left, 13300, rsub.low.right, 13600))
draw("Metal1", db.Box(rsub.high.left, rsub.high.bottom, SUB_X + FINGER + 3200, rsub.high.top))
sub_foot = db.Box(SUB_X + FINGER + 2900, rsub.high.bottom, SUB_X + FINGER + 3200, rsub.high.top)
riser(sub_foot, sub_top.top)
sub_head = db.Box(sub_foot.left, sub_top.bottom, sub_foot.right, sub_top.top)
cut("Via2", sub_head)
cut("Via1", sub_head)
draw("Metal2", sub_head)

# Label the ports and the probed nets
for layer, text, box in (("Metal1", "iref", rrep.high), ("Metal1", "ref_ps", rth.high),
                         ("Metal5", "g_drv", cs.bottom), ("Metal1", "slide", slide),
                         ("Metal2", "sink_g", sink_g), ("Metal2", "slide_on", slide_on),
                         ("Metal1", "vdd_core", vdd_core), ("Metal1", "vss", ground),
                         ("Metal2", "slideb", slideb), ("Metal2", "rep", rep), ("Metal2", "det_g", det_g),
                         ("Metal1", "quiet", quiet), ("Metal3", "rep_top", rep_top), ("Metal1", "sub_top", sub_top)):
    label(layer, text, box)

sheet.write()
