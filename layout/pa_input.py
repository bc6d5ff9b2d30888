# pa_input layout

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from parts import Capacitor, Resistor, Sheet, tie  # noqa: E402

# Rmatch as in the netlist, and the side of both 4.5 pF MIMs
RMATCH_WIDTH = 10000
RMATCH_LENGTH = 2000
SIDE = 54800

# Room between a MIM's bottom plate and Rmatch, over the 1.64 um that TopMetal1 needs (TM1.b)
GAP = 2000

sheet = Sheet("pa_input")
draw, label, fill, stack = sheet.draw, sheet.label, sheet.fill, sheet.stack
print("pa_input: drawing the capacitors")

# Place Cdc, its bottom plate on rf_in, with Rmatch and then Cbyp to its right. Rmatch's implant reaches
# 0.2 um past its body, and a bottom plate 0.6 um past its MIM.
base = 7000
cdc = Capacitor(sheet, 3600, base, SIDE)
rf_in = draw("Metal5", db.Box(0, cdc.bottom.bottom, cdc.bottom.left, cdc.bottom.top))
rmatch_x = cdc.bottom.right + GAP
cbyp = Capacitor(sheet, rmatch_x + RMATCH_WIDTH + 200 + GAP + 600, base, SIDE)

# Ground Cbyp's bottom plate across its whole width, straight down to the tied strap
print("pa_input: drawing the ground strap")
vss = draw("Metal5", db.Box(rmatch_x, 0, cbyp.bottom.right, 4000))
draw("Metal5", db.Box(cbyp.bottom.left, vss.top, cbyp.bottom.right, cbyp.bottom.bottom))
ground = tie(sheet, rmatch_x + 500, 1500, cbyp.bottom.right - rmatch_x - 1000, 1000)
stack(ground, "Metal1", "Metal5")

# Centre Rmatch on the MIMs, so that any length between them still fits
print("pa_input: drawing Rmatch")
middle = base + SIDE // 2
rmatch = Resistor(sheet, "rppd", rmatch_x, middle - RMATCH_LENGTH // 2, RMATCH_WIDTH, RMATCH_LENGTH)

# Lift both ends of Rmatch to TopMetal2 on pads 3 um tall
low = rmatch.lead("low", 3000)
low = db.Box(low.left, low.bottom, low.right, low.bottom + 3000)
stack(low, "Metal1", "TopMetal2")
high = rmatch.lead("high", 3000)
high = db.Box(high.left, high.top - 3000, high.right, high.top)
stack(high, "Metal1", "TopMetal2")

# Feed Cdc's top plate along its right edge and strap it to the low end as g_drv
edge = cdc.feed(db.Box(cdc.plate.right - 5000, cdc.plate.bottom, cdc.plate.right, cdc.plate.top))
g_drv = draw("TopMetal2", db.Box(edge.left, low.bottom, low.right, low.top))

# Feed Cbyp's top plate along its left edge and strap it to the high end as vb_drv
edge = cbyp.feed(db.Box(cbyp.plate.left, cbyp.plate.bottom, cbyp.plate.left + 5000, cbyp.plate.top))
vb_drv = draw("TopMetal2", db.Box(high.left, high.bottom, edge.right, high.top))

# Label the ports
for layer, text, box in (("Metal5", "rf_in", rf_in), ("TopMetal2", "g_drv", g_drv),
                         ("TopMetal2", "vb_drv", vb_drv), ("Metal5", "vss", vss)):
    label(layer, text, box)

sheet.write()
