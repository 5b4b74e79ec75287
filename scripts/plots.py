#!/usr/bin/env python3
# ============================================================================
# plots.py  datasheet plots of the channel in doc/plots
# ============================================================================

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hall_reading import ReadingError  # noqa: E402
from loop_gain import phase_margin  # noqa: E402
from loop_post import loop_points  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "build" / "sweeps"
LOOP = ROOT / "build" / "signoff" / "hall_channel.sim.ota1_loop" / "spec" / "ota1_loop" / "tt"
BLOCKS = ["integrator1", "spin_switch", "plate_bias", "comparator"]
GDS = [ROOT / "build" / "gds" / f"{block}.gds" for block in BLOCKS]
OUT = ROOT / "doc" / "plots"

SIZE = (6.0, 4.0)
DPI = 100
LARGEST_BYTES = 200_000
RESOLVED_MT = 150
RESOLUTION_LIMIT_MT = 0.1
BAND_EDGE_HZ = 7.81e3

LAYOUT_PIXELS = 900
# used when the kit's layer properties do not load: (layer, datatype), colour
LAYOUT_COLOURS = {
    (64, 20): "#c8c8c8", (65, 20): "#20a020", (66, 20): "#d02020", (67, 20): "#8040c0",
    (68, 20): "#2060e0", (69, 20): "#e040e0", (70, 20): "#20c0c0", (71, 20): "#c08000",
    (89, 44): "#606060",
}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_csv(path, needed):
    """Columns of a sweep file as float arrays; an empty cell reads NaN."""
    path = Path(path)
    if not path.is_file():
        raise ReadingError(f"{path} is missing, run make sweeps first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        raise ReadingError(f"{path} holds no data rows")
    header = rows[0]
    missing = [name for name in needed if name not in header]
    if missing:
        raise ReadingError(f"{path} has no column {', '.join(missing)}")
    short = [number for number, row in enumerate(rows[1:], start=2) if len(row) != len(header)]
    if short:
        raise ReadingError(f"{path} line {short[0]} has {len(rows[short[0] - 1])} fields, {len(header)} expected")
    columns = {}
    for index, name in enumerate(header):
        try:
            columns[name] = np.array([float(row[index]) if row[index] != "" else np.nan for row in rows[1:]])
        except ValueError:
            raise ReadingError(f"{path} has an unreadable {name}") from None
    return columns


def finish(figure, name):
    path = OUT / f"{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return check_size(path)


def check_size(path):
    size = path.stat().st_size
    if size > LARGEST_BYTES:
        raise ReadingError(f"{path} is {size} bytes, more than {LARGEST_BYTES}")
    print(f"{path.relative_to(ROOT)} = {size} bytes")
    return path


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def transfer():
    data = read_csv(SWEEPS / "transfer.csv", ["field_mt", "reading_mt", "inl_mt", "seed_mean_inl_mt"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 5.0), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(data["field_mt"], data["field_mt"], color="0.7", linewidth=1, label="ideal")
    upper.plot(data["field_mt"], data["reading_mt"], "o-", markersize=3, label="model, quiet")
    upper.set_ylabel("reading (mT)")
    upper.legend(loc="upper left", frameon=False)
    upper.grid(True, color="0.9")

    inside = np.abs(data["field_mt"]) <= RESOLVED_MT
    lower.plot(data["field_mt"][inside], data["inl_mt"][inside] * 1e3, "o-", markersize=3, label="quiet")
    lower.plot(data["field_mt"][inside], data["seed_mean_inl_mt"][inside] * 1e3, "s--", markersize=3,
               label="mean of noisy seeds")
    lower.set_xlabel("field (mT)")
    lower.set_ylabel("INL (µT)")
    lower.legend(loc="lower left", frameon=False, fontsize="small")
    lower.grid(True, color="0.9")
    figure.suptitle("Transfer at tt, INL against the best line over +-150 mT", fontsize="medium")
    return finish(figure, "transfer")


def resolution():
    data = read_csv(SWEEPS / "resolution.csv", ["field_mt", "rms_spread_mt"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(data["field_mt"], data["rms_spread_mt"], "o-")
    axes.axhline(RESOLUTION_LIMIT_MT, color="tab:red", linestyle="--", linewidth=1, label="limit")
    axes.set_ylim(0, RESOLUTION_LIMIT_MT * 1.2)
    axes.set_xlabel("field (mT)")
    axes.set_ylabel("rms spread of 32 seeds (mT)")
    axes.set_title("Resolution at tt, one 512-bit reading", fontsize="medium")
    axes.legend(loc="lower right", frameon=False)
    axes.grid(True, color="0.9")
    return finish(figure, "resolution")


def spectrum():
    data = read_csv(SWEEPS / "spectrum.csv", ["frequency_hz", "p100_mean_dbfs", "zero_offset_mean_dbfs"])
    frequency = data["frequency_hz"]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, data["p100_mean_dbfs"], linewidth=1, label="+100 mT")
    axes.semilogx(frequency, data["zero_offset_mean_dbfs"], linewidth=1, label="0 mT, 5 mV offset")
    axes.axvline(BAND_EDGE_HZ, color="0.5", linestyle=":", linewidth=1)
    anchor = 2e5
    level = np.interp(anchor, frequency, data["p100_mean_dbfs"])
    slope = np.array([2e4, anchor])
    axes.semilogx(slope, level + 40 * np.log10(slope / anchor), color="0.3", linestyle="--", linewidth=1,
                  label="40 dB/decade")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin, Hann window")
    axes.set_title("Bitstream spectrum at tt, 65536 bits", fontsize="medium")
    axes.legend(loc="upper left", frameon=False)
    axes.grid(True, which="both", color="0.9")
    return finish(figure, "spectrum")


def ota1_loop(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise ReadingError(f"{log} is missing, run the ota1_loop bench at tt first")
    points = sorted(loop_points(folder, log.read_text(errors="replace"), "feed", "ret"))
    crossing, margin = phase_margin([(tone, gain) for tone, gain, _ in points])

    frequency = np.array([tone for tone, _, _ in points])
    gain = np.array([value for _, value, _ in points])
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.ceil(phase[0] / 360)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 5.0), sharex=True)
    for axes in (upper, lower):
        axes.set_xscale("log")
        axes.set_xticks(frequency / 1e6, [f"{tone / 1e6:g}" for tone in frequency])
        axes.minorticks_off()
    upper.plot(frequency / 1e6, magnitude, "o-")
    upper.axhline(0, color="0.5", linewidth=1)
    upper.axvline(crossing / 1e6, color="tab:red", linestyle="--", linewidth=1)
    upper.set_ylabel("|T| (dB)")
    upper.grid(True, color="0.9")

    lower.plot(frequency / 1e6, phase, "o-")
    lower.axhline(-180, color="0.5", linewidth=1)
    lower.axvline(crossing / 1e6, color="tab:red", linestyle="--", linewidth=1)
    lower.annotate("", (crossing / 1e6, -180), (crossing / 1e6, margin - 180),
                   arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    lower.text(crossing / 1e6 * 1.04, (margin - 360) / 2, f"{crossing / 1e6:.1f} MHz\nmargin {margin:.1f} deg",
               fontsize="small", va="center")
    lower.set_ylim(min(-190, phase.min() - 10), max(-60, phase.max() + 10))
    lower.set_xlabel("frequency (MHz)")
    lower.set_ylabel("phase of T (deg)")
    lower.grid(True, color="0.9")
    figure.suptitle("OTA1 loop gain at tt, five tones", fontsize="medium")
    print(f"ota1_crossing_mhz = {crossing / 1e6:.4f}")
    print(f"ota1_phase_margin_deg = {margin:.3f}")
    return finish(figure, "ota1_loop")


def layout_image(gds):
    import klayout.db as db
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise ReadingError(f"{gds} is missing, run make layout first")
    view = lay.LayoutView()
    for name, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                        ("text-visible", "false"), ("cell-box-visible", "false")):
        view.set_config(name, value)
    view.load_layout(str(gds), True)
    view.max_hier()

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    loaded = False
    if properties.is_file():
        try:
            view.load_layer_props(str(properties))
            loaded = not view.begin_layers().at_end()
        except RuntimeError:
            loaded = False
    if not loaded:
        view.clear_layers()
        layout = view.cellview(0).layout()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            node = lay.LayerPropertiesNode()
            node.source = f"{info.layer}/{info.datatype}@1"
            colour = int(LAYOUT_COLOURS.get((info.layer, info.datatype), "#909090")[1:], 16)
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 5
            view.insert_layer(view.end_layers(), node)
    print(f"layout_colours = {'kit layer properties' if loaded else 'fixed'}")

    box = view.cellview(0).cell.dbbox()
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))
    view.timer()
    scale = LAYOUT_PIXELS / max(box.width(), box.height())
    width, height = max(200, int(scale * box.width())), max(200, int(scale * box.height()))
    path = OUT / f"{gds.stem}_layout.png"
    view.save_image(str(path), width, height)
    print(f"{gds.stem}_um = {box.width():.1f} x {box.height():.1f}")
    return check_size(path)


PLOTS = ["transfer", "resolution", "spectrum", "ota1_loop", "layout"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots in doc/plots.")
    parser.add_argument("--loop", default=str(LOOP), help="folder of the ota1_loop run at tt")
    parser.add_argument("--gds", nargs="+", default=[str(gds) for gds in GDS], help="layouts of the drawn blocks")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="draw these plots alone")
    arguments = parser.parse_args(argv)

    OUT.mkdir(parents=True, exist_ok=True)
    makers = {"transfer": transfer, "resolution": resolution, "spectrum": spectrum,
              "ota1_loop": lambda: ota1_loop(arguments.loop), "layout": lambda: [layout_image(gds) for gds in arguments.gds]}
    try:
        for name in arguments.only or PLOTS:
            makers[name]()
    except (ReadingError, ValueError, ZeroDivisionError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
