# pa_bias layout

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from parts import Capacitor, Resistor, Sheet, tie, um  # noqa: E402

# Finger pitch of the kit's MOS PCells at l = 0.13 um
PITCH = 510

sheet = Sheet("pa_bias")
draw, label, fill, stack, pcell = sheet.draw, sheet.label, sheet.fill, sheet.stack, sheet.pcell


class Transistor:
    """An sg13_lv_nmos or sg13_lv_pmos PCell, its rows reached on Metal1."""

    def __init__(self, x, y, finger, fingers=1, kind="nmos"):
        pcell(kind, x, y, w=um(finger * fingers), l="0.13u", ng=fingers)
        self.x, self.y, self.finger, self.fingers = x, y, finger, fingers
        self.right, self.top = x + 300 + PITCH * fingers, y + finger

    def centre(self, row):
        return self.x + 150 + PITCH * row

    def row(self, row, bottom, top):
        """Metal1 210 nm wide along one source or drain row, from bottom to top."""
        centre = self.centre(row)
        return draw("Metal1", db.Box(centre - 105, bottom, centre + 105, top))

    def bar(self, side):
        """A poly bar joining the gates above or below the fingers, at base."""
        base = self.y - 480 if side == "below" else self.top + 180
        return base, self.x + 255, self.x + 555 + PITCH * (self.fingers - 1)

    def gate(self, side):
        """Contact the gate bar at its left end, 200 nm clear of the first row, and return the Metal1 pad."""
        base, _, right = self.bar(side)
        draw("GatPoly", db.Box(self.x - 570, base, right, base + 300))
        draw("Cont", db.Box(self.x - 480, base + 70, self.x - 320, base + 230))
        return draw("Metal1", db.Box(self.x - 600, base + 20, self.x - 200, base + 280))

    def head(self):
        """Contact every gate above the fingers, and return a Metal1 pad as wide as the device."""
        base, left, right = self.bar("above")
        draw("GatPoly", db.Box(left, base, right, base + 300))
        for finger in range(self.fingers):
            centre = self.x + 405 + PITCH * finger
            draw("Cont", db.Box(centre - 80, base + 70, centre + 80, base + 230))
        return draw("Metal1", db.Box(self.x + 45, base + 20, self.right - 45, base + 280))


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


# Place the reference row at one orientation, dummy, Mref_drv, Msink, Mref_ps, dummy, with the sink centred
print("pa_bias: drawing the reference row")
CENTRE = 77300
GAP = 690
DIODE_FINGERS = 1
msink = Transistor(CENTRE - 405, ROW, 4900)
mref_drv = Transistor(msink.x - GAP - 300 - PITCH * DIODE_FINGERS, ROW, 2740, DIODE_FINGERS)
mref_ps = Transistor(msink.right + GAP, ROW, 2740, DIODE_FINGERS)
dummy_left = Transistor(mref_drv.x - GAP - 300 - PITCH, ROW, 2740)
dummy_right = Transistor(mref_ps.right + GAP, ROW, 2740)
heads = {device: device.head() for device in (dummy_left, mref_drv, msink, mref_ps, dummy_right)}


def rows(device, parity):
    """Metal1 on the source (0) or drain (1) rows of a diode or dummy, drains up into the head."""
    top = device.top if parity == 0 else heads[device].top
    return [device.row(number, ROW, top) for number in range(parity, device.fingers + 1, 2)]


# Tie every dummy terminal and the diodes' sources to a Metal2 band over the foot of the row
draw("Metal2", db.Box(71800, ROW, dummy_right.right, ROW + 900))
sources = rows(dummy_left, 0) + rows(mref_drv, 0) + rows(mref_ps, 0) + rows(dummy_right, 0)
drains = {device: rows(device, 1) for device in (dummy_left, mref_drv, mref_ps, dummy_right)}
for box in sources + drains[dummy_left] + drains[dummy_right]:
    fill("Via1", db.Box(box.left + 10, ROW, box.right - 10, ROW + 900), (0, 50))

# Join ref_ps from the sink's drain to Mref_ps on a Metal2 band under the heads
sink_drain = msink.row(1, ROW, msink.top)
draw("Metal2", db.Box(sink_drain.left - 50, ROW + 1900, drains[mref_ps][-1].right + 50, ROW + 2740))
for box in [sink_drain] + drains[mref_ps]:
    fill("Via1", db.Box(box.left + 10, ROW + 1900, box.right - 10, ROW + 2740), (0, 50))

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
riso_drv = Resistor(sheet, "rppd", 64500, SPLIT - 430 - 130 - 2800, 8000, 2800)
draw("Metal1", db.Box(riso_drv.high.right - 100, rsplit_drv.low.bottom, rsplit_drv.low.left + 100,
                      rsplit_drv.low.top))

# Hang Riso_ps to the right of the row, its ref_ps end up by the pair
riso_ps = Resistor(sheet, "rppd", 82000, 6000, 1000, 7400)
ref_ps = draw("Metal1", db.Box(rsplit_ps.low.right - 100, rsplit_ps.low.bottom, 86000, rsplit_ps.low.top))
draw("Metal1", db.Box(riso_ps.high.left, riso_ps.high.bottom, riso_ps.high.right, rsplit_ps.low.top))

# Join the sink's source to the middle row of its switch
print("pa_bias: drawing the switch, pulldowns and inverter")
msink_sw = Transistor(CENTRE - 660, LOW, 5000, 2)
slide_on = msink_sw.gate("below")
for number in (0, 2):
    ground(msink_sw.row(number, LOW, msink_sw.top))
msink_sw.row(1, LOW, ROW - 400)
sink_s = draw("Metal1", db.Box(msink.centre(0) - 105, ROW - 700, msink_sw.centre(1) + 105, ROW - 400))
msink.row(0, ROW - 700, ROW + 1000)

# Pull iref, vb_drv and g_ps down from the enable bus
mpd_ref = Transistor(68500, LOW, 5000, 4)
mpd_drv = Transistor(62000, LOW, 4000)
mpd_ps = Transistor(84000, LOW, 500)
for device in (mpd_ref, mpd_drv, mpd_ps):
    lift(device.gate("below"))
    for number in range(0, device.fingers + 1, 2):
        ground(device.row(number, LOW, device.top))

# Carry iref from Mpd_ref's drains up the side of the row on Metal2
for number in (1, 3):
    fill("Via1", db.Box(mpd_ref.centre(number) - 95, 8700, mpd_ref.centre(number) + 95, 9200), (0, 50))
    mpd_ref.row(number, LOW, 9200)
draw("Metal2", db.Box(mpd_ref.centre(1) - 145, 8650, 71400, 9250))
draw("Metal2", db.Box(71000, 8650, 71400, 20500))
draw("Metal2", db.Box(71000, 19900, 72700, 20500))

# Join the pulldowns' drains to vb_drv and g_ps
vb_drv = riso_drv.low
draw("Metal1", db.Box(mpd_drv.centre(1) - 105, vb_drv.bottom, vb_drv.left + 100, vb_drv.top))
mpd_drv.row(1, LOW, vb_drv.top)
g_ps = riso_ps.low
draw("Metal1", db.Box(g_ps.right - 100, g_ps.bottom, mpd_ps.centre(1) + 105, g_ps.top))
mpd_ps.row(1, LOW, g_ps.top)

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
enb_bus = draw("Metal3", db.Box(27300, 2450, 84000, 2890))
lift(db.Box(enb.left, 2450, enb.right, 2890))

# Hold the cascode's off pull beside the inverter, Mcas_up over Mcas_dn, Mcas_dn's gate on the drain row
mcas_dn = Transistor(30500, LOW, 1000)
mcas_up = Transistor(30500, LOW + 2000, 1000)
draw("Metal1", db.Box(enb.left, 2540, mcas_dn.gate("below").right, 2800))
ground(mcas_dn.row(0, LOW, mcas_dn.top))
cas_mid = mcas_dn.row(1, LOW, mcas_up.top)
cas_off = mcas_up.row(0, mcas_up.y, mcas_up.top + 1000)
vcas_gate = via1(mcas_up.gate("above"))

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

# Feed each top plate from its net, and vcas_drv on to Mcas_up's gate
hub(db.Box(18500, 17700, 20500, 19700), ccas)
draw("Metal1", db.Box(18500, vcas_drv.bottom, 20500, 17700))
draw("Metal2", db.Box(vcas_gate.left, vcas_gate.bottom, vcas_gate.right, 19200))
draw("Metal2", db.Box(20500, 18700, vcas_gate.right, 19200))
hub(db.Box(72500, 19900, 74500, 21900), cref)
hub(db.Box(84000, 13500, 86000, 15500), cps)

# Label the ports and the probed nets
for layer, text, box in (("Metal1", "iref", iref), ("Metal1", "en", en), ("Metal1", "vb_drv", vb_drv),
                         ("Metal1", "g_ps", g_ps), ("Metal1", "vcas_drv", vcas_drv), ("Metal1", "cas_off", cas_off),
                         ("Metal1", "ref_ps", ref_ps), ("Metal2", "sink_g", sink_g), ("Metal1", "slide_on", slide_on),
                         ("Metal1", "vdd", vdd), ("Metal1", "vdd_core", well_tie), ("Metal1", "vss", rail),
                         ("Metal3", "enb", enb_bus), ("Metal1", "cas_mid", cas_mid), ("Metal1", "ref_drv", ref_drv),
                         ("Metal1", "sink_s", sink_s)):
    label(layer, text, box)

sheet.write()
