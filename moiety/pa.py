"""Nets and devices of pa_top as the benches probe them, and the bias checks."""
import os
import tomllib
from pathlib import Path

import numpy as np

from moiety import devices, rf, spectrum

F0 = 2.44e9
CYCLES = 10

BIAS_GATES = {
    "g_drv": "xdut.g_drv",
    "g_ps": "xdut.g_ps",
    "g_ps1": "xdut.g_ps1",
    "g_ps2": "xdut.g_ps2",
    "g_ps3": "xdut.g_ps3",
    "g_cas": "xdut.xcore.g_cas",
}

# drain, gate, source of every sg13_lv device (bulks are at vss)
DEVICES = {
    "m1": ("xdut.xcore.d1", "xdut.g_drv", "0"),
    "m2": ("xdut.d_drv", "xdut.vcas_drv", "xdut.xcore.d1"),
    "m3": ("xdut.xcore.d3", "xdut.g_ps", "0"),
    "m3_1": ("xdut.xcore.d3", "xdut.g_ps1", "0"),
    "m3_2": ("xdut.xcore.d3", "xdut.g_ps2", "0"),
    "m3_3": ("xdut.xcore.d3", "xdut.g_ps3", "0"),
    "m4": ("xdut.d_ps", "xdut.xcore.g_cas", "xdut.xcore.d3"),
    "mref_drv": ("xdut.xbias.ref_drv", "xdut.xbias.ref_drv", "0"),
    "mref_ps": ("xdut.ref_ps", "xdut.ref_ps", "0"),
    "mpd_ref": ("iref", "xdut.xbias.enb", "0"),
    "mpd_drv": ("xdut.vb_drv", "xdut.xbias.enb", "0"),
    "mpd_ps": ("xdut.g_ps", "xdut.xbias.enb", "0"),
    "mpd_ps1": ("xdut.g_ps1", "xdut.xbias.enb", "0"),
    "mpd_ps2": ("xdut.g_ps2", "xdut.xbias.enb", "0"),
    "mpd_ps3": ("xdut.g_ps3", "xdut.xbias.enb", "0"),
    "mcas_up": ("xdut.cas_off", "xdut.vcas_drv", "xdut.xbias.cas_mid"),
    "mcas_dn": ("xdut.xbias.cas_mid", "xdut.xbias.enb", "0"),
    "minv_n": ("xdut.xbias.enb", "en", "0"),
    "minv_p": ("xdut.xbias.enb", "en", "vdd_core"),
    "mbuf1_n": ("xdut.xslide.slideb", "slide", "0"),
    "mbuf1_p": ("xdut.xslide.slideb", "slide", "vdd_core"),
    "mbuf2_n": ("xdut.slide_on", "xdut.xslide.slideb", "0"),
    "mbuf2_p": ("xdut.slide_on", "xdut.xslide.slideb", "vdd_core"),
    "msink": ("xdut.ref_ps", "xdut.sink_g", "xdut.xbias.sink_s"),
    "msink_sw": ("xdut.xbias.sink_s", "xdut.slide_on", "0"),
    "mrep": ("xdut.xslide.rep", "xdut.xslide.rep", "0"),
    "mrep_sw": ("xdut.xslide.rep_top", "xdut.slide_on", "xdut.xslide.rep"),
    "mdet": ("xdut.sink_g", "xdut.xslide.det_g", "0"),
    "mdet_ref": ("xdut.xslide.quiet", "xdut.xslide.rep", "0"),
    "mq_in": ("xdut.xslide.quiet", "xdut.xslide.quiet", "vdd_core"),
    "mq_out": ("xdut.sink_g", "xdut.xslide.quiet", "vdd_core"),
    "mrep_off": ("xdut.xslide.rep", "xdut.xslide.slideb", "0"),
    "mhalf": ("xdut.xbias.half_d", "xdut.xbias.ref_drv", "0"),
    "mhalf_sw": ("xdut.xbias.half_d", "step2", "xdut.xbias.ref_drv"),
    "mlow_up": ("xdut.cas_low", "xdut.vcas_drv", "xdut.xbias.low_mid"),
    "mlow_dn": ("xdut.xbias.low_mid", "xdut.xbias.stepb3", "xdut.xbias.low_en"),
    "mlow_en": ("xdut.xbias.low_en", "en", "0"),
}


def selector_devices(number):
    """The devices of one slice's selector: its inverter, transmission gate and slewed RF-ground switch."""
    step, bar = f"step{number}", f"xdut.xbias.stepb{number}"
    ground, selected = f"xdut.xbias.gnd{number}", f"xdut.xbias.sel{number}"
    return {
        f"mselb_p{number}": (bar, step, "vdd_core"),
        f"mselb_n{number}": (bar, step, "0"),
        f"msel_n{number}": ("xdut.ref_ps", step, selected),
        f"msel_p{number}": ("xdut.ref_ps", bar, selected),
        f"mgnd_p{number}": (ground, step, "vdd_core"),
        f"mgnd_n{number}": (ground, step, "0"),
        f"mgnd{number}": (f"xdut.g_ps{number}", ground, "0"),
    }


for number in (1, 2, 3):
    DEVICES.update(selector_devices(number))


# reference nets whose RF the benches print; iref is the pin on the SoC's reference line
REFERENCE_NETS = {
    "iref": "iref",
    "ref_ps": "xdut.ref_ps",
    "ref_drv": "xdut.xbias.ref_drv",
    "sink_g": "xdut.sink_g",
}

# adjacent sweep levels that bracket a compression point lie at most 1.5 dB apart
LEVEL_STEP_DB = 1.51

DRIFT_LIMIT = 1e-3
OFFSET_LIMIT = 1e-2


class BiasError(RuntimeError):
    pass


def run_dir():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def touchstone_name(corner, seed=""):
    """File name of one sparam run's Touchstone; a mismatch sample carries its seed."""
    return f"pa_{corner}_seed_{seed}.s2p" if seed else f"pa_{corner}.s2p"


def node(record, name, length=None):
    """A node voltage; ground and fixed supplies come back as constant arrays."""
    if name == "0":
        return np.zeros(length if length is not None else record.time.size)
    return record[f"v({name})"]


def op_levels(op_record):
    return {gate: float(op_record[f"v({net})"][0]) for gate, net in BIAS_GATES.items()}


def sink_drive(op_record):
    """The sink's gate level, and the drop across Rth that the detector's net current makes.

    The drawn blocks are extracted with their devices renumbered, so the sink's and the detector's
    currents cannot be probed by name, and these node voltages stand for them.
    """
    ref_ps = float(op_record[f"v({REFERENCE_NETS['ref_ps']})"][0])
    sink_g = float(op_record[f"v({REFERENCE_NETS['sink_g']})"][0])
    return {"sink_g_v": sink_g, "rth_drop_mv": 1e3 * (ref_ps - sink_g)}


def window_drift(t, v):
    """A net's mean over the window, and how far the mean of its second half lies from the first's."""
    _, v_w = spectrum.window(t, v, F0, CYCLES)
    half = v_w.size // 2
    return float(v_w.mean()), float(v_w[half:].mean() - v_w[:half].mean())


def check_drift(record, nets, label):
    """Fail a run in which a bias net's mean moves by more than DRIFT_LIMIT of itself across the window.

    For benches with no operating point of the whole PA to hold the nets to. Returns each net's mean.
    """
    means = {}
    for name, net in nets.items():
        mean, change = window_drift(record.time, record[f"v({net})"])
        if mean <= 0:
            raise BiasError(f"{label}: {name} has a mean of {mean:.4f} V over the window, so no drift can be judged")
        drift = abs(change) / mean
        means[name] = mean
        print(f"{label}: {name} mean {mean:.4f} V, drift {100 * drift:.4f}%")
        if drift > DRIFT_LIMIT:
            raise BiasError(f"{label}: {name} drifts {100 * drift:.3f}% across the window")
    return means


def check_bias(record, levels, label, offset_check=True, gates=None):
    """Fail a run whose bias gates drift or sit off their en-high levels over the window.

    Returns each gate's mean over the window. Without offset_check only the drift is judged, for runs in
    which the gates follow the drive by design. gates names the gates to judge, by default every one.
    """
    means = {}
    for gate in gates or BIAS_GATES:
        net = BIAS_GATES[gate]
        mean, change = window_drift(record.time, record[f"v({net})"])
        drift = abs(change) / levels[gate]
        offset = abs(mean - levels[gate]) / levels[gate]
        means[gate] = mean
        print(f"{label}: {gate} mean {mean:.4f} V, en-high {levels[gate]:.4f} V, "
              f"offset {100 * offset:.3f}%, drift {100 * drift:.4f}%")
        if drift > DRIFT_LIMIT:
            raise BiasError(f"{label}: {gate} drifts {100 * drift:.3f}% across the window")
        if offset_check and offset > OFFSET_LIMIT:
            raise BiasError(f"{label}: {gate} sits {100 * offset:.2f}% from its en-high level")
    return means


def ripple_mv(t, v, cycles=CYCLES):
    """Peak-to-peak of a node over the last cycles at F0, in mV."""
    _, v_w = spectrum.window(t, v, F0, cycles)
    return 1e3 * float(np.max(v_w) - np.min(v_w))


def level(record, vdd, vdd_core):
    """Powers, PAE, supply current and device peaks of one RF run, over its last cycles."""
    t = record.time
    ports = rf.port_powers(t, record["v(src)"], record["v(rf_in)"], record["v(rf_out)"], F0, CYCLES)
    idd = -spectrum.tone(t, record["i(vdd)"], F0, CYCLES, harmonic=0)
    icore = -spectrum.tone(t, record["i(vcore)"], F0, CYCLES, harmonic=0)
    supply_w = vdd * idd + vdd_core * icore
    second = spectrum.tone(t, record["v(rf_out)"], F0, CYCLES, harmonic=2)
    window_start = t[-1] - CYCLES / F0
    keep = t >= window_start
    waves = {}
    for name, (d, g, s) in DEVICES.items():
        waves[name] = {key: node(record, net)[keep] for key, net in zip("dgs", (d, g, s))}
    return {
        "pin_dbm": spectrum.dbm(ports["available_w"]),
        "pin_delivered_w": ports["delivered_w"],
        "pout_dbm": spectrum.dbm(ports["output_w"]),
        "pout_w": ports["output_w"],
        "v_out": ports["v_out"],
        "phase_deg": float(np.degrees(np.angle(ports["v_out"] / ports["v_source"]))),
        "idd_ma": 1e3 * idd,
        "pae_pct": rf.pae_pct(ports["output_w"], ports["delivered_w"], supply_w),
        "h2_dbc": float(20 * np.log10(abs(second) / abs(ports["v_out"]))),
        "v1_d_ps": abs(spectrum.tone(t, node(record, "xdut.d_ps"), F0, CYCLES)),
        "v1_g_cas": abs(spectrum.tone(t, node(record, "xdut.xcore.g_cas"), F0, CYCLES)),
        "peaks": devices.peaks(t[keep], waves),
        "ripple_mv": {name: ripple_mv(t, node(record, net)) for name, net in REFERENCE_NETS.items()},
    }


def corner_supplies():
    """The corner's supplies, which signoff sets in the environment."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_CORE"])
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set; run the bench through signoff") from None


def spec_limit(row, bound, config=Path("signoff/pa.toml")):
    """One bound ("min" or "max") of a row of the specification, from the limits file that config includes."""
    with open(config, "rb") as handle:
        limits = Path(tomllib.load(handle)["include"])
    with open(limits, "rb") as handle:
        rows = [entry for entry in tomllib.load(handle).get("spec", []) if entry.get("name") == row]
    if len(rows) != 1 or bound not in rows[0]:
        raise RuntimeError(f"{limits} holds no single {row} row with a {bound}")
    return float(rows[0][bound])
