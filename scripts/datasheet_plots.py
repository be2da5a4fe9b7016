"""Generates the datasheet's PNG plots in doc/ from the files that the sweep and start-up targets write in build/."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import final_mean, growth_rate_per_s  # noqa: E402
BUILD = ROOT / "build"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_0C", "ff_70C"]
COLOURS = {"tt": "tab:blue", "ss_0C": "tab:green", "ff_70C": "tab:red"}
MARKERS = {"tt": "o", "ss_0C": "s", "ff_70C": "^"}
SOURCE = "transistors, xo_core and xo_reg extracted"


class PlotError(Exception):
    pass


def read_table(path, columns, target):
    """Rows of a CSV file as dicts, every asked column a number except corner."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} is missing; "
                        f"`make {target}` writes it")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)} in the header {reader.fieldnames}")
        rows = []
        for number, row in enumerate(reader, 2):
            parsed = {}
            for column in columns:
                if column == "corner":
                    parsed[column] = row[column]
                    continue
                try:
                    parsed[column] = float(row[column])
                except (TypeError, ValueError):
                    raise PlotError(f"{path}:{number}: {column} is {row[column]!r}, not a number") from None
                if not math.isfinite(parsed[column]):
                    raise PlotError(f"{path}:{number}: {column} is not finite")
            rows.append(parsed)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows, a curve needs two")
    return rows


def by_corner(rows, x, y):
    curves = {}
    for row in rows:
        curves.setdefault(row["corner"], []).append((row[x], row[y]))
    missing = [corner for corner in CORNERS if corner not in curves]
    if missing:
        raise PlotError(f"no rows at {', '.join(missing)}")
    return {corner: sorted(curves[corner]) for corner in CORNERS}


def figure():
    plot, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100, facecolor="white")
    axes.set_facecolor("white")
    axes.grid(True, color="0.85")
    return plot, axes


def save(plot, name):
    path = DOC / name
    plot.tight_layout()
    plot.savefig(path, facecolor="white", metadata={"Software": None})
    plt.close(plot)
    print(f"datasheet_plots: wrote {path.relative_to(ROOT)}")


def supply_plot():
    rows = read_table(BUILD / "supply_sweep" / "supply_sweep.csv", ["corner", "vdd", "freq_low_ppm", "freq_high_ppm"],
                      "supply-sweep")
    plot, axes = figure()
    for figure_name, style, start in (("freq_low_ppm", "-o", "0.3"), ("freq_high_ppm", "--s", "0.7")):
        for corner, points in by_corner(rows, "vdd", figure_name).items():
            axes.plot(*zip(*points), style, color=COLOURS[corner], label=f"{corner}, from {start} V")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("frequency error (ppm)")
    axes.set_title(f"Frequency against supply ({SOURCE})", fontsize=9)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(plot, "frequency_supply.png")


def negative_resistance_plot():
    rows = read_table(BUILD / "crystal_table" / "c0_sweep.csv", ["drive", "corner", "c0_pf", "rneg_with_crystal_kohm"],
                      "crystal-table")
    plot, axes = figure()
    for mode, style, name in ((0, "-", "DRIVE low"), (1, "--", "DRIVE high")):
        chosen = [row for row in rows if row["drive"] == mode]
        for corner, points in by_corner(chosen, "c0_pf", "rneg_with_crystal_kohm").items():
            axes.plot(*zip(*points), style, marker=MARKERS[corner], color=COLOURS[corner], label=f"{corner}, {name}")
    axes.axhline(350, color="black", linestyle=":", label="specification, 350 kohm")
    axes.set_xlabel("crystal shunt capacitance C0 (pF)")
    axes.set_ylabel("negative resistance with C0 (kohm)")
    axes.set_title("Negative resistance at start-up bias (transistors, every leaf extracted)", fontsize=9)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(plot, "negres_c0.png")


def duty_plot():
    rows = read_table(BUILD / "duty_sweep" / "duty_sweep.csv", ["corner", "amplitude_v", "duty_pct"], "duty-sweep")
    plot, axes = figure()
    for corner, points in by_corner(rows, "amplitude_v", "duty_pct").items():
        axes.plot(*zip(*points), "-", marker=MARKERS[corner], fillstyle="none", color=COLOURS[corner], label=corner)
    for bar in (40, 60):
        axes.axhline(bar, color="black", linestyle=":", label="specification, 40 to 60%" if bar == 40 else None)
    axes.set_xlabel("amplitude on the pins (V peak differential)")
    axes.set_ylabel("duty cycle of CLK (%)")
    axes.set_title(f"Duty cycle against amplitude ({SOURCE})", fontsize=9)
    axes.set_ylim(35, 65)
    axes.legend(fontsize=8)
    save(plot, "duty_amplitude.png")


def envelope(path, target):
    rows = read_table(path, ["time_s", "amplitude_v"], target)
    return [row["time_s"] for row in rows], [row["amplitude_v"] for row in rows]


def startup_plot():
    transistor = envelope(BUILD / "startup_transistor" / "envelope.csv", "startup-transistor")
    models = {corner: envelope(BUILD / "model" / corner / "envelope.csv", "startup-model") for corner in CORNERS}
    same_kick = envelope(BUILD / "model" / "tt_50mv" / "envelope.csv", "startup-model CORNER=tt KICK_MV=50")
    plot, axes = figure()
    axes.plot(*transistor, color="black", linewidth=2.0, label="tt, transistors from 50 mV (xo_core, xo_reg extracted)")
    axes.plot(*same_kick, ":", color=COLOURS["tt"], linewidth=2.0, label="tt, model from 50 mV")
    for corner, curve in models.items():
        axes.plot(*curve, "--", color=COLOURS[corner], label=f"{corner}, model from 1 mV")
    axes.set_xlabel("time after enable (s)")
    axes.set_ylabel("amplitude (V peak differential)")
    axes.set_title("Start-up envelope", fontsize=10)
    axes.set_yscale("log")
    axes.set_ylim(5e-4, 1)
    axes.legend(fontsize=8, loc="lower right")
    save(plot, "startup_envelope.png")

    # growth from the kick and the settled amplitude, transistors against the model from the same kick
    for name, (times, amplitudes) in (("transistors", transistor), ("model", same_kick)):
        rate = growth_rate_per_s(times, amplitudes, 0.002, 0.020)
        settled = final_mean(times, amplitudes, 0.05)
        print(f"datasheet_plots: tt from 50 mV, {name}: growth {rate:.4g} per s over 2 to 20 ms, settled {settled:.4g} V")


def trim_curves():
    curves = {}
    for corner in CORNERS:
        rows = read_table(BUILD / "trim_record" / "run" / "spec" / "trim" / corner / "trim.csv",
                          ["code", "frequency_error_ppm"], "trim-record")
        codes = [row["code"] for row in rows]
        if codes != list(range(256)):
            raise PlotError(f"trim.csv at {corner} does not hold codes 0 to 255 in order")
        curves[corner] = [row["frequency_error_ppm"] for row in rows]
    return curves


def trim_plot(curves, name, title, ylabel, first, mark):
    """One curve a corner against the code, with a reference line."""
    plot, axes = figure()
    for corner, values in curves.items():
        axes.plot(range(first, first + len(values)), values, "-", color=COLOURS[corner], linewidth=1.0, label=corner)
    mark(axes)
    axes.set_xlabel("TRIM code" if first == 0 else "TRIM code after the step")
    axes.set_ylabel(ylabel)
    axes.set_title(f"{title} (model, every leaf extracted)", fontsize=9)
    axes.set_xlim(0, 255)
    axes.legend(fontsize=8)
    save(plot, name)


def trim_plots():
    curves = trim_curves()
    trim_plot(curves, "trim_frequency.png", "Frequency against TRIM", "frequency error at the settled amplitude (ppm)",
              0, lambda axes: axes.axvline(155, color="black", linestyle=":", label="nominal code 155"))

    # a step is the fall of frequency from one code to the next
    steps = {corner: [ppm[code] - ppm[code + 1] for code in range(255)] for corner, ppm in curves.items()}
    trim_plot(steps, "trim_step.png", "Step against TRIM", "frequency step from the code below (ppm)",
              1, lambda axes: axes.axhline(1.0, color="black", linestyle=":", label="largest step allowed, 1 ppm"))


PLOTS = {"supply": supply_plot, "c0": negative_resistance_plot, "duty": duty_plot, "startup": startup_plot,
         "trim": trim_plots}


def main(names):
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        sys.exit(f"usage: datasheet_plots.py {' '.join(PLOTS)} (one or more); unknown: {' '.join(unknown)}")
    try:
        for name in names:
            PLOTS[name]()
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
