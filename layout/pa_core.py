# pa_core layout

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from parts import CUTS, LAYERS, METALS, Capacitor, Resistor, Sheet, tie, um  # noqa: E402

# Finger pitch of the kit's nmos at l = 0.13 um
PITCH = 510

# Current limits for 11 years at 105 C, from the SG13G2 Process Specification,
# section 2.15 "Maximum Current Densities"
MA_PER_UM = {"Metal2": 2, "Metal3": 2, "Metal4": 2, "Metal5": 2, "TopMetal1": 15, "TopMetal2": 16}
MA_PER_CUT = {"TopVia1": 1.4, "TopVia2": 10}

# Rate the straps for 33 mA through the stage, with margin over its 24 mA at 105 C, and 5 mA through the driver
STAGE_MA = 33
DRIVER_MA = 5

# Rlow's leg. The kit's rppd takes l as one leg's length and adds (2 w / kappa + ps) for each bend, so three
# legs of this give the value of an 87.5 um bar.
RLOW_LEG = 28320

sheet = Sheet("pa_core")
draw, label, fill, stack, pcell = sheet.draw, sheet.label, sheet.fill, sheet.stack, sheet.pcell


def rated(layer, box, milliamps):
    """Stop unless the strap, across its narrow side, carries milliamps."""
    width = min(box.width(), box.height()) / 1000
    if width * MA_PER_UM[layer] < milliamps:
        raise ValueError(f"{layer} strap {box} is {width:g} um wide, short of {milliamps} mA")
    return box


def fill_rated(cut, area, milliamps):
    count = fill(cut, area)
    if count * MA_PER_CUT[cut] < milliamps:
        raise ValueError(f"{count} {cut} in {area} carry under {milliamps} mA")
    return count


class Transistor:
    """An sg13_lv_nmos PCell whose rows are strapped up to Metal5 bars."""

    def __init__(self, x, y, finger, fingers):
        pcell("nmos", x, y, w=um(finger * fingers), l="0.13u", ng=fingers)
        self.x, self.y, self.finger, self.fingers = x, y, finger, fingers
        self.right, self.top = x + 300 + PITCH * fingers, y + finger

    def gate(self, side):
        """Join the gates by a contacted poly bar above or below the fingers, and return its Metal1."""
        first, last = self.x + 340, self.x + 470 + PITCH * (self.fingers - 1)
        base = self.y - 480 if side == "below" else self.top + 180
        draw("GatPoly", db.Box(first - 85, base, last + 85, base + 300))
        for k in range(self.fingers):
            centre = self.x + 405 + PITCH * k
            draw("Cont", db.Box(centre - 80, base + 70, centre + 80, base + 230))
        return draw("Metal1", db.Box(first - 65, base + 20, last + 65, base + 280))

    def escape(self, bar, end):
        """Put a Via1 at one end of the gate bar, and return the Metal2 pad over it."""
        x = bar.left + 50 if end == "left" else bar.right - 240
        draw("Via1", db.Box(x, bar.bottom + 35, x + 190, bar.top - 35))
        return draw("Metal2", db.Box(x - 50, bar.bottom + 30, x + 240, bar.top - 30))

    def strap(self, regions, strips):
        """Carry every row to the Metal5 bar over each region (kind, bottom, top) of its own kind.

        With strips, Metal1 to Metal3 run the whole row and Metal4 is a pad in the row's regions.
        Without, each row has a via stack in its own regions only.
        """
        whole = [(self.y, self.top)]
        for k in range(self.fingers + 1):
            kind = "source" if k % 2 == 0 else "drain"
            centre = self.x + 150 + PITCH * k
            own = [(max(self.y, self.y + bottom), min(self.top, self.y + top))
                   for name, bottom, top in regions if name == kind]
            spans = {metal: whole if strips and metal != "Metal4" else own for metal in METALS[:4]}
            spans["Metal5"] = own
            for metal, cut in zip(METALS[:4], CUTS[:4]):
                half = 105 if metal == "Metal1" else 130
                for low, high in spans[metal]:
                    draw(metal, db.Box(centre - half, low, centre + half, high))
                for low, high in spans[METALS[METALS.index(metal) + 1]]:
                    fill(cut, db.Box(centre - 95, low, centre + 95, high), (0, 50))
        bars = {}
        for kind, bottom, top in regions:
            bar = draw("Metal5", db.Box(self.x, self.y + bottom, self.right, self.y + top))
            bars.setdefault(kind, []).append(bar)
        return bars


def topmetal(bar, plate, milliamps):
    """TopMetal1 over a Metal5 bar, both it and the TopVia1 where the two overlap rated for milliamps."""
    draw("TopMetal1", rated("TopMetal1", plate, milliamps))
    fill_rated("TopVia1", bar & plate, milliamps)
    return plate


# No pair in this cell is drawn matched. M1 and M3's slices mirror reference devices in pa_bias, outside this
# cell, so they cannot share a centroid with them here. They keep the references' 5 um finger and 0.13 um
# length instead, so each mirror ratio stays a finger count. The Rb to Rpd ratio only sets g_cas with en low,
# which has wide margin, so the two are only drawn in the same orientation. Rlow, which sets g_cas below the
# full step, is drawn in the same rppd beside Rpd.
RIGHT = 105000 + 33670 + 600
BASE = 8000
print("pa_core: drawing the ground strap")

# Draw the ground strap 6 um wide, where 38 mA needs 2.5 um of TopMetal1
# (SG13G2 Process Specification, section 2.15)
vss = rated("TopMetal1", db.Box(0, 0, RIGHT, 6000), STAGE_MA + DRIVER_MA)
rated("TopMetal2", vss, STAGE_MA + DRIVER_MA)
draw("TopMetal1", vss)
draw("TopMetal2", vss)
fill_rated("TopVia2", vss, STAGE_MA + DRIVER_MA)
ground = tie(sheet, 500, 1500, RIGHT - 1000, 1000)
stack(ground, "Metal1", "Metal5")
fill("TopVia1", ground, (100, 100))

# Place the driver, M1 under M2 with 1.5 um between them for M2's gate bar
print("pa_core: drawing the driver")
m1 = Transistor(3000, BASE, 5000, 10)
m2 = Transistor(3000, BASE + 6500, 10000, 5)

# Run Metal2 and Metal3 the length of every 5 um row. A row of M3 carries up to 0.85 mA to its region, which
# this shares out to about 0.21 mA in its Metal1 and 0.32 mA in each strip, under the 0.36 mA and 0.6 mA that
# section 2.15 allows lines this narrow.
short_rows = [("source", 0, 1900), ("drain", 3100, 5000)]
m1_bars = m1.strap(short_rows, strips=True)

# Pick M2's 10 um rows up over 3 um at each end. A row carries up to 2 mA, and the 1.4 mA of it that passes a
# region's edge shares out to about 0.34 mA in Metal1 and 0.53 mA in each strip, under the same limits.
m2_bars = m2.strap([("source", 0, 3000), ("drain", 7000, 10000)], strips=True)
g_drv = m1.escape(m1.gate("below"), "left")
g_drv = draw("Metal2", db.Box(500, g_drv.bottom, g_drv.right, g_drv.top))
vcas_drv = m2.escape(m2.gate("below"), "left")
vcas_drv = draw("Metal2", db.Box(500, vcas_drv.bottom, vcas_drv.right, vcas_drv.top))

# Strap vss, d1 and d_drv, with 1.7 um between the TopMetal1 bars over the 1.64 um of TM1.b
# (SG13G2 Layout Rules, section 5.22). d_drv's bar runs 2.05 um past M2 to meet Rdamp's lead.
topmetal(m1_bars["source"][0], db.Box(m1.x, 4000, m1.right, m1.y + 1900), DRIVER_MA)
d1 = db.Box(m1.x, m1.y + 3600, m1.right, m2.y + 3000)
topmetal(m1_bars["drain"][0], d1, DRIVER_MA)
topmetal(m2_bars["source"][0], d1, DRIVER_MA)
d_drv_bar = topmetal(m2_bars["drain"][0], db.Box(m1.x, m2.y + 7000, m1.right, m2.top + 2050), DRIVER_MA)

# Set out M3's slices in one row, each under its own DC block, with the base slice in the middle of the row.
# Each 8-finger slice is centred on its block. The 24-finger slice ends where its block does, so that the
# block's top plate clears the d3 spine by the 1.64 um of TM1.b.
print("pa_core: drawing the power stage")
SLICES = [("g_ps1", 8, 10330), ("g_ps2", 8, 10330), ("g_ps", 8, 10330), ("g_ps3", 24, 17890)]
M3_FINGERS = sum(fingers for _, fingers, _ in SLICES)
CBLK_Y = 18300
CBLK_GAP = 2000
cblk_x = [10900]
for _, _, side in SLICES[:-1]:
    cblk_x.append(cblk_x[-1] + side + CBLK_GAP)
slices = [Transistor(x + (side - 300 - PITCH * fingers) // 2, BASE, 5000, fingers)
          for (_, fingers, side), x in zip(SLICES[:-1], cblk_x)]
_, fingers, side = SLICES[-1]
slices.append(Transistor(cblk_x[-1] + side - 300 - PITCH * fingers, BASE, 5000, fingers))
m4 = Transistor(73000, BASE, 40000, 18)
slice_bars = [device.strap(short_rows, strips=True) for device in slices]

# Pick M4's 40 um rows up every 3.5 um, drain and source in turn. A row takes 3.67 mA at 33 mA, and no stretch
# of its own 0.16 um Metal1 then carries over 0.31 mA, where section 2.15 allows 0.36 mA. The bars are 1.86 um
# tall, so that neighbours on TopMetal1 keep the 1.64 um of TM1.b.
m4_rows = [("drain" if k % 2 == 0 else "source", -180 + 3500 * k, 1680 + 3500 * k) for k in range(12)]
m4_bars = m4.strap(m4_rows, strips=False)

# Strap the stage on TopMetal1. The spines and M3's straps carry all 33 mA, which needs 2.2 um at 15 mA/um
# (SG13G2 Process Specification, section 2.15), and each slice's TopVia1 its own share of it. Each of M4's
# bars is rated for half again its even share, which covers the 7.75 um of row that an end bar collects.
first, last = slices[0], slices[-1]
sources, drains = m4_bars["source"], m4_bars["drain"]
d3 = draw("TopMetal1", rated("TopMetal1", db.Box(67600, sources[0].bottom, 71300, sources[-1].top), STAGE_MA))
d_ps_spine = draw("TopMetal1", rated("TopMetal1", db.Box(m4.right + 1740, drains[0].bottom, m4.right + 5740,
                                                         drains[-1].top), STAGE_MA))
m3_source = draw("TopMetal1", rated("TopMetal1", db.Box(first.x, 4000, last.right, first.y + 1900), STAGE_MA))
m3_drain = draw("TopMetal1", rated("TopMetal1", db.Box(first.x, first.y + 3600, d3.right, first.y + 8500),
                                   STAGE_MA))
for device, bars in zip(slices, slice_bars):
    share = STAGE_MA * device.fingers / M3_FINGERS
    fill_rated("TopVia1", bars["source"][0] & m3_source, share)
    fill_rated("TopVia1", bars["drain"][0] & m3_drain, share)
for bar in drains:
    topmetal(bar, db.Box(m4.x, bar.bottom, d_ps_spine.right, bar.top), 1.5 * STAGE_MA / len(drains))
for bar in sources:
    topmetal(bar, db.Box(d3.left, bar.bottom, m4.right, bar.top), 1.5 * STAGE_MA / len(sources))

# Lift d_ps to TopMetal2, 4 um wide where 33 mA needs 2.1 um (SG13G2 Process Specification, section 2.15)
d_ps = draw("TopMetal2", db.Box(d_ps_spine.left, m4.y, d_ps_spine.right, d_ps_spine.top))
rated("TopMetal2", d_ps, STAGE_MA)
fill_rated("TopVia2", d_ps, STAGE_MA)

# Tie the substrate beside each transistor, and in the middle of each gap between two slices on the 10 nm grid
m3_ties = [(12500, 7500, 13500), (66280, 7500, 13500)]
for left, right in zip(slices, slices[1:]):
    m3_ties.append(((left.right + right.x) // 20 * 10 - 500, 7500, 13500))
for x, bottom, top_edge in [(1500, 7500, m2.top + 500), (8900, 7500, m2.top + 500), *m3_ties,
                            (71500, 7500, m4.top + 500), (m4.right + 500, 7500, m4.top + 500)]:
    side = tie(sheet, x, bottom, 1000, top_edge - bottom)
    draw("Metal1", db.Box(side.left, ground.top - 100, side.right, side.bottom))

# Place Rbleed under the d3 spine
rbleed = Resistor(sheet, "rhigh", 68500, 9500, 1000, 13400)
lift = db.Box(68300, rbleed.high.top + 490, 69700, rbleed.high.top + 2190)
rbleed.lead("high", lift.top - rbleed.high.top)
stack(lift, "Metal1", "Metal5")
fill("TopVia1", lift)
rbleed.lead("low", rbleed.low.bottom - ground.top + 100)

# Place Cis over the driver
print("pa_core: drawing the capacitors and resistors")
cis = Capacitor(sheet, 1000, 31500, 30000)
draw("Metal5", db.Box(0, ground.bottom, 2500, cis.bottom.bottom + 600))
fill("TopVia1", db.Box(0, ground.top, 2500, vss.top))

# Feed Cis from M2's drain
d_drv = draw("TopMetal2", db.Box(m1.x, d_drv_bar.bottom, m1.right, cis.plate.bottom + 3000))
fill("TopVia2", d_drv & d_drv_bar)
cis.feed(d_drv)

# Place Rdamp above M2, its low lead reaching down to 0.25 um over M2's rows
rdamp = Resistor(sheet, "rppd", 3200, m2.top + 2180, 4000, 1500)
drop = rdamp.lead("low", rdamp.low.bottom - m2.top - 250)
stack(drop, "Metal1", "Metal5")
fill("TopVia1", drop)
fill("Via1", rdamp.high)
vdd = draw("Metal2", rdamp.high)

# Place each slice's DC block over it, its bottom plate fed from the left end of the slice's gate bar
gates = {}
cblks = []
for (net, _, side), x, device in zip(SLICES, cblk_x, slices):
    cblk = Capacitor(sheet, x, CBLK_Y, side)
    pad = device.escape(device.gate("above"), "left")
    landing = db.Box(pad.left, cblk.bottom.bottom - 1500, pad.left + 1500, cblk.bottom.bottom + 100)
    gates[net] = draw("Metal2", db.Box(pad.left, pad.bottom, pad.left + 500, landing.top))
    stack(landing, "Metal2", "Metal5")
    cblks.append(cblk)

# Join the top plates on one TopMetal2 bar as is_mid
is_mid = draw("TopMetal2", db.Box(cblks[0].plate.left, 20500, cblks[-1].plate.right, 26500))
for cblk in cblks:
    cblk.feed(is_mid)

# Place Cb and ground its plate. The MIM sits 1.3 um over the strap, so that the top plate clears the strap's
# TopMetal1 by the 1.64 um of TM1.b.
cb = Capacitor(sheet, 105000, 7300, 33670)
draw("Metal5", db.Box(cb.bottom.left, ground.bottom, cb.bottom.right, cb.bottom.bottom))
fill("TopVia1", db.Box(cb.bottom.left, ground.top, cb.bottom.right, vss.top))

# Gather g_cas on a hub, bringing M4's gate down to it on Metal2 past the d_ps spine
g_cas_pad = m4.escape(m4.gate("above"), "right")
g_cas = db.Box(99500, 27800, 103300, 30000)
riser = draw("Metal2", db.Box(g_cas.left, g_cas.bottom, g_cas.left + 500, g_cas_pad.top))
draw("Metal2", db.Box(g_cas_pad.left, g_cas_pad.bottom, riser.right, g_cas_pad.top))
stack(g_cas, "Metal2", "TopMetal2")
cb.feed(draw("TopMetal2", db.Box(g_cas.left, g_cas.bottom, cb.plate.left + 2500, g_cas.top)))

# Place Rb from d_ps to g_cas
rb = Resistor(sheet, "rppd", 99500, 11000, 1000, 15210)
rise = rb.lead("high", g_cas.bottom + 800 - rb.high.top)
fill("Via1", db.Box(rise.left, g_cas.bottom, rise.right, rise.top), (50, 50))
foot = db.Box(99300, 8600, 100700, 10300)
rb.lead("low", rb.low.bottom - foot.bottom)
stack(foot, "Metal1", "TopMetal1")
draw("TopMetal1", db.Box(d_ps_spine.right, foot.bottom, foot.right, foot.top))

# Place Rpd from g_cas to cas_off
rpd = Resistor(sheet, "rppd", 102000, 30500, 1000, 30420)
drop = rpd.lead("low", rpd.low.bottom - g_cas.bottom)
fill("Via1", db.Box(drop.left, g_cas.bottom, drop.right, g_cas.top - 400), (50, 50))
fill("Via1", rpd.high)
cas_off = draw("Metal2", rpd.high)

# Place Rlow from g_cas to cas_low beside Rpd, in three legs as long as Rpd, mirrored so that its g_cas end
# comes down on a tab of the hub
rlow_cell = sheet.layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": um(RLOW_LEG), "b": "2"})
place = db.Trans(db.Trans.M90, 95000, 30500)
sheet.top.insert(db.CellInstArray(rlow_cell.cell_index(), place))
heads = db.Region(rlow_cell.begin_shapes_rec(sheet.layout.layer(*LAYERS["Metal1"]))).transformed(place)
rlow_low, rlow_high = sorted((shape.bbox() for shape in heads.each_merged()), key=lambda box: box.bottom)
drop = draw("Metal1", db.Box(rlow_low.left, g_cas.bottom, rlow_low.right, rlow_low.top))
draw("Metal2", db.Box(drop.left, g_cas.bottom, g_cas.left, g_cas.top))
fill("Via1", db.Box(drop.left, g_cas.bottom, drop.right, g_cas.top - 400), (50, 50))
fill("Via1", rlow_high)
cas_low = draw("Metal2", rlow_high)

# Label the ports and the probed nets
for layer, text, box in (("Metal2", "g_drv", g_drv), ("TopMetal2", "d_drv", d_drv), ("TopMetal2", "is_mid", is_mid),
                         *(("Metal2", net, gates[net]) for net, _, _ in SLICES),
                         ("Metal2", "vcas_drv", vcas_drv), ("TopMetal2", "d_ps", d_ps),
                         ("Metal2", "cas_off", cas_off), ("Metal2", "cas_low", cas_low), ("Metal2", "vdd", vdd),
                         ("TopMetal2", "vss", vss), ("TopMetal1", "d1", d1), ("TopMetal1", "d3", d3),
                         ("Metal2", "g_cas", g_cas)):
    label(layer, text, box)

sheet.write()
