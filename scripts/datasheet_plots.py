# Datasheet plots

import argparse
import csv
import datetime
import math
import pathlib
import re
import sys
import textwrap

# checkerboard timing of benches/readwrite.sp
FIRST_EDGE_NS = 20.0
PERIOD_NS = 20.0

# Cycle 17 is the second read of the checkerboard (row 1, data 1010), the
# first read in which every bit of dout moves.
READ_CYCLE = 17
READ_BIT = 0

# the part of the cycle that the plot shows, from the clock edge
CYCLE_WINDOW_NS = (-0.5, 4.5)

# 100 nA a square of the sense amplifier's 4/0.15 tail, the current at which
# the tail probe of benches/tail_on.spice sets the level where evaluation starts
TAIL_ON_AMPS = 2.6667e-6

SIGMAS = 6.4
PLOT_DPI = 100


class InputError(Exception):
    pass


# Readers

def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"no {what} at {path}")
    return path.read_text()


def read_columns(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in read_text(path, "data file").splitlines() if line.strip()]
    if len(lines) < 3:
        raise InputError(f"{path}: holds {len(lines)} lines, too few for a header and data")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise InputError(f"{path}: repeats a column name in its header")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise InputError(f"{path} line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"{path} line {number}: {name} is {field}")
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise InputError(f"{path}: the first column ({names[0]}) is not in rising order")
    return columns


def column(columns, name, path):
    if name not in columns:
        raise InputError(f"{path}: no column {name}")
    return columns[name]


def read_figures(path, names):
    """Read the 'name = number' lines that a post script printed."""
    figures = {}
    for line in read_text(path, "figure log").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise InputError(f"{path}: {name} is '{value}', not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return figures


def netlist_kind(run_folder):
    """Say which cells of a run were extracted, from the run's cells.spice."""
    path = pathlib.Path(run_folder) / "cells.spice"
    extracted = []
    schematic = []
    for line in read_text(path, "cell list").splitlines()[1:]:
        match = re.fullmatch(r"\*\s+(\w+)(, extracted by Magic)?\s*", line)
        if not match:
            continue
        (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise InputError(f"{path}: names no cells")
    if not schematic:
        return "extracted layout"
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, schematic periphery"


def read_commit(plots):
    """Read the commit that the runs started from, as make plot_runs wrote it."""
    path = pathlib.Path(plots) / "runs.log"
    lines = read_text(path, "record of the runs' commit").splitlines()
    match = re.fullmatch(r"commit (\w+) (\d{4}-\d\d-\d\d) (.+)", lines[0]) if lines else None
    if not match:
        raise InputError(f"{path}: first line is not 'commit HASH DATE SUBJECT'")
    commit, _, subject = match.groups()
    text = f'commit {commit} "{subject}"'
    if any("uncommitted" in line for line in lines[1:]):
        text += " with uncommitted changes"
    return text


def run_date(path):
    stamp = pathlib.Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


def note(bench, corner, samples, netlist, data_path, commit):
    text = (f"{bench} bench at {corner}, {samples}, {netlist}; "
            f"run of {run_date(data_path)} at {commit}")
    return "\n".join(textwrap.wrap(text, 120))


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.1, 1, 0.97))


# Butterfly curves

def read_butterfly(plots):
    folder = pathlib.Path(plots) / "butterfly_sf_hot" / "spec" / "butterfly" / "sf_hot"
    curves = {}
    for mode in ("read", "write"):
        for swept, other in (("qb", "q"), ("q", "qb")):
            path = folder / f"butterfly_{mode}_{swept}.dat"
            columns = read_columns(path)
            curves[mode, swept] = (column(columns, f"v({swept})", path), column(columns, f"v({other})", path))
    figures = read_figures(folder / "post.log", ("read_snm_mv", "write_margin_mv"))
    supply = max(curves["read", "qb"][0])
    return {"curves": curves, "figures": figures, "supply": supply,
            "netlist": netlist_kind(folder), "data": folder / "butterfly_read_qb.dat"}


# Mismatch samples

def read_samples(plots):
    run = pathlib.Path(plots) / "butterfly_300_sf_hot" / "spec"
    values = run / "values.csv"
    rows = list(csv.DictReader(read_text(values, "table of row figures").splitlines()))
    statistics = {}
    for row in rows:
        if row.get("row") in ("read_snm_mean_sf_hot", "read_snm_sigma_sf_hot"):
            match = re.search(r"(mean|sigma) of (\d+) samples", row.get("where", ""))
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise InputError(f"{values}: {row['row']} has value '{row.get('value')}'") from None
            if not match:
                raise InputError(f"{values}: {row['row']} does not say how many samples it holds")
            statistics[match.group(1)] = (value, int(match.group(2)))
    for statistic in ("mean", "sigma"):
        if statistic not in statistics:
            raise InputError(f"{values}: no read_snm_{statistic}_sf_hot row")
    count = statistics["mean"][1]

    samples = []
    folders = sorted((run / "butterfly").glob("sf_hot_vdd_1.62_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    for folder in folders:
        samples.append(read_figures(folder / "post.log", ("read_snm_mv",))["read_snm_mv"])
    if count < 2 or len(samples) != count:
        raise InputError(f"{run}: {len(samples)} sample folders, but values.csv counts {count} samples")

    mean = sum(samples) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (count - 1))
    for name, ours, theirs in (("mean", mean, statistics["mean"][0]), ("sigma", sigma, statistics["sigma"][0])):
        if abs(ours - theirs) > 0.01 + 1e-3 * abs(theirs):
            raise InputError(f"{run}: the samples give a {name} of {ours:.3f} mV, values.csv {theirs:.3f} mV")
    return {"samples": samples, "mean": mean, "sigma": sigma, "netlist": netlist_kind(folders[0]),
            "data": values}


# One read cycle

def crossing(times, values, level, rising, start, stop):
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            span = after - before
            return times[index - 1] + (level - before) / span * (times[index] - times[index - 1])
    return None


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            if span == 0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / span
    raise InputError(f"no data at {time * 1e9:.2f} ns")


def read_cycle(plots):
    folder = pathlib.Path(plots) / "readwrite_ss_cold" / "spec" / "readwrite" / "ss_cold"
    path = folder / "readwrite.dat"
    columns = read_columns(path)
    times = column(columns, "time", path)
    clock = column(columns, "v(clk)", path)
    supply = max(clock)
    half = supply / 2
    edge = (FIRST_EDGE_NS + READ_CYCLE * PERIOD_NS) * 1e-9
    start, stop = edge - 2e-9, edge + PERIOD_NS * 1e-9
    if times[-1] < stop:
        raise InputError(f"{path}: ends at {times[-1] * 1e9:.1f} ns, before read cycle {READ_CYCLE} does")

    clock_rise = crossing(times, clock, half, True, edge - 1e-9, edge + 1e-9)
    if clock_rise is None:
        raise InputError(f"{path}: the clock does not rise at {edge * 1e9:.1f} ns")

    word_lines = []
    for row in range(16):
        values = column(columns, f"v(xsram.wl{row})", path)
        if crossing(times, values, half, True, clock_rise, clock_rise + 10e-9) is not None:
            word_lines.append(row)
    if len(word_lines) != 1:
        raise InputError(f"{path}: {len(word_lines)} word lines rise in cycle {READ_CYCLE}, expected one")

    sense = column(columns, "v(xsram.sae)", path)
    sense_rise = crossing(times, sense, half, True, clock_rise, clock_rise + 10e-9)
    if sense_rise is None:
        raise InputError(f"{path}: sae does not rise in cycle {READ_CYCLE}")

    bitline = column(columns, f"v(xsram.xcolumns.sbl{READ_BIT})", path)
    bitline_bar = column(columns, f"v(xsram.xcolumns.sblb{READ_BIT})", path)
    split = value_at(times, bitline_bar, sense_rise) - value_at(times, bitline, sense_rise)

    # latch split where sae brings the tail to its threshold
    tail_time = crossing(times, column(columns, "tail_current", path), TAIL_ON_AMPS, True, times[0], times[-1])
    if tail_time is None:
        raise InputError(f"{path}: the tail probe never reaches {TAIL_ON_AMPS:.4g} A")
    tail_level = value_at(times, column(columns, "v(tail_gate)", path), tail_time)
    decision = crossing(times, sense, tail_level, True, clock_rise, clock_rise + 10e-9)
    if decision is None:
        raise InputError(f"{path}: sae does not reach the tail's level of {tail_level:.3f} V in cycle {READ_CYCLE}")
    latch = column(columns, f"v(xsram.xcolumns.xsense{READ_BIT}.latch)", path)
    latch_bar = column(columns, f"v(xsram.xcolumns.xsense{READ_BIT}.latchb)", path)
    latch_split = value_at(times, latch_bar, decision) - value_at(times, latch, decision)

    output = column(columns, f"v(dout{READ_BIT})", path)
    output_fall = crossing(times, output, half, False, clock_rise, clock_rise + 10e-9)
    if output_fall is None:
        raise InputError(f"{path}: dout{READ_BIT} does not fall in cycle {READ_CYCLE}")

    window = [index for index, time in enumerate(times) if start <= time <= stop]
    signals = {
        "clk": clock,
        f"wl{word_lines[0]}": column(columns, f"v(xsram.wl{word_lines[0]})", path),
        f"sbl{READ_BIT}": bitline,
        f"sblb{READ_BIT}": bitline_bar,
        f"latch{READ_BIT}": latch,
        f"latchb{READ_BIT}": latch_bar,
        "sae": sense,
        f"dout{READ_BIT}": output,
    }
    return {
        "times": [times[index] for index in window],
        "signals": {name: [values[index] for index in window] for name, values in signals.items()},
        "clock_rise": clock_rise, "sense_rise": sense_rise, "output_fall": output_fall,
        "decision": decision, "tail_level": tail_level, "latch_split_mv": latch_split * 1e3,
        "split_mv": split * 1e3, "access_ns": (output_fall - clock_rise) * 1e9,
        "word_line": word_lines[0], "supply": supply,
        "netlist": netlist_kind(folder), "data": path,
    }


# Drawing

def save(figure, path):
    figure.savefig(path, dpi=PLOT_DPI,
                   metadata={"Description": "Generated by scripts/datasheet_plots.py (make plots)"})
    size = pathlib.Path(path).stat().st_size
    print(f"datasheet_plots: wrote {path} ({size // 1024} kB)")
    if size > 150 * 1024:
        raise InputError(f"{path} is {size // 1024} kB, over the 150 kB that a datasheet picture may take")


def draw_butterfly(plt, butterfly, commit, path):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 4.0), sharey=True)
    titles = {"read": f"Read, SNM {butterfly['figures']['read_snm_mv']:.1f} mV",
              "write": f"Write, margin {butterfly['figures']['write_margin_mv']:.1f} mV"}
    for axis, mode in zip(axes, ("read", "write")):
        swept_qb, response_q = butterfly["curves"][mode, "qb"]
        swept_q, response_qb = butterfly["curves"][mode, "q"]
        axis.plot(swept_qb, response_q, label="q against qb")
        axis.plot(response_qb, swept_q, label="qb against q")
        axis.set_title(titles[mode])
        axis.set_xlabel("v(qb) (V)")
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("v(q) (V)")
    axes[0].legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Bit cell butterflies at sf_hot, {butterfly['supply']:.2f} V")
    footnote(figure, note("butterfly", "sf_hot", "nominal (no mismatch)", butterfly["netlist"],
                          butterfly["data"], commit))
    save(figure, path)
    plt.close(figure)


def draw_histogram(plt, samples, commit, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.hist(samples["samples"], bins=30, color="tab:blue", alpha=0.8)
    axis.axvline(samples["mean"], color="black", linestyle="--", label=f"mean {samples['mean']:.1f} mV")
    axis.set_xlabel("read SNM (mV)")
    axis.set_ylabel("samples")
    bound = samples["mean"] - SIGMAS * samples["sigma"]
    axis.set_title(f"Read SNM at sf_hot, 1.62 V: sigma {samples['sigma']:.2f} mV, "
                   f"mean - {SIGMAS} sigma {bound:.1f} mV", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    count = len(samples["samples"])
    footnote(figure, note("butterfly", "sf_hot", f"{count} fixed-seed mismatch samples", samples["netlist"],
                          samples["data"], commit))
    save(figure, path)
    plt.close(figure)


def draw_cycle(plt, cycle, commit, path):
    figure, axis = plt.subplots(figsize=(7.0, 4.4))
    origin = cycle["clock_rise"]
    shown = [index for index, time in enumerate(cycle["times"])
             if CYCLE_WINDOW_NS[0] <= (time - origin) * 1e9 <= CYCLE_WINDOW_NS[1]]
    times = [(cycle["times"][index] - origin) * 1e9 for index in shown]
    signals = cycle["signals"]
    axis.plot(times, [signals["clk"][index] for index in shown], color="black", linewidth=0.8, label="clk")
    for name in (f"wl{cycle['word_line']}", f"sbl{READ_BIT}", f"sblb{READ_BIT}", f"latch{READ_BIT}",
                 f"latchb{READ_BIT}", "sae", f"dout{READ_BIT}"):
        style = "--" if name.startswith("latch") else "-"
        axis.plot(times, [signals[name][index] for index in shown], label=name, linestyle=style)
    axis.axvline((cycle["decision"] - origin) * 1e9, color="grey", linestyle=":")
    axis.set_xlim(*CYCLE_WINDOW_NS)
    axis.set_ylim(-0.1, cycle["supply"] * 1.3)
    axis.set_xlabel("time from the rising clock edge (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8, ncol=4, loc="upper center")
    axis.grid(alpha=0.3)
    axis.set_title(f"Read of row {cycle['word_line']} at ss_cold: clk to dout{READ_BIT} {cycle['access_ns']:.2f} ns\n"
                   f"latch split {cycle['latch_split_mv']:.1f} mV where sae reaches the tail's level, "
                   f"{cycle['tail_level']:.3f} V (dotted)", fontsize=10)
    footnote(figure, note("readwrite", "ss_cold", f"cycle {READ_CYCLE} of the checkerboard, no mismatch",
                          cycle["netlist"], cycle["data"], commit))
    save(figure, path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the runs of make plot_runs.")
    parser.add_argument("plots", help="folder of the runs (build/plots)")
    parser.add_argument("doc", nargs="?", help="folder for the pictures")
    parser.add_argument("--check", action="store_true", help="read and check the runs, and draw nothing")
    parser.add_argument("--layout", help="GDS of the drawn array, drawn as sram_array_layout.png")
    options = parser.parse_args()
    if not options.check and options.doc is None:
        parser.error("give the folder for the pictures, or --check")

    try:
        print(f"datasheet_plots: reading the runs in {options.plots}")
        commit = read_commit(options.plots)
        butterfly = read_butterfly(options.plots)
        print(f"datasheet_plots: butterfly at sf_hot, read SNM {butterfly['figures']['read_snm_mv']:.2f} mV, "
              f"write margin {butterfly['figures']['write_margin_mv']:.2f} mV, {butterfly['netlist']}")
        samples = read_samples(options.plots)
        print(f"datasheet_plots: {len(samples['samples'])} samples at sf_hot, read SNM mean "
              f"{samples['mean']:.2f} mV, sigma {samples['sigma']:.2f} mV, {samples['netlist']}")
        cycle = read_cycle(options.plots)
        print(f"datasheet_plots: read cycle {READ_CYCLE} at ss_cold, word line {cycle['word_line']}, "
              f"latch split {cycle['latch_split_mv']:.1f} mV at the tail's level {cycle['tail_level']:.3f} V, "
              f"split at sae {cycle['split_mv']:.1f} mV, clk to dout{READ_BIT} {cycle['access_ns']:.3f} ns, "
              f"{cycle['netlist']}")
        if options.check:
            return 0

        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        doc = pathlib.Path(options.doc)
        if not doc.is_dir():
            raise InputError(f"no folder {doc} for the pictures")
        draw_butterfly(plt, butterfly, commit, doc / "butterfly_sf_hot.png")
        draw_histogram(plt, samples, commit, doc / "read_snm_300_sf_hot.png")
        draw_cycle(plt, cycle, commit, doc / "read_cycle_ss_cold.png")

        # draw the layout with the klayout module
        if options.layout is not None:
            sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
            import layout_png
            layout_png.draw(options.layout, str(doc / "sram_array_layout.png"),
                            f"from make plots at {layout_png.run_name()}")
    except (InputError, OSError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
