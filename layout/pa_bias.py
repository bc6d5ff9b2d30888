# pa_bias layout

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from parts import CUTS, LAYERS, METALS, Capacitor, Resistor, Sheet, tie, um  # noqa: E402

# Finger pitch of the kit's MOS PCells at l = 0.13 um
PITCH = 510

# Msink's own width; every other finger of the reference row is 2.74 um
SINK_WIDTH = 4900

# One leg of a 45.6 um Riso bent twice. The kit's rppd takes l as one leg's length and adds (2 w / kappa + ps)
# for each bend, so three legs of this give the value of the straight bar.
RISO_LEG = 14360

sheet = Sheet("pa_bias")
draw, label, fill, stack, pcell = sheet.draw, sheet.label, sheet.fill, sheet.stack, sheet.pcell


class Transistor:
    """An sg13_lv_nmos or sg13_lv_pmos PCell, its rows reached on Metal1."""

    def __init__(self, x, y, finger, fingers=1, kind="nmos", length=130):
        cell = pcell(kind, x, y, w=um(finger * fingers), l=um(length), ng=fingers)
        self.x, self.y, self.finger, self.fingers = x, y, finger, fingers
        self.rows = sorted(sheet.shapes_of(cell, "Metal1", x, y), key=lambda box: box.left)
        self.poly = sorted(sheet.shapes_of(cell, "GatPoly", x, y), key=lambda box: box.left)
        self.right = max(box.right for box in sheet.shapes_of(cell, "Activ", x, y))
        self.top = y + finger

    def centre(self, row):
        return self.rows[row].center().x

    def row(self, row, bottom, top):
        """Metal1 210 nm wide along one source or drain row, from bottom to top."""
        centre = self.centre(row)
        return draw("Metal1", db.Box(centre - 105, bottom, centre + 105, top))

    def gate(self, side, reach=None):
        """Contact a poly bar above or below the gates at its left end, 200 nm clear of the first row.

        The bar runs under every finger, or as far as reach, and the Metal1 pad is returned.
        """
        right = reach if reach is not None else self.poly[-1].left + 215
        if side == "below":
            top = min(box.bottom for box in self.poly)
            base = top - 300
        else:
            base = max(box.top for box in self.poly)
        draw("GatPoly", db.Box(self.x - 570, base, right, base + 300))
        draw("Cont", db.Box(self.x - 480, base + 70, self.x - 320, base + 230))
        return draw("Metal1", db.Box(self.x - 600, base + 20, self.x - 200, base + 280))

    def head(self):
        """Contact every gate above the fingers, and return a Metal1 pad as wide as the device."""
        base = self.top + 180
        draw("GatPoly", db.Box(self.x + 255, base, self.x + 555 + PITCH * (self.fingers - 1), base + 300))
        for finger in range(self.fingers):
            centre = self.x + 405 + PITCH * finger
            draw("Cont", db.Box(centre - 80, base + 70, centre + 80, base + 230))
        return draw("Metal1", db.Box(self.x + 45, base + 20, self.right - 45, base + 280))


def cut(name, x, y):
    half = 95 if name != "Cont" else 80
    return draw(name, db.Box(x - half, y - half, x + half, y + half))


def via(x, y, low, high, pads=True):
    """Cuts from metal low to metal high at one point, with a pad on each metal between or at the ends."""
    first, last = METALS.index(low), METALS.index(high)
    for n in range(first, last + 1):
        if pads or first < n < last:
            draw(METALS[n], db.Box(x - 195, y - 195, x + 195, y + 195))
        if n < last:
            cut(CUTS[n], x, y)
    return db.Box(x - 195, y - 195, x + 195, y + 195)


def via1(box):
    """Via1 in the middle of a Metal1 box, and a Metal2 pad over it."""
    x, y = box.center().x, box.center().y
    draw("Via1", db.Box(x - 95, y - 95, x + 95, y + 95))
    return draw("Metal2", db.Box(x - 145, y - 145, x + 145, y + 145))


def lift(box):
    """Lift a Metal1 pad onto the enable bus on Metal3."""
    pad = via1(box)
    x, y = pad.center().x, pad.center().y
    draw("Metal2", db.Box(x - 145, y - 260, x + 145, y + 260))
    draw("Via2", db.Box(x - 95, y - 95, x + 95, y + 95))


def hub(box, plate):
    """Carry a Metal1 net up to TopMetal2 and over to a capacitor's top plate."""
    stack(box, "Metal1", "TopMetal2")
    plate.feed(draw("TopMetal2", db.Box(box.left, box.bottom, box.right, plate.plate.bottom + 2600)))
    return box


def wire(layer, x0, y0, x1, y1, width=300):
    """A straight wire between two points on one layer, its ends squared off half a width out."""
    half = width // 2
    return draw(layer, db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))


WIDTH = 115500
RAIL = 2000
LOW = 3000
ROW = 9000
SPLIT = 14500
CAPS = 23600

# Draw the ground rail along the bottom, Metal1 to Metal5 over a substrate tie
print("pa_bias: drawing the ground rail")
rail = draw("Metal1", db.Box(0, 0, WIDTH, RAIL))
tie(sheet, 500, 500, WIDTH - 1000, 1000)
stack(rail, "Metal1", "Metal5")


def ground(row_box):
    """Run a source row down onto the rail."""
    return draw("Metal1", db.Box(row_box.left, RAIL - 200, row_box.right, row_box.bottom))


# Place the reference row at one orientation, dummy, Mhalf, Mref_drv, Msink, Mref_ps, dummy, with the sink
# centred between the diodes and the switched finger beside Mref_drv
print("pa_bias: drawing the reference row")
CENTRE = 77300
GAP = 690
DIODE_FINGERS = 1
msink = Transistor(CENTRE - 405, ROW, SINK_WIDTH)
mref_drv = Transistor(msink.x - GAP - 300 - PITCH * DIODE_FINGERS, ROW, 2740, DIODE_FINGERS)
mref_ps = Transistor(msink.right + GAP, ROW, 2740, DIODE_FINGERS)
mhalf = Transistor(mref_drv.x - GAP - 810, ROW, 2740)
dummy_left = Transistor(mhalf.x - GAP - 810, ROW, 2740)
dummy_right = Transistor(mref_ps.right + GAP, ROW, 2740)
heads = {device: device.head() for device in (dummy_left, mhalf, mref_drv, msink, mref_ps, dummy_right)}


def rows(device, parity):
    """Metal1 on the source (0) or drain (1) rows of a diode or dummy, drains up into the head."""
    top = device.top if parity == 0 or device is mhalf else heads[device].top
    return [device.row(number, ROW, top) for number in range(parity, device.fingers + 1, 2)]


# Tie every dummy terminal and the diodes' and Mhalf's sources to a Metal2 band over the foot of the row
draw("Metal2", db.Box(71800, ROW, dummy_right.right, ROW + 900))
sources = rows(dummy_left, 0) + rows(mhalf, 0) + rows(mref_drv, 0) + rows(mref_ps, 0) + rows(dummy_right, 0)
drains = {device: rows(device, 1) for device in (dummy_left, mhalf, mref_drv, mref_ps, dummy_right)}
for box in sources + drains[dummy_left] + drains[dummy_right]:
    fill("Via1", db.Box(box.left + 10, ROW, box.right - 10, ROW + 900), (0, 50))

# Join ref_ps from the sink's drain to Mref_ps on a Metal2 band under the heads
sink_drain = msink.row(1, ROW, msink.top)
draw("Metal2", db.Box(sink_drain.left - 50, ROW + 1900, drains[mref_ps][-1].right + 50, ROW + 2740))
for box in [sink_drain] + drains[mref_ps]:
    fill("Via1", db.Box(box.left + 10, ROW + 1900, box.right - 10, ROW + 2740), (0, 50))

# Give Mhalf the gate of Mref_drv, and take its drain out on Metal3
draw("Metal1", db.Box(heads[mhalf].left, heads[mhalf].bottom, heads[mref_drv].right, heads[mref_drv].top))
half_x = drains[mhalf][0].center().x
HALF_Y = ROW + 2200
via(half_x, HALF_Y, "Metal1", "Metal3", pads=False)
draw("Metal2", db.Box(half_x - 145, HALF_Y - 245, half_x + 145, HALF_Y + 245))

# Drop the band to the rail at the left of the row, beside a substrate tie
strap = draw("Metal2", db.Box(71800, RAIL - 200, 72600, ROW + 900))
side_tie = tie(sheet, 71600, LOW, 1000, 5500)
fill("Via1", side_tie & strap)

# Lift sink_g from the sink's head on Metal2
sink_g = via1(heads[msink])
sink_g = draw("Metal2", db.Box(sink_g.left, sink_g.bottom, sink_g.right, SPLIT + 5000))

# Place the split pair side by side, ref ends down towards the diodes
print("pa_bias: drawing the split and isolation resistors")
rsplit_drv = Resistor(sheet, "rppd", CENTRE - 2000, SPLIT, 1000, 7200)
rsplit_ps = Resistor(sheet, "rppd", CENTRE + 1000, SPLIT, 1000, 7200)
ref_drv = draw("Metal1", db.Box(drains[mref_drv][0].left, heads[mref_drv].top, drains[mref_drv][0].right,
                                rsplit_drv.low.top))
draw("Metal1", db.Box(drains[mref_ps][0].left, heads[mref_ps].top, drains[mref_ps][0].right, rsplit_ps.low.top))
iref = draw("Metal1", db.Box(72500, rsplit_drv.high.bottom, rsplit_ps.high.right, rsplit_drv.high.top))

# Place Riso_drv beside the pair, its ref_drv end level with theirs
riso_drv = Resistor(sheet, "rppd", 63000, SPLIT - 430 - 130 - 2800, 8000, 2800)
draw("Metal1", db.Box(riso_drv.high.right - 100, rsplit_drv.low.bottom, rsplit_drv.low.left + 100,
                      rsplit_drv.low.top))

# Run ref_ps from the split to the hub of Cps
ref_ps = draw("Metal1", db.Box(rsplit_ps.low.right - 100, rsplit_ps.low.bottom, 83000, rsplit_ps.low.top))

# Lay the sink's switch on its side under the reference row, source row on the rail and drain row up to the
# sink's source. Its one 10 um finger is taller than the room under the row.
print("pa_bias: drawing the switch, pulldowns and inverter")
SWITCH_X = 73000
SWITCH_WIDTH = 10000
switch_cell = sheet.layout.create_cell("nmos", "SG13_dev", {"w": um(SWITCH_WIDTH), "l": "0.13u", "ng": "1"})
sheet.top.insert(db.CellInstArray(switch_cell.cell_index(), db.Trans(db.Trans.R90, SWITCH_X + SWITCH_WIDTH, LOW)))
draw("Metal1", db.Box(SWITCH_X, RAIL - 200, SWITCH_X + SWITCH_WIDTH, LOW + 255))
draw("Metal1", db.Box(SWITCH_X, LOW + 555, SWITCH_X + SWITCH_WIDTH, LOW + 765))
gate_end = SWITCH_X + SWITCH_WIDTH + 180
draw("GatPoly", db.Box(gate_end, LOW + 255, gate_end + 300, LOW + 555))
draw("Cont", db.Box(gate_end + 70, LOW + 325, gate_end + 230, LOW + 485))
slide_on = draw("Metal1", db.Box(gate_end + 20, LOW + 275, gate_end + 420, LOW + 535))
sink_s = draw("Metal1", db.Box(msink.centre(0) - 105, LOW + 555, msink.centre(0) + 105, ROW - 400))
msink.row(0, ROW - 700, ROW + 1000)

# Pull iref and vb_drv down from the enable bus, Mpd_ref's 10 um fingers left of Mpd_drv, clear of Riso_drv
mpd_ref = Transistor(59500, LOW, 10000, 2)
mpd_drv = Transistor(62000, LOW, 4000)
for device in (mpd_ref, mpd_drv):
    lift(device.gate("below"))
    for number in range(0, device.fingers + 1, 2):
        ground(device.row(number, LOW, device.top))

# Carry iref from Mpd_ref's drain over Mpd_drv and up the side of the row on Metal2
fill("Via1", db.Box(mpd_ref.centre(1) - 95, 8700, mpd_ref.centre(1) + 95, 9200), (0, 50))
mpd_ref.row(1, LOW, mpd_ref.top)
draw("Metal2", db.Box(mpd_ref.centre(1) - 145, 8650, 71400, 9250))
draw("Metal2", db.Box(71000, 8650, 71400, 20500))
draw("Metal2", db.Box(71000, 19900, 72700, 20500))

# Join Mpd_drv's drain to vb_drv
vb_drv = riso_drv.low
draw("Metal1", db.Box(mpd_drv.centre(1) - 105, vb_drv.bottom, vb_drv.left + 100, vb_drv.top))
mpd_drv.row(1, LOW, vb_drv.top)

# Place the enable inverter, its pmos in an n-well tied to vdd_core
minv_n = Transistor(28000, LOW, 1000)
minv_p = Transistor(28000, LOW + 2500, 2000, kind="pmos")
en_pad = minv_n.gate("below")
en = draw("Metal1", db.Box(en_pad.left, en_pad.bottom, en_pad.right, minv_p.gate("below").top))
ground(minv_n.row(0, LOW, minv_n.top))
enb = minv_n.row(1, 2450, minv_p.top)
well_tie = tie(sheet, 27800, 8200, 1000, 1000, "ntap1")
draw("NWell", db.Box(27560, 5190, 29130, 9440))
minv_p.row(0, minv_p.y, well_tie.top)

# Run enb to the pulldowns on Metal3, from the inverter's drain row
ENB_RIGHT = 112000
enb_bus = draw("Metal3", db.Box(27300, 2450, ENB_RIGHT, 2890))
lift(db.Box(enb.left, 2450, enb.right, 2890))

# Run vdd_core along the block on Metal3, from the inverter's well tie
VDD_Y = 7800
VDD_RIGHT = 115200
vdd_core = wire("Metal3", 28300, VDD_Y, VDD_RIGHT, VDD_Y, 400)
via(well_tie.center().x, well_tie.center().y, "Metal1", "Metal3")
wire("Metal3", well_tie.center().x, VDD_Y, well_tie.center().x, well_tie.center().y, 390)

# Hold the cascode's off pull beside the inverter, Mcas_up over Mcas_dn, Mcas_dn's gate on the drain row
mcas_dn = Transistor(30500, LOW, 1000)
mcas_up = Transistor(30500, LOW + 2000, 1000)
draw("Metal1", db.Box(enb.left, 2540, mcas_dn.gate("below").right, 2800))
ground(mcas_dn.row(0, LOW, mcas_dn.top))
cas_mid = mcas_dn.row(1, LOW, mcas_up.top)
cas_off = mcas_up.row(0, mcas_up.y, mcas_up.top + 1000)
vcas_gate = via1(mcas_up.gate("above"))

# Hold the cascode gate lower beside it in the same way, Mlow_up over Mlow_dn over Mlow_en, with the middle
# gate contacted between the lower two
print("pa_bias: drawing the cascode hold")
mlow_en = Transistor(33500, LOW, 2000)
mlow_dn = Transistor(33500, LOW + 3000, 2000)
mlow_up = Transistor(33500, LOW + 6000, 2000)
ground(mlow_en.row(0, LOW, mlow_en.top))
low_en = mlow_en.row(1, LOW, mlow_dn.top)
low_mid = mlow_dn.row(0, mlow_dn.y, mlow_up.top)
cas_low = mlow_up.row(1, mlow_up.y, mlow_up.top + 1000)
stepb3_pad = mlow_dn.gate("below")
vcas_low_gate = via1(mlow_up.gate("above"))

# Bring en from the inverter's input to Mlow_en's gate on Metal2, above the enb lift
EN_Y = 4200
en_gate = via1(mlow_en.gate("below"))
via1(db.Box(en.left, EN_Y - 150, en.right, EN_Y + 150))
wire("Metal2", en.center().x, EN_Y, en_gate.center().x, EN_Y, 290)
wire("Metal2", en_gate.center().x, en_gate.center().y, en_gate.center().x, EN_Y, 290)

# Build the cascode-gate divider from nine equal rhigh units, Rtop in the second and eighth places, so that
# both halves share one centroid. Units in one column order, B for Rbot and T for Rtop: B T B B B B B T B.
print("pa_bias: drawing the divider")
UNIT = 4800
units = [Resistor(sheet, "rhigh", 4000 + 2000 * k, 12000, 1000, UNIT) for k in range(9)]


def join(first, second, end):
    """Join two units' ends on Metal1."""
    a, b = getattr(units[first], end), getattr(units[second], end)
    return draw("Metal1", db.Box(a.left, a.bottom, b.right, a.top))


def jump(first, second, end):
    """Join two units' ends on Metal2, over the ends between them."""
    a, b = getattr(units[first], end), getattr(units[second], end)
    via1(a)
    via1(b)
    return draw("Metal2", db.Box(a.center().x - 145, a.center().y - 145, b.center().x + 145, a.center().y + 145))


# Chain Rtop from vdd through T1 and T7 to vcas_drv
vdd = units[1].lead("high", 600)
for k in (1, 7):
    lead = units[k].lead("low", 800)
    via1(db.Box(lead.left, lead.bottom, lead.right, lead.bottom + 290))
draw("Metal2", db.Box(units[1].low.center().x - 145, units[1].low.bottom - 800,
                      units[7].low.center().x + 145, units[1].low.bottom - 510))

# Chain Rbot from vcas_drv through B8, B6, B5, B4, B3, B2 and B0 to vss
vcas_drv = join(7, 8, "high")
jump(6, 8, "low")
join(5, 6, "high")
join(4, 5, "low")
join(3, 4, "high")
join(2, 3, "low")
jump(0, 2, "high")
units[0].lead("low", units[0].low.bottom - RAIL + 200)

# Place the capacitors in a row over the devices, Cref and Cps either side of the reference row
print("pa_bias: drawing the capacitors")
ccas = Capacitor(sheet, 1000, CAPS, 36500)
cref = Capacitor(sheet, 39700, CAPS, 36500)
cps = Capacitor(sheet, 78400, CAPS, 36500)
for capacitor, x in ((ccas, 400), (cref, 39100), (cps, 113500)):
    draw("Metal5", db.Box(x, 0, x + 2000, capacitor.bottom.bottom + 600))

# Feed each top plate from its net, and vcas_drv on to the gates of Mcas_up and Mlow_up
hub(db.Box(18500, 17700, 20500, 19700), ccas)
draw("Metal1", db.Box(18500, vcas_drv.bottom, 20500, 17700))
for gate_pad in (vcas_gate, vcas_low_gate):
    draw("Metal2", db.Box(gate_pad.left, gate_pad.bottom, gate_pad.right, 19200))
draw("Metal2", db.Box(20500, 18700, vcas_low_gate.right, 19200))
hub(db.Box(72500, 19900, 74500, 21900), cref)
cps_hub = hub(db.Box(81000, 13500, 83000, 15500), cps)

# Switch Mhalf's drain to ref_drv through Mhalf_sw, in its own well under Cref
print("pa_bias: drawing the driver finger's switch")
mhalf_sw = Transistor(65000, 24000, 10000, kind="pmos")
step2_pad = mhalf_sw.gate("below")
half_tie = tie(sheet, 63000, 31000, 1000, 1000, "ntap1")
draw("NWell", db.Box(62760, 23690, 66120, 34310))
mhalf_sw.row(0, mhalf_sw.y, mhalf_sw.top)
mhalf_sw.row(1, mhalf_sw.y, mhalf_sw.top)

# Bring ref_drv up from Riso_drv's ref_drv end on Metal2, and half_d from Mhalf on Metal3
REF_DRV_X = 66500
via1(db.Box(REF_DRV_X - 105, riso_drv.high.bottom, REF_DRV_X + 105, riso_drv.high.top))
wire("Metal2", REF_DRV_X, riso_drv.high.center().y, REF_DRV_X, 24300, 290)
wire("Metal2", REF_DRV_X, 24300, mhalf_sw.centre(0), 24300, 290)
via1(db.Box(mhalf_sw.centre(0) - 105, 24150, mhalf_sw.centre(0) + 105, 24450))
HALF_X = 67000
HALF_TOP = 33700
half_d = wire("Metal3", half_x, HALF_Y, HALF_X, HALF_Y)
wire("Metal3", HALF_X, HALF_Y, HALF_X, HALF_TOP)
wire("Metal3", HALF_X, HALF_TOP, mhalf_sw.centre(1), HALF_TOP)
via(mhalf_sw.centre(1), HALF_TOP, "Metal1", "Metal3", pads=False)
draw("Metal2", db.Box(mhalf_sw.centre(1) - 145, HALF_TOP - 245, mhalf_sw.centre(1) + 145, HALF_TOP + 245))

# Place the selectors' filters in a block between the inverter and the driver's pulldown, their bottom plates
# on one Metal5 sheet with Cref's ground strap
print("pa_bias: drawing the selectors' filters")
draw("Metal5", db.Box(39100, RAIL, 55800, 21600))
csel3 = Capacitor(sheet, 42000, 3200, 10400)
csel1 = Capacitor(sheet, 42000, 15000, 6000)
csel2 = Capacitor(sheet, 49200, 15000, 6000)

# Feed each top plate from a hub on its right, slice 1's over Csel2's plate
HUB_X = 56500
hubs = {1: db.Box(HUB_X, 19800, HUB_X + 2000, 21800), 2: db.Box(HUB_X, 15800, HUB_X + 2000, 17800),
        3: db.Box(HUB_X, 8500, HUB_X + 2000, 10500)}
for box in hubs.values():
    stack(box, "Metal3", "TopMetal2")
draw("TopMetal2", db.Box(43000, 19800, HUB_X + 2000, 21800))
csel1.feed(draw("TopMetal2", db.Box(43000, 15500, 45000, 21800)))
csel2.feed(draw("TopMetal2", db.Box(50000, 15800, HUB_X + 2000, 17800)))
csel3.feed(draw("TopMetal2", db.Box(50000, 8500, HUB_X + 2000, 10500)))

# Set out the base slice's Riso_ps and each selected slice's Riso, RF-ground switch and pulldown, left to right
# along the rail, each slice's gate on a short Metal2 strap at the foot of its group
print("pa_bias: drawing the slices' gate networks")
STRAP_Y = 3500


def riso(x, y, mirror):
    """A 45.6 um rppd in three legs, its body's lower left corner at x, y or, mirrored, its lower right."""
    cell = sheet.layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": um(RISO_LEG), "b": "2"})
    place = db.Trans(db.Trans.M90, x, y) if mirror else db.Trans(x, y)
    sheet.top.insert(db.CellInstArray(cell.cell_index(), place))
    ends = db.Region(cell.begin_shapes_rec(sheet.layout.layer(*LAYERS["Metal1"]))).transformed(place)
    return sorted((shape.bbox() for shape in ends.each_merged()), key=lambda box: box.bottom)


def strap(xs):
    """Join the Metal1 at each x on one Metal2 strap along STRAP_Y."""
    for x in xs:
        via1(db.Box(x - 105, STRAP_Y - 150, x + 105, STRAP_Y + 150))
    return draw("Metal2", db.Box(min(xs) - 145, STRAP_Y - 150, max(xs) + 145, STRAP_Y + 150))


def pulldown(x, finger=150, length=250):
    """An en pulldown on a slice's gate, its gate lifted onto the enable bus."""
    device = Transistor(x, LOW, finger, length=length)
    lift(device.gate("below"))
    ground(device.row(0, LOW, device.top))
    device.row(1, LOW, STRAP_Y + 300)
    return device


def switch(x, finger, fingers):
    """An RF-ground switch, its sources on the rail and its gates contacted above."""
    device = Transistor(x, LOW, finger, fingers)
    for number in range(0, fingers + 1, 2):
        ground(device.row(number, LOW, device.top))
    for number in range(1, fingers + 1, 2):
        device.row(number, LOW, device.top)
    return device, device.head()


RISO_Y = 3780
mpd_ps = pulldown(84600)
riso_ps_g, riso_ps_ref = riso(86110, RISO_Y, False)
g_ps = strap([mpd_ps.centre(1), riso_ps_g.center().x])

SLICES = {1: (93830, 94530, 96650), 2: (101620, 102320, 104440)}
gates, gnd_heads, sel_ends = {}, {}, {}
for number, (riso_x, switch_x, pulldown_x) in SLICES.items():
    riso_g, sel_ends[number] = riso(riso_x, RISO_Y, True)
    mgnd, gnd_heads[number] = switch(switch_x, 20000, 1)
    mpd = pulldown(pulldown_x)
    gates[number] = strap([riso_g.center().x, mgnd.centre(1), mpd.centre(1)])

riso3 = Resistor(sheet, "rppd", 106050, RISO_Y, 1000, 15200)
sel_ends[3] = riso3.high
mgnd3, gnd_heads[3] = switch(107750, 30000, 2)
mpd3 = pulldown(110890, 250, 130)
gates[3] = strap([riso3.low.center().x, mgnd3.centre(1), mpd3.centre(1)])

# Carry ref_ps from the hub of Cps over the switches on Metal2, down to Riso_ps
TRUNK_Y = 34350
wire("Metal2", 82000, cps_hub.top, 82000, TRUNK_Y, 290)
wire("Metal2", 82000, TRUNK_Y, 110750, TRUNK_Y, 290)
ref_x = riso_ps_ref.center().x
via1(riso_ps_ref)
wire("Metal2", ref_x, riso_ps_ref.center().y, ref_x, TRUNK_Y, 290)

# Build each selector under Cps, above its slice: an inverter, a transmission gate from ref_ps and an inverter
# whose weak, long pmos slews the RF-ground switch. The nmos stand on a substrate tie whose ground is Cps's
# bottom plate, and the pmos share one well with a tie on top. They stand clear of Mgnd3's 30 um fingers.
print("pa_bias: drawing the selectors")
GROUP_Y = 35000
SELECTOR_X = {1: 86910, 2: 97060, 3: 107200}
GND_DROP = {1: 8025, 2: 5665, 3: 6400}
RUN_Y = {1: 44500, 2: 45200, 3: 45900}
DROP_X = {1: HUB_X + 1000, 2: 58950, 3: 59500}
VDD_LINE = GROUP_Y + 8600
nets = {}


def selector(number, x, y):
    """Draw one slice's selector from x, y, and return the nets that leave it."""
    slow = number == 3
    mselb_n = Transistor(x + 1800, y + 1440, 500)
    msel_n = Transistor(x + 3400, y + 1440, 2000)
    mgnd_n = Transistor(x + 5000, y + 1440, 300, length=2000) if slow else Transistor(x + 5000, y + 1440, 4000)
    mselb_p = Transistor(x + 1800, y + 4060, 1000, kind="pmos")
    msel_p = Transistor(x + 3400, y + 4060, 2000, kind="pmos")
    if slow:
        mgnd_p = Transistor(x + 1800, y + 7000, 300, kind="pmos", length=5000)
    else:
        mgnd_p = Transistor(x + 1800, y + 7000, 150, kind="pmos", length=8000)
    draw("NWell", db.Box(x + 1490, y + 3750, x + 4520, y + 6690))
    draw("NWell", db.Box(x + 1490, y + 6690, mgnd_p.right + 310, y + 9340))
    well = tie(sheet, x + 2400, y + 8100, 1000, 1000, "ntap1")

    # Tie the nmos sources down to a substrate tie, grounded on Cps's bottom plate
    base = tie(sheet, x + 1500, y, mgnd_n.right - x - 1200, 800)
    for device in (mselb_n, mgnd_n):
        device.row(0, base.top - 100, device.y)
    via(x + 4800, y + 300, "Metal1", "Metal5")

    # Gate every nmos from one poly bar and join it to the pmos gates on the step wire
    step_pad = mselb_n.gate("below", reach=mgnd_n.poly[0].left + 215)
    mselb_p.gate("above")
    gnd_pad = mgnd_p.gate("above")
    step = draw("Metal1", db.Box(x + 1200, step_pad.bottom, x + 1600, gnd_pad.top))

    # Join stepb from the inverter's drains to the transmission gate's pmos
    msel_p_pad = msel_p.gate("above")
    stepb = mselb_n.row(1, mselb_n.y, msel_p_pad.top)
    draw("Metal1", db.Box(stepb.left, msel_p_pad.bottom, msel_p_pad.right, msel_p_pad.top))

    # Run the transmission gate's rows through both devices, ref_ps on the left and sel on the right
    ref = msel_n.row(0, msel_n.y, msel_p.top)
    sel = msel_n.row(1, msel_n.y, msel_p.top)
    via1(db.Box(ref.left, y + 1850, ref.right, y + 2150))
    wire("Metal2", ref.center().x, TRUNK_Y, ref.center().x, y + 2000, 290)
    sel_x = sel.center().x
    via(sel_x, y + 5500, "Metal1", "Metal3", pads=False)
    draw("Metal2", db.Box(sel_x - 145, y + 5255, sel_x + 145, y + 5745))

    # Join gnd from the slewed inverter's drains, and drop it to the switch's gate
    drain = mgnd_n.row(1, mgnd_n.y, y + 6200)
    far = mgnd_p.rows[-1].center().x
    gnd_x = x + GND_DROP[number]
    draw("Metal1", db.Box(min(drain.left, far - 105, gnd_x - 245), y + 5900, max(drain.right, far + 105, gnd_x + 245),
                          y + 6200))
    draw("Metal1", db.Box(far - 105, y + 5900, far + 105, mgnd_p.rows[-1].top))
    via(gnd_x, y + 6050, "Metal1", "Metal3", pads=False)
    draw("Metal2", db.Box(gnd_x - 245, y + 5905, gnd_x + 245, y + 6195))

    # Tie the pmos sources and the well to the vdd_core line on Metal2
    vdd_row = mselb_p.row(0, mselb_p.y, y + 8450)
    draw("Metal1", db.Box(vdd_row.left, y + 8200, well.left + 200, y + 8450))
    via1(db.Box(well.center().x - 105, VDD_LINE - 150, well.center().x + 105, VDD_LINE + 150))
    return {"step": step, "stepb": stepb, "sel_x": sel_x, "gnd_x": gnd_x}


for number, x in SELECTOR_X.items():
    nets[number] = selector(number, x, GROUP_Y)

# Drop each slice's gnd to its switch's gate, slice 3's over a Metal2 jog
drop_top = GROUP_Y + 6050
for number in (1, 2):
    head = gnd_heads[number]
    x = nets[number]["gnd_x"]
    nets[number]["gnd"] = wire("Metal3", x, head.center().y, x, drop_top)
    via(x, head.center().y, "Metal1", "Metal3", pads=False)
    draw("Metal2", db.Box(x - 245, head.bottom, x + 245, head.top))
head = gnd_heads[3]
x3 = nets[3]["gnd_x"]
head_y = head.center().y
nets[3]["gnd"] = wire("Metal3", x3, head_y, x3, drop_top)
via(x3, head_y, "Metal2", "Metal3", pads=False)
wire("Metal2", x3, head_y, head.center().x, head_y, 300)
via1(head)

# Carry each sel from its transmission gate down to its Riso and up and over to its filter's hub
JOG_SEL = 20450
for number in (1, 2, 3):
    end = sel_ends[number]
    x = nets[number]["sel_x"]
    run = RUN_Y[number]
    if number == 1:
        nets[number]["sel"] = wire("Metal3", x, end.center().y, x, run)
        via(x, end.center().y, "Metal1", "Metal3", pads=False)
        draw("Metal2", db.Box(x - 245, end.bottom, x + 245, end.top))
    else:
        nets[number]["sel"] = wire("Metal3", x, JOG_SEL, x, run)
        via(x, JOG_SEL, "Metal2", "Metal3", pads=False)
        wire("Metal2", x, JOG_SEL, end.center().x, JOG_SEL, 300)
        wire("Metal2", end.center().x, end.center().y, end.center().x, JOG_SEL, 300)
        via1(end)
    via(x, run, "Metal3", "Metal4", pads=False)
    wire("Metal4", x, run, DROP_X[number], run)
    via(DROP_X[number], run, "Metal3", "Metal4", pads=False)
    box = hubs[number]
    if number == 1:
        wire("Metal3", DROP_X[number], box.top, DROP_X[number], run)
    else:
        level = box.center().y
        wire("Metal3", DROP_X[number], level, DROP_X[number], run)
        via(DROP_X[number], level, "Metal3", "Metal4", pads=False)
        wire("Metal4", DROP_X[number], level, box.center().x, level)

# Run step2 from Mhalf_sw's gate to selector 2 on Metal4, and step3 down to selector 3 from a stub under it
STEP2_Y = GROUP_Y + 1300
STEP3_PIN = GROUP_Y - 1500
via(step2_pad.center().x, step2_pad.center().y, "Metal1", "Metal4")
wire("Metal4", step2_pad.center().x, step2_pad.center().y, step2_pad.center().x, STEP2_Y)
step2 = wire("Metal4", step2_pad.center().x, STEP2_Y, SELECTOR_X[2] + 1400, STEP2_Y)
via(SELECTOR_X[2] + 1400, STEP2_Y, "Metal1", "Metal4")
step3 = wire("Metal4", SELECTOR_X[3] + 1400, STEP3_PIN - 1500, SELECTOR_X[3] + 1400, STEP3_PIN)
wire("Metal4", SELECTOR_X[3] + 1400, STEP3_PIN, SELECTOR_X[3] + 1400, STEP2_Y)
via(SELECTOR_X[3] + 1400, STEP2_Y, "Metal1", "Metal4")

# Take stepb3 from selector 3's inverter along the bottom on Metal4 to Mlow_dn's gate
STEPB3_Y = 3350
stepb3_x = nets[3]["stepb"].center().x
via(stepb3_x, GROUP_Y + 2700, "Metal1", "Metal4", pads=False)
wire("Metal4", stepb3_x, STEPB3_Y, stepb3_x, GROUP_Y + 2700)
hold_x = stepb3_pad.center().x
via(hold_x, stepb3_pad.center().y, "Metal1", "Metal4", pads=False)
wire("Metal4", hold_x, STEPB3_Y, hold_x, stepb3_pad.center().y)
wire("Metal4", hold_x, STEPB3_Y, stepb3_x, STEPB3_Y)

# Carry vdd_core up the right side to the selectors' line, and along it to Mhalf_sw's well
wire("Metal3", VDD_RIGHT, VDD_Y, VDD_RIGHT, VDD_LINE, 300)
via(VDD_RIGHT, VDD_LINE, "Metal2", "Metal3")
wire("Metal2", half_tie.center().x, VDD_LINE, VDD_RIGHT, VDD_LINE, 300)
wire("Metal2", half_tie.center().x, half_tie.center().y, half_tie.center().x, VDD_LINE, 300)
via1(half_tie)

# Label the ports and the probed nets
for layer, text, box in (("Metal1", "iref", iref), ("Metal1", "en", en), ("Metal1", "vb_drv", vb_drv),
                         ("Metal2", "g_ps", g_ps), ("Metal1", "vcas_drv", vcas_drv), ("Metal1", "cas_off", cas_off),
                         ("Metal1", "ref_ps", ref_ps), ("Metal2", "sink_g", sink_g), ("Metal1", "slide_on", slide_on),
                         ("Metal1", "vdd", vdd), ("Metal3", "vdd_core", vdd_core), ("Metal1", "vss", rail),
                         ("Metal3", "enb", enb_bus), ("Metal1", "cas_mid", cas_mid), ("Metal1", "ref_drv", ref_drv),
                         ("Metal1", "sink_s", sink_s), ("Metal1", "step1", nets[1]["step"]),
                         ("Metal4", "step2", step2), ("Metal4", "step3", step3), ("Metal3", "half_d", half_d),
                         ("Metal1", "cas_low", cas_low), ("Metal1", "low_en", low_en),
                         ("Metal1", "low_mid", low_mid),
                         *(("Metal2", f"g_ps{k}", gates[k]) for k in (1, 2, 3)),
                         *(("Metal1", f"stepb{k}", nets[k]["stepb"]) for k in (1, 2, 3)),
                         *(("Metal3", f"sel{k}", nets[k]["sel"]) for k in (1, 2, 3)),
                         *(("Metal3", f"gnd{k}", nets[k]["gnd"]) for k in (1, 2, 3))):
    label(layer, text, box)

sheet.write()
