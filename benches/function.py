#!/usr/bin/env python3
"""Function bench: output power from a -10 dBm drive."""
from moiety import pa, raw

# read the en-high levels and the run
directory = pa.run_dir()
print(f"function: reading {directory}")
levels = pa.op_levels(raw.read_raw(directory / "op.raw"))
record = raw.read_raw(directory / "function.raw")
vdd, vdd_core = pa.corner_supplies()

# check the bias, then measure
pa.check_bias(record, levels, "function")
result = pa.level(record, vdd, vdd_core)
print(f"function: available {result['pin_dbm']:.2f} dBm, idd {result['idd_ma']:.2f} mA")
print(f"pout_dbm = {result['pout_dbm']:.3f}")
