#!/usr/bin/env python3
# Datasheet plots

import argparse
import functools
import json
import os
import sys
import tempfile
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.image
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

from moiety import compression, pa, raw

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "pa.toml"
LIMITS = ROOT / "signoff" / "pa.limits.toml"
RUN = ROOT / "build" / "signoff" / "pa"
SPECTRUM = ROOT / "build" / "edr" / "spectrum.json"
GDS = ROOT / "build" / "gds"
OUT = ROOT / "doc"

PLOTS = ("sweep", "sparam", "edr", "layout", "slide_modes", "steps")
FILES = {"sweep": "pa_sweep.png", "sparam": "pa_sparam.png", "edr": "edr_spectrum.png",
         "layout": "{cell}_layout.png", "slide_modes": "slide_modes.png", "steps": "pa_steps.png"}
DRAWN = ("pa_core", "pa_bias", "pa_slide", "pa_input")
GENERATOR = "make plots (doc/plots.py)"
MAKERS = {"sweep": "a whole signoff run of signoff/pa.toml", "sparam": "a whole signoff run of signoff/pa.toml",
          "edr": "make edr", "layout": "make gds", "slide_modes": "a whole signoff run of signoff/pa.toml",
          "steps": "a whole signoff run of signoff/pa.toml"}

# ff_hot has the lowest sliding PAE at 5 dBm output
MODE_CORNERS = ["tt", "ff_hot"]
MODE_TARGET_DBM = 5.0

BAND_HZ = (2.402e9, 2.48e9)
LEVELS = 8
WIDTH, HEIGHT, DPI = 8.0, 5.0, 100

# The scale of make gds's 1000 by 620 render, which KLayout labels at this size and not below
LAYOUT_PIXELS = (800, 496)
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown", "tab:pink", "tab:olive", "tab:cyan"]
LIMIT_STYLE = {"color": "tab:red", "linestyle": "--", "linewidth": 1.4}

SPECTRUM_KEYS = ("generated_by", "corner", "pin_dbm", "pout_dbm", "offset_mhz", "psd_dbm_per_mhz",
                 "resolution_mhz", "acp_2mhz_dbm", "acp_3mhz_dbm", "devm_pct", "limits", "run")


def fail(message):
    raise SystemExit(f"plots: {message}")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def reading(path):
    print(f"plots: reading {shown(path)}")
    return path


def finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        fail(f"{what} is not a number")
    if not np.all(np.isfinite(array)):
        fail(f"{what} is not a finite number")
    return array


@functools.cache
def specification():
    """The corners with their supplies, and the specification's rows by name."""
    with open(reading(LIMITS), "rb") as file:
        table = tomllib.load(file)
    corners = {corner["name"]: (float(corner["vdd"]), float(corner["params"]["vdd_core"]))
               for corner in table["corner"]}
    rows = {row["name"]: row for row in table["spec"]}
    if len(corners) > len(COLOURS):
        fail(f"{shown(LIMITS)} has {len(corners)} corners, and the plots have colours for {len(COLOURS)}")
    return corners, rows


def read_json(path):
    try:
        record = json.loads(reading(path).read_text())
    except json.JSONDecodeError as error:
        fail(f"{shown(path)} is not JSON: {error}")
    if not isinstance(record, dict):
        fail(f"{shown(path)} holds no JSON object")
    return record


def limit(rows, name, side):
    if name not in rows or side not in rows[name]:
        fail(f"{shown(LIMITS)} has no {side} for the row {name}")
    return float(rows[name][side])


# Inputs of each plot

def run_files(run, bench, names, corners=None):
    if corners is None:
        corners, _ = specification()
    return [run / "spec" / bench / corner / name for corner in corners for name in names]


def inputs(plot, args):
    if plot == "sweep":
        return [args.run / "report.json"] + run_files(args.run, "compress",
                                                      ("levels.raw", "ninth.raw", "cells.spice"))
    if plot == "sparam":
        return [args.run / "report.json"] + run_files(args.run, "sparam", ("sparam.raw", "cells.spice"))
    if plot == "edr":
        return [args.spectrum]
    if plot == "steps":
        return [args.run / "report.json"] + run_files(args.run, "steps", ("steps.json", "cells.spice"))
    if plot == "slide_modes":
        return ([args.run / "report.json"]
                + run_files(args.run, "compress", ("levels.raw", "ninth.raw", "cells.spice"), MODE_CORNERS)
                + run_files(args.run, "slide", ("slide.json", "cells.spice"), MODE_CORNERS))
    return [args.gds / f"{cell}.gds" for cell in DRAWN]


def check_inputs(plots, args):
    """Fail before drawing anything, naming each missing file or the outermost missing folder above it."""
    missing = []
    for plot in plots:
        for path in inputs(plot, args):
            while not path.parent.exists():
                path = path.parent
            if not path.is_file() and path not in missing:
                missing.append(path)
    if missing:
        lines = []
        for path in missing:
            plots_needing = [plot for plot in plots if any(item == path or path in item.parents
                                                            for item in inputs(plot, args))]
            makers = sorted({MAKERS[plot] for plot in plots_needing})
            lines.append(f"  {', '.join(plots_needing)}: no {shown(path)} ({' or '.join(makers)} writes it)")
        fail("missing inputs, nothing drawn:\n" + "\n".join(lines))


def run_source(run, *benches, corners=None):
    """The footer's name of the run, and which drawn cells it simulated extracted, the same at every corner."""
    report = read_json(run / "report.json")
    if not report.get("name"):
        fail(f"{shown(run / 'report.json')} names no configuration")
    kinds = set()
    for path in [path for bench in benches for path in run_files(run, bench, ("cells.spice",), corners)]:
        lines = reading(path).read_text().splitlines()
        extracted = []
        for cell in DRAWN:
            heads = [line for line in lines if line == f"* {cell}" or line.startswith(f"* {cell},")]
            if not heads:
                fail(f"{shown(path)} holds no {cell} netlist")
            if "extracted" in heads[0]:
                extracted.append(cell)
        kinds.add(tuple(extracted))
    if len(kinds) != 1:
        fail(f"the {' and '.join(benches)} corners of {shown(run)} extract different cells")
    extracted = kinds.pop()
    return f"signoff run signoff/{report['name']}.toml, {', '.join(extracted) or 'no cell'} extracted"


# Figure helpers

def figure():
    return plt.figure(figsize=(WIDTH, HEIGHT), dpi=DPI)


def save(fig, path, title, source):
    footer = f"Generated by {GENERATOR} from {source}"
    fig.text(0.01, 0.012, footer, fontsize=7, color="0.35", ha="left", va="bottom")
    path.parent.mkdir(parents=True, exist_ok=True)

    # Store 256 colours, which keeps a plot to tens of kB, and write no date, so equal inputs give equal bytes
    fig.canvas.draw()
    pixels = np.asarray(fig.canvas.buffer_rgba())[..., :3]
    plt.close(fig)
    image = Image.fromarray(pixels).quantize(256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    for key, text in (("Title", title), ("Software", GENERATOR), ("Source", source), ("Comment", footer)):
        info.add_text(key, text)
    image.save(path, pnginfo=info, optimize=True)
    print(f"plots: wrote {shown(path)}, {path.stat().st_size / 1000:.0f} kB")


# Power sweep

def sweep_corner(run, corner, vdd, vdd_core):
    # Measure the eight levels and the ninth run, and find the 3 dB point as the bench does
    folder = run / "spec" / "compress" / corner
    records = raw.read_raws(reading(folder / "levels.raw"))
    if len(records) != LEVELS:
        fail(f"{shown(folder / 'levels.raw')} holds {len(records)} levels, not {LEVELS}")
    levels = [pa.level(record, vdd, vdd_core) for record in records]
    ninth = pa.level(raw.read_raw(reading(folder / "ninth.raw")), vdd, vdd_core)

    pin = finite([level["pin_dbm"] for level in levels], f"an input level of {corner}")
    pout = finite([level["pout_dbm"] for level in levels], f"an output level of {corner}")
    pin3, pout3 = compression.compression_point(pin, pout, 3.0, max_step_db=pa.LEVEL_STEP_DB)

    # Merge the ninth run into the sweep by its input level
    runs = sorted(levels + [ninth], key=lambda level: level["pin_dbm"])
    points = {key: finite([level[key] for level in runs], f"{key} of {corner}")
              for key in ("pin_dbm", "pout_dbm", "pae_pct")}
    points["gain_db"] = points["pout_dbm"] - points["pin_dbm"]
    marks = {"pout_dbm": (pin3, pout3), "gain_db": (pin3, pout3 - pin3),
             "pae_pct": finite((ninth["pin_dbm"], ninth["pae_pct"]), f"the ninth run of {corner}")}
    print(f"plots: {corner}: 3 dB point at {pin3:.2f} dBm in, {pout3:.2f} dBm out, "
          f"gain {pout[0] - pin[0]:.2f} dB small-signal, PAE {ninth['pae_pct']:.1f}% in the ninth run")
    return points, marks


def draw_sweep(args):
    # Read every corner
    corners, rows = specification()
    source = run_source(args.run, "compress")
    data = {corner: sweep_corner(args.run, corner, *supplies) for corner, supplies in corners.items()}

    # Show the levels near compression, and the lowest level as the small-signal gain that they compress from
    rest = np.concatenate([points["pin_dbm"][1:] for points, _ in data.values()])
    pin3 = [marks["pout_dbm"][0] for _, marks in data.values()]
    span = (min(pin3) - 1, max(pin3) + 1)
    lowest = sorted({round(points["pin_dbm"][0], 1) for points, _ in data.values()})
    panels = [
        ("pout_dbm", "Output power", "dBm", span, limit(rows, "pout_p3db", "min"), "at 3 dB compression"),
        ("gain_db", "Gain", "dB", None, limit(rows, "gain", "min"), "on the small-signal gain"),
        ("pae_pct", "PAE", "%", span, limit(rows, "pae_p3db", "min"), "at 3 dB compression"),
    ]

    # Draw one panel for each quantity
    fig = figure()
    grid = fig.add_gridspec(1, 3, left=0.06, right=0.99, top=0.86, bottom=0.25, wspace=0.22)
    for index, (key, name, unit, where, value, condition) in enumerate(panels):
        axis = fig.add_subplot(grid[index])
        for colour, (corner, (points, marks)) in zip(COLOURS, data.items()):
            axis.plot(points["pin_dbm"][1:], points[key][1:], "o-", color=colour, markersize=3, linewidth=1.2,
                      label=corner)
            axis.plot(*marks[key], "*", color=colour, markeredgecolor="k", markersize=10, zorder=5)
            if key == "gain_db":
                axis.axhline(points[key][0], color=colour, linestyle=":", linewidth=1.1)

        # Draw the limit over the levels it applies to, and the small-signal one at the left edge
        low, high = where or (rest.min() - 0.8, rest.min() + 2.5)
        axis.hlines(value, low, high, **LIMIT_STYLE)
        text = f"limit {value:g}{'' if unit == '%' else ' '}{unit}\n{condition}"
        axis.annotate(text, (high if where else low, value), xytext=(0 if where else 2, -4),
                      textcoords="offset points", fontsize=7, color="tab:red", va="top",
                      ha="right" if where else "left",
                      bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1})

        axis.set_xlim(rest.min() - 0.8, rest.max() + 0.8)
        axis.set_title(f"{name} ({unit})", fontsize=9, loc="left")
        axis.grid(True, linewidth=0.4, alpha=0.5)
        axis.tick_params(labelsize=8)

    # Gather one legend below the panels
    handles, names = axis.get_legend_handles_labels()
    handles += [plt.Line2D([], [], marker="*", linestyle="", color="0.7", markeredgecolor="k", markersize=9),
                plt.Line2D([], [], color="0.3", linestyle=":"), plt.Line2D([], [], **LIMIT_STYLE)]
    names += ["3 dB point (PAE from the ninth run)", f"gain at {', '.join(f'{p:g}' for p in lowest)} dBm",
              "specification limit"]
    fig.legend(handles, names, fontsize=7, loc="lower center", ncol=4, bbox_to_anchor=(0.5, 0.035), frameon=False)
    fig.supxlabel("Available input power (dBm)", fontsize=9, y=0.14)
    fig.suptitle("Power sweep at 2.44 GHz into 50 ohm, every corner", fontsize=11)
    save(fig, args.out / FILES["sweep"], "PA power sweep", source)


# S-parameters

def draw_sparam(args):
    corners, rows = specification()
    source = run_source(args.run, "sparam")
    s11_max, s21_min = limit(rows, "s11", "max"), limit(rows, "gain", "min")

    # Read every corner's sweep
    curves = {}
    for corner in corners:
        record = raw.read_raw(reading(args.run / "spec" / "sparam" / corner / "sparam.raw"))
        frequency = finite(record.frequency, f"a frequency of {corner}")
        s11 = finite(20 * np.log10(np.abs(record["s_1_1"])), f"S11 of {corner}")
        s21 = finite(20 * np.log10(np.abs(record["s_2_1"])), f"S21 of {corner}")
        if frequency.min() > BAND_HZ[0] or frequency.max() < BAND_HZ[1]:
            fail(f"the sweep of {corner} does not cover the band")
        band = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
        print(f"plots: {corner}: S21 {np.interp(pa.F0, frequency, s21):.2f} dB at 2.44 GHz, "
              f"S11 at most {s11[band].max():.2f} dB in band")
        curves[corner] = frequency / 1e9, s11, s21

    # Draw S21 above S11, the whole sweep beside the band
    fig = figure()
    grid = fig.add_gridspec(2, 2, left=0.08, right=0.98, top=0.88, bottom=0.22, hspace=0.12, wspace=0.16,
                            width_ratios=[3, 2])
    band = [edge / 1e9 for edge in BAND_HZ]
    centre = pa.F0 / 1e9
    for column, (low, high) in enumerate(((0.1, 10.0), (2.3, 2.6))):
        for row, (name, index, value) in enumerate((("S21", 2, s21_min), ("S11", 1, s11_max))):
            axis = fig.add_subplot(grid[row, column])
            for colour, (corner, curve) in zip(COLOURS, curves.items()):
                axis.plot(curve[0], curve[index], color=colour, linewidth=1.1, label=corner)
            axis.axvspan(*band, color="0.85", zorder=0, label="2.402 to 2.48 GHz")
            if name == "S21":
                axis.hlines(value, centre - 0.015, centre + 0.015, **LIMIT_STYLE)
                axis.plot(centre, value, "^", color="tab:red", markersize=5)
            else:
                axis.hlines(value, *band, **LIMIT_STYLE)

            # Scale the band's panels to what lies inside them
            if column == 1:
                axis.set_xticks([2.3, 2.4, 2.5, 2.6])
                shown_y = np.concatenate([curve[index][(curve[0] >= low) & (curve[0] <= high)]
                                          for curve in curves.values()] + [[value]])
                axis.set_ylim(shown_y.min() - 1.5, shown_y.max() + 1.5)
            else:
                axis.set_xscale("log")
                axis.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10], ["0.1", "0.2", "0.5", "1", "2", "5", "10"])
                axis.set_ylabel(f"{name} (dB)", fontsize=9)
            axis.set_xlim(low, high)
            axis.grid(True, linewidth=0.4, alpha=0.5)
            axis.tick_params(labelsize=8)
            if row == 0:
                axis.tick_params(labelbottom=False)
                axis.set_title("0.1 to 10 GHz" if column == 0 else "Band", fontsize=9, loc="left")
            else:
                axis.set_xlabel("Frequency (GHz)", fontsize=9)

    # Gather one legend below the panels
    handles, names = axis.get_legend_handles_labels()
    handles.append(plt.Line2D([], [], **LIMIT_STYLE))
    names.append(f"specification limit (S21 at least {s21_min:g} dB at 2.44 GHz, S11 at most {s11_max:g} dB in band)")
    fig.legend(handles, names, fontsize=7, loc="lower center", ncol=4, bbox_to_anchor=(0.5, 0.035), frameon=False)
    fig.suptitle("Small-signal S-parameters, 50 ohm, every corner", fontsize=11)
    save(fig, args.out / FILES["sparam"], "PA S-parameters", source)


# EDR spectrum

def load_spectrum(path):
    record = read_json(path)
    missing = [key for key in SPECTRUM_KEYS if key not in record]
    if missing:
        fail(f"{shown(path)} has no {', '.join(missing)}")
    offset = finite(record["offset_mhz"], f"an offset in {shown(path)}")
    psd = finite(record["psd_dbm_per_mhz"], f"a PSD value in {shown(path)}")
    if offset.ndim != 1 or offset.size < 2 or offset.shape != psd.shape:
        fail(f"{shown(path)} has {offset.size} offsets and {psd.size} PSD values")
    if not np.all(np.diff(offset) > 0):
        fail(f"the offsets in {shown(path)} do not ascend")
    for key in ("pin_dbm", "pout_dbm", "resolution_mhz", "acp_2mhz_dbm", "acp_3mhz_dbm", "devm_pct"):
        finite(record[key], f"{key} in {shown(path)}")
    if not isinstance(record["limits"], list) or not record["limits"]:
        fail(f"{shown(path)} has no limits")
    for entry in record["limits"]:
        if not isinstance(entry, dict) or any(key not in entry for key in ("offset_mhz", "band_mhz", "max_dbm")):
            fail(f"a limit in {shown(path)} lacks offset_mhz, band_mhz or max_dbm")
        finite([entry["offset_mhz"], entry["band_mhz"], entry["max_dbm"]], f"a limit in {shown(path)}")
    return record, offset, psd


def draw_edr(args):
    record, offset, psd = load_spectrum(args.spectrum)
    acp = {2.0: record["acp_2mhz_dbm"], 3.0: record["acp_3mhz_dbm"]}

    # Draw the spectrum
    fig = figure()
    axis = fig.add_axes([0.09, 0.28, 0.88, 0.62])
    axis.plot(offset, psd, color="tab:blue", linewidth=1.1,
              label=f"output PSD ({record['resolution_mhz']:g} MHz resolution)")

    # Draw each limit as a bar across the band it integrates over, on both sides of the carrier
    sides = (-1, 1) if offset.min() < 0 else (1,)
    for entry, colour in zip(record["limits"], ("tab:red", "darkred", "tab:pink", "black")):
        centre, band, level = (float(entry[key]) for key in ("offset_mhz", "band_mhz", "max_dbm"))
        label = f"limit on the power in {band:g} MHz at ±{centre:g} MHz, at most {level:g} dBm"
        if centre in acp:
            label += f" (ACP {acp[centre]:.1f} dBm)"
        for side in sides:
            axis.hlines(level, side * centre - band / 2, side * centre + band / 2, color=colour, linewidth=2.5,
                        label=label if side == sides[-1] else None)
    axis.set_xlim(offset.min(), offset.max())
    axis.set_ylim(min(psd.min(), min(float(entry["max_dbm"]) for entry in record["limits"])) - 5,
                  psd.max() + 5)
    axis.set_xlabel("Offset from the carrier (MHz)", fontsize=9)
    axis.set_ylabel("PSD (dBm/MHz), limits (dBm)", fontsize=9)
    axis.grid(True, linewidth=0.4, alpha=0.5)
    axis.tick_params(labelsize=8)
    fig.legend(fontsize=7, loc="lower center", ncol=1, bbox_to_anchor=(0.5, 0.06), frameon=False)
    if record.get("note"):
        axis.text(0.01, 0.97, str(record["note"]), transform=axis.transAxes, fontsize=7, va="top", color="0.3")

    axis.set_title(f"EDR output spectrum at {record['corner']}: {record['pin_dbm']:.1f} dBm in, "
                   f"{record['pout_dbm']:.1f} dBm out, DEVM {record['devm_pct']:.1f}%", fontsize=11)
    source = f"{shown(args.spectrum)}, written by {record['generated_by']}\nModel run: {record['run']}"
    save(fig, args.out / FILES["edr"], "EDR output spectrum", source)


# Layout

def kit_klayout():
    if os.environ.get("KLAYOUT_PATH"):
        folder = Path(os.environ["KLAYOUT_PATH"])
    elif os.environ.get("PDK_ROOT"):
        folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    else:
        fail("neither KLAYOUT_PATH nor PDK_ROOT is set, so the SG13G2 KLayout files cannot be found")
    for path in (folder / "tech" / "sg13g2.lyp", folder / "python" / "sg13g2_pycell_lib"):
        if not path.exists():
            fail(f"no {path}")
    return folder


def draw_layout(args):
    # Register the kit's SG13_dev library before loading, because only live PCells render as make gds drew
    # them. Without it KLayout keeps the stored cells and shows their resistor and tap labels as well.
    folder = kit_klayout()
    sys.path += [str(folder / "python"), str(folder / "python" / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401

    for cell in DRAWN:
        draw_cell(args, cell, folder)


def draw_cell(args, cell, folder):
    import klayout.lay as lay

    # Render in KLayout, then place its pixels unscaled above the footer
    view = lay.LayoutView()
    gds = args.gds / f"{cell}.gds"
    view.load_layout(str(reading(gds)), True)
    view.load_layer_props(str(reading(folder / "tech" / "sg13g2.lyp")))
    view.max_hier()
    view.zoom_fit()
    footer = 24
    width, height = LAYOUT_PIXELS

    # Go through a file, because get_pixels leaves out the scale bar's label that save_image draws
    with tempfile.TemporaryDirectory() as scratch:
        view.save_image(str(Path(scratch) / "layout.png"), width, height)
        image = matplotlib.image.imread(Path(scratch) / "layout.png")
    if image.shape[:2] != (height, width):
        fail(f"KLayout rendered {image.shape[1]} x {image.shape[0]} pixels, not {width} x {height}")

    fig = plt.figure(figsize=(width / DPI, (height + footer) / DPI), dpi=DPI)
    fig.figimage(image, xo=0, yo=footer)
    save(fig, args.out / FILES["layout"].format(cell=cell), f"{cell} layout",
         f"{shown(gds)}, drawn by make gds (layout/{cell}.py)")


# Both bias modes

def project_limit(name, side):
    """A bound of one of the project's own rows in signoff/pa.toml."""
    with open(reading(CONFIG), "rb") as file:
        rows = {row["name"]: row for row in tomllib.load(file).get("spec", [])}
    return limit(rows, name, side)


def slide_record(run, corner):
    """The sliding sweep and the constant runs of one corner's slide.json, as output, gain and PAE."""
    path = run / "spec" / "slide" / corner / "slide.json"
    record = read_json(path)
    if record.get("corner") != corner:
        fail(f"{shown(path)} holds corner {record.get('corner')!r}, not {corner!r}")
    curves = {}
    for part in ("sweep", "constant"):
        if not isinstance(record.get(part), dict):
            fail(f"{shown(path)} has no {part}")
        values = {}
        for key in ("pin_dbm", "pout_dbm", "pae_pct"):
            if key not in record[part]:
                fail(f"{shown(path)} has no {part}.{key}")
            values[key] = finite(record[part][key], f"{part}.{key} in {shown(path)}")
        if len({array.shape for array in values.values()}) != 1 or values["pin_dbm"].ndim != 1:
            fail(f"the lists of {part} in {shown(path)} differ in length")
        curves[part] = {"pout_dbm": values["pout_dbm"], "gain_db": values["pout_dbm"] - values["pin_dbm"],
                        "pae_pct": values["pae_pct"]}
    print(f"plots: {corner}: {curves['sweep']['pout_dbm'].size} sliding levels, "
          f"{curves['sweep']['gain_db'][0]:.2f} dB small-signal")
    return curves


def draw_slide_modes(args):
    # Read the slide bench, then the compress bench, at each corner
    corners, _ = specification()
    source = run_source(args.run, "compress", "slide", corners=MODE_CORNERS)
    curves = {}
    for corner in MODE_CORNERS:
        if corner not in corners:
            fail(f"{corner} is not a corner of {shown(LIMITS)}")
        sliding = slide_record(args.run, corner)
        points, _ = sweep_corner(args.run, corner, *corners[corner])
        constant = {key: points[key] for key in ("pout_dbm", "gain_db", "pae_pct")}
        curves[corner] = {"constant": constant, "slide": sliding["sweep"], "near": sliding["constant"]}
    target = (MODE_TARGET_DBM, project_limit("slide_pae", "min"))
    modes_figure(curves, target, args.out / FILES["slide_modes"], source)


def modes_figure(curves, target, path, source):
    """Gain and PAE against output power, solid for constant bias and dashed for sliding bias."""
    fig = figure()
    grid = fig.add_gridspec(1, 2, left=0.07, right=0.98, top=0.87, bottom=0.26, wspace=0.2)
    styles = {"constant": ("-", "o", "constant bias (compress)"), "slide": ("--", "s", "sliding bias (slide)")}

    # Leave out each sweep's small-signal level, which lies far below the rest
    shown_out = np.concatenate([curve[mode]["pout_dbm"][1:] for curve in curves.values() for mode in styles])
    for index, (key, name) in enumerate((("gain_db", "Gain (dB)"), ("pae_pct", "PAE (%)"))):
        axis = fig.add_subplot(grid[index])
        for colour, (corner, curve) in zip(COLOURS, curves.items()):
            for mode, (line, marker, label) in styles.items():
                axis.plot(curve[mode]["pout_dbm"][1:], curve[mode][key][1:], linestyle=line, marker=marker,
                          color=colour, markersize=3, linewidth=1.2, label=f"{corner}, {label}")
            axis.plot(curve["near"]["pout_dbm"][1:], curve["near"][key][1:], "^", color=colour,
                      markerfacecolor="white", markersize=5, zorder=5)
        if key == "pae_pct":
            axis.hlines(target[1], target[0] - 1, target[0] + 1, **LIMIT_STYLE)
            axis.annotate(f"limit {target[1]:g}% at {target[0]:g} dBm", (target[0] - 1, target[1]),
                          xytext=(0, 3), textcoords="offset points", fontsize=7, color="tab:red", ha="right",
                          va="bottom", bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1})
        axis.set_xlim(shown_out.min() - 0.8, shown_out.max() + 0.8)
        axis.set_title(name, fontsize=9, loc="left")
        axis.grid(True, linewidth=0.4, alpha=0.5)
        axis.tick_params(labelsize=8)

    # Gather one legend below the panels
    handles, names = axis.get_legend_handles_labels()
    handles += [plt.Line2D([], [], marker="^", linestyle="", color="0.3", markerfacecolor="white"),
                plt.Line2D([], [], **LIMIT_STYLE)]
    names += [f"constant bias near {target[0]:g} dBm (slide)", "slide_pae limit"]
    fig.legend(handles, names, fontsize=7, loc="lower center", ncol=3, bbox_to_anchor=(0.5, 0.035), frameon=False)
    fig.supxlabel("Output power (dBm)", fontsize=9, y=0.16)
    fig.suptitle(f"Constant and sliding bias at 2.44 GHz into 50 ohm, {' and '.join(curves)}", fontsize=11)
    save(fig, path, "PA bias modes", source)


# Power steps

STEP_FIGURES = (("pout_dbm", "Output (dBm)"), ("idd_ma", "Supply current (mA)"), ("pae_pct", "PAE (%)"))


def steps_record(run, corner):
    """Output, supply current and PAE of each power step at one corner, from its steps.json."""
    path = run / "spec" / "steps" / corner / "steps.json"
    record = read_json(path)
    if record.get("corner") != corner:
        fail(f"{shown(path)} holds corner {record.get('corner')!r}, not {corner!r}")
    steps = record.get("steps")
    if not isinstance(steps, dict) or sorted(steps) != ["0", "1", "2", "3"]:
        fail(f"{shown(path)} does not hold steps 0 to 3")
    values = {}
    for key, _ in STEP_FIGURES:
        if not all(isinstance(steps[number], dict) and key in steps[number] for number in steps):
            fail(f"{shown(path)} has a step without {key}")
        values[key] = finite([steps[number][key] for number in sorted(steps)], f"{key} in {shown(path)}")
    return values


def draw_steps(args):
    # Read each corner's steps, then draw one panel a figure against the step
    corners, _ = specification()
    source = run_source(args.run, "steps")
    records = {corner: steps_record(args.run, corner) for corner in corners}
    fig = figure()
    grid = fig.add_gridspec(1, 3, left=0.07, right=0.98, top=0.86, bottom=0.22, wspace=0.28)
    for index, (key, name) in enumerate(STEP_FIGURES):
        axis = fig.add_subplot(grid[index])
        for colour, (corner, values) in zip(COLOURS, records.items()):
            axis.plot(range(4), values[key], marker="o", color=colour, markersize=3, linewidth=1.2, label=corner)
        axis.set_xticks(range(4))
        axis.set_title(name, fontsize=9, loc="left")
        axis.grid(True, linewidth=0.4, alpha=0.5)
        axis.tick_params(labelsize=8)
    handles, names = axis.get_legend_handles_labels()
    fig.legend(handles, names, fontsize=7, loc="lower center", ncol=len(records), bbox_to_anchor=(0.5, 0.035),
               frameon=False)
    fig.supxlabel("Power step (step pins high)", fontsize=9, y=0.1)
    fig.suptitle("Power steps at P_drive, slide low, 2.44 GHz into 50 ohm", fontsize=11)
    save(fig, args.out / FILES["steps"], "PA power steps", source)


DRAW = {"sweep": draw_sweep, "sparam": draw_sparam, "edr": draw_edr, "layout": draw_layout,
        "slide_modes": draw_slide_modes, "steps": draw_steps}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots into doc/.")
    parser.add_argument("plot", nargs="?", choices=PLOTS, help="draw only this plot")
    parser.add_argument("--run", type=Path, default=RUN, help="whole signoff run of signoff/pa.toml")
    parser.add_argument("--spectrum", type=Path, default=SPECTRUM, help="EDR spectrum from make edr")
    parser.add_argument("--gds", type=Path, default=GDS, help="folder of the drawn cells' GDS from make gds")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the PNGs")
    args = parser.parse_args(argv)
    plots = [args.plot] if args.plot else list(PLOTS)

    # Check every input before drawing any plot
    check_inputs(plots, args)
    for plot in plots:
        try:
            DRAW[plot](args)
        except (raw.RawError, compression.NotBracketedError) as error:
            fail(f"{plot}: {error}")


if __name__ == "__main__":
    main()
