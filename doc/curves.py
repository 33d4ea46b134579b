"""Draws the datasheet's curves into doc/curves/ from `signoff sim` run folders and the offset sweep's CSV."""
import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from meas import loops
from meas.table import BadData, read

OUTPUT = Path(__file__).with_name("curves")
LIMITS = Path(__file__).parents[1] / "signoff" / "sokdiagamp.limits.toml"
SIZE = (6.4, 4.0)
DPI = 100
CORNER = re.compile(r"[a-z]{2}_\d+v\d+_m?\d+")
TONE_COLUMNS = ["time", "v(outp)", "v(outn)", "v(vref)"]
OFFSET_COLUMNS = ["offset_before_uv", "offset_after_uv"]


def condition(folder):
    """Corner and parameters of a run from its folder's name: tt_1v80_27_vicm_0.4 gives
    ('tt_1v80_27', 'vicm 0.4 V')."""
    fields = Path(folder).name.split("_")
    corner = "_".join(fields[:3])
    if not CORNER.fullmatch(corner) or len(fields) % 2 == 0:
        raise BadData(f"{folder} is not named as a run of one corner")
    words = []
    for name, value in zip(fields[3::2], fields[4::2]):
        words.append(f"vicm {value} V" if name == "vicm" else f"{name} {value}")
    return corner, ", ".join(words)


def source(folder):
    """The netlist of the core in a run, from the cells and the deck that signoff wrote."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BadData(f"{folder} is missing")
    texts = []
    for name in ("cells.spice", "run.sp"):
        if not (folder / name).is_file():
            raise BadData(f"{folder / name} is missing")
        texts.append((folder / name).read_text())
    if re.search(r"^\* sda_core, extracted", texts[0], re.MULTILINE):
        return "extracted core"
    defined = set(re.findall(r"^\.subckt\s+(\S+)", "\n".join(texts), re.MULTILINE | re.IGNORECASE))
    if {"sda_ota", "sda_core_wires"} <= defined:
        return "schematic core with extracted wire loads"
    if "sda_ota" in defined:
        return "schematic core"
    raise BadData(f"{folder} holds no core")


def limit(row):
    """The largest value that a row of the locked limits allows."""
    try:
        rows = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
        return float(rows[row]["max"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError):
        raise BadData(f"{LIMITS} gives no maximum for {row}") from None


def thd_window(folder):
    """(frequency, start, periods) that the thd bench's own measurement used, from its command."""
    command = Path(folder) / "post.log.cmd"
    if not command.is_file():
        raise BadData(f"{command} is missing")
    words = shlex.split(command.read_text())
    words = shlex.split(words[-1]) if words else []
    if "meas.thd" not in words:
        raise BadData(f"{command} does not run meas.thd")
    try:
        values = {name: words[words.index(f"--{name}") + 1] for name in ("frequency", "start", "periods")}
        return float(values["frequency"]), float(values["start"]), int(values["periods"])
    except (IndexError, ValueError):
        raise BadData(f"{command} does not give the window of meas.thd") from None


def finished(folder):
    """UTC time at which a run wrote its log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BadData(f"{log} is missing")
    return datetime.fromtimestamp(log.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def loop_gain(path):
    """(frequencies, complex loop gain, unity-gain frequency, phase margin in degrees) of a loops table."""
    table = read(path, loops.COLUMNS)
    gain = [loops.return_ratio(complex(a, b), complex(c, d), complex(e, f)) for a, b, c, d, e, f in
            zip(*(table[column] for column in loops.COLUMNS[1:]))]
    ugf, margin, _ = loops.margins(table["frequency"], gain)
    return numpy.array(table["frequency"]), numpy.array(gain), ugf, margin


def spectrum(times, values, frequency, start, periods, count=9):
    """Spectrum of whole periods from start, in dBc, as (frequencies, levels, fundamental bin,
    [(order, level) of harmonics 2 to count], THD in dBc)."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    span = periods / frequency
    # the window's edges allow for rounding in the time axis, then its length must be exact
    inside = (times >= start - 1e-6 * span) & (times < start + span * (1 - 1e-6))
    window, window_times = values[inside], times[inside]
    if len(window) < 8 * count * periods:
        raise BadData(f"{len(window)} samples in the window are too few for {count} harmonics")
    steps = numpy.diff(window_times)
    if steps.max() > steps.min() * 1.001:
        raise BadData("the samples are not evenly spaced")
    if abs(len(window) * steps.mean() - span) > 0.01 * steps.mean():
        raise BadData("the window does not hold whole periods")
    lines = numpy.abs(numpy.fft.rfft(window)) * 2 / len(window)
    fundamental = periods
    if len(lines) <= count * periods or numpy.argmax(lines[1:]) + 1 != fundamental:
        raise BadData("the largest line of the spectrum is not the fundamental")
    levels = 20 * numpy.log10(numpy.maximum(lines / lines[fundamental], 1e-15))
    harmonics = [(order, float(levels[order * periods])) for order in range(2, count + 1)]
    thd = 10 * math.log10(sum(10 ** (level / 10) for _, level in harmonics))
    frequencies = numpy.arange(len(lines)) / span
    return frequencies, levels, fundamental, harmonics, thd


def output_common_mode(path):
    """(time in us, output common mode less vref in mV) of the cm bench's tone."""
    table = read(path, TONE_COLUMNS)
    times = numpy.array(table["time"])
    if len(times) < 2 or numpy.any(numpy.diff(times) <= 0):
        raise BadData(f"{path} has no rising time axis")
    common = (numpy.array(table["v(outp)"]) + numpy.array(table["v(outn)"])) / 2 - numpy.array(table["v(vref)"])
    return times * 1e6, common * 1e3


def offsets(path):
    """(before, after) offsets in uV, one value a case, from the sweep's CSV."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(column not in reader.fieldnames for column in OFFSET_COLUMNS):
            raise BadData(f"{path} has no columns {', '.join(OFFSET_COLUMNS)}")
        rows = []
        for record in reader:
            try:
                row = [float(record[column]) for column in OFFSET_COLUMNS]
            except (TypeError, ValueError):
                raise BadData(f"{path}:{reader.line_num} is not numeric") from None
            if not all(map(math.isfinite, row)):
                raise BadData(f"{path}:{reader.line_num} is not finite")
            rows.append(row)
    if len(rows) < 2:
        raise BadData(f"{path} holds {len(rows)} cases, a histogram needs two or more")
    before, after = numpy.array(rows).T
    return before, after


def save(figure, path, runs):
    # a 64-colour palette keeps the antialiased traces to a third of the size
    figure.set_dpi(DPI)
    figure.canvas.draw()
    picture = Image.fromarray(numpy.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    pyplot.close(figure)
    text = PngInfo()
    text.add_text("Description", "generated by doc/curves.py")
    text.add_text("Source", runs)
    path.parent.mkdir(parents=True, exist_ok=True)
    picture.quantize(colors=64).save(path, optimize=True, pnginfo=text)


def draw_loop(path, frequencies, gain, ugf, margin, title, runs):
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    upper.semilogx(frequencies, 20 * numpy.log10(numpy.abs(gain)), color="C0")
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.axvline(ugf, color="C3", linestyle="--", linewidth=0.8)
    upper.annotate(f"UGF {ugf / 1e6:.3g} MHz", (ugf, 0), xytext=(6, 8), textcoords="offset points", color="C3")
    upper.set_ylabel("loop gain (dB)")
    lower.semilogx(frequencies, phase, color="C0")
    lower.axhline(-180, color="grey", linewidth=0.8)
    lower.axvline(ugf, color="C3", linestyle="--", linewidth=0.8)
    lower.plot([ugf, ugf], [-180, margin - 180], color="C3", linewidth=2.5)
    lower.annotate(f"PM {margin:.1f} deg", (ugf, margin / 2 - 180), xytext=(-8, 0), textcoords="offset points",
                   ha="right", va="center", color="C3")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="major", linewidth=0.4)
    upper.set_title(title, fontsize=10)
    figure.tight_layout()
    save(figure, path, runs)


def draw_spectrum(path, frequencies, levels, harmonics, thd, frequency, title, runs):
    figure, axes = pyplot.subplots(figsize=SIZE)
    shown = frequencies <= (len(harmonics) + 2) * frequency
    floor = max(float(levels[shown].min()) - 10, -200)
    axes.vlines(frequencies[shown] / 1e3, floor, levels[shown], color="C0", linewidth=1.2,
                label=f"THD {thd:.1f} dBc, harmonics 2 to {len(harmonics) + 1}")
    orders, values = [order for order, _ in harmonics], [level for _, level in harmonics]
    axes.plot([order * frequency / 1e3 for order in orders], values, "v", color="C3", markersize=5)
    for order, level in harmonics:
        axes.annotate(str(order), (order * frequency / 1e3, level), xytext=(0, 6), textcoords="offset points",
                      ha="center", fontsize=8, color="C3")
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper right", fontsize=9)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    save(figure, path, runs)


def draw_common_mode(path, traces, bound, title, runs):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for index, (times, common) in enumerate(traces):
        axes.plot(times, common, color="C0", linewidth=0.8, label=f"{len(traces)} mismatch samples" if index == 0 else None)
    for line in (bound, -bound):
        axes.axhline(line, color="C3", linestyle="--", linewidth=1, label=f"limit +-{bound:g} mV" if line > 0 else None)
    axes.set_ylim(-1.4 * bound, 1.4 * bound)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("(outp + outn)/2 - Vref (mV)")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower right", fontsize=9)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    save(figure, path, runs)


def draw_offsets(path, before, after, bound, title, runs):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE)
    left.hist(before, bins="auto", color="C0")
    left.set_xlabel("offset before calibration (uV)")
    right.hist(after, bins="auto", color="C2")
    for line in (bound, -bound):
        right.axvline(line, color="C3", linestyle="--", linewidth=1, label=f"limit +-{bound:g} uV" if line > 0 else None)
    right.legend(loc="upper right", fontsize=8)
    right.set_xlabel("offset after calibration (uV)")
    for axes in (left, right):
        axes.set_ylabel("cases")
        axes.grid(True, linewidth=0.4)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    save(figure, path, runs)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="doc/curves.py")
    parser.add_argument("--loops", help="a run folder of the loops bench")
    parser.add_argument("--thd", help="a run folder of the thd bench")
    parser.add_argument("--cm", nargs="+", help="run folders of the cm bench, one corner")
    parser.add_argument("--offsets", help="CSV of the offset sweep")
    parser.add_argument("--sweep-label", help="the source and corner of the offset sweep, for the title")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    options = parser.parse_args(arguments)
    if not (options.loops or options.thd or options.cm or options.offsets):
        parser.error("name a run folder or the offset sweep")
    if options.offsets and not options.sweep_label:
        parser.error("--offsets needs --sweep-label")

    # read every input before drawing
    drawings = []
    try:
        if options.loops:
            folder = Path(options.loops)
            corner, extra = condition(folder)
            where = ", ".join(filter(None, [source(folder), corner, extra]))
            runs = f"{folder}, {finished(folder)}"
            for name, file, words in (("dm", "dm.txt", "Differential"), ("cm", "cm.txt", "Common-mode")):
                frequencies, gain, ugf, margin = loop_gain(folder / file)
                drawings.append((draw_loop, options.out / f"{name}_loop.png", frequencies, gain, ugf, margin,
                                 f"{words} loop gain, {where}", runs))
        if options.thd:
            folder = Path(options.thd)
            corner, extra = condition(folder)
            frequency, start, periods = thd_window(folder)
            table = read(folder / "thd.txt", ["time", "output"])
            frequencies, levels, _, harmonics, thd = spectrum(table["time"], table["output"], frequency, start, periods)
            where = ", ".join(filter(None, [source(folder), corner, extra]))
            drawings.append((draw_spectrum, options.out / "spectrum.png", frequencies, levels, harmonics, thd,
                             frequency, f"Output spectrum at 1.0 Vpp and {frequency / 1e3:g} kHz, {where}",
                             f"{folder}, {finished(folder)}"))
        if options.cm:
            folders = [Path(folder) for folder in options.cm]
            corners = {condition(folder)[0] for folder in folders}
            sources = {source(folder) for folder in folders}
            if len(corners) != 1 or len(sources) != 1:
                raise BadData("the cm runs differ in corner or source")
            traces = [output_common_mode(folder / "tone.txt") for folder in folders]
            runs = "; ".join(f"{folder}, {finished(folder)}" for folder in folders)
            drawings.append((draw_common_mode, options.out / "output_cm.png", traces, limit("output_cm"),
                             f"Output common mode, {sources.pop()}, {corners.pop()}", runs))
        if options.offsets:
            before, after = offsets(options.offsets)
            drawings.append((draw_offsets, options.out / "offset_histogram.png", before, after, limit("offset"),
                             f"Input offset, {options.sweep_label}, {len(before)} cases", str(options.offsets)))
    except BadData as error:
        sys.exit(f"doc/curves.py: {error}")

    for draw, *values in drawings:
        draw(*values)
        print(f"doc/curves.py: wrote {values[0]}")


if __name__ == "__main__":
    main()
