#!/usr/bin/env python3
"""Tuning and lock plots from bench CSV files."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

USAGE = "usage: plots.py {tuning|lock} CSV PNG [TITLE]"
FIGURE_SIZE = (8.0, 5.0)
DPI = 100
OUTPUT_LIMITS_MHZ = (600.0, 900.0)


def read_csv(path, columns, labels=()):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        header = [name.strip() for name in reader.fieldnames or []]
        missing = [name for name in [*columns, *labels] if name not in header]
        if missing:
            raise ValueError(f"{path}: missing columns {missing} (found {header})")
        rows = []
        for number, row in enumerate(reader, start=2):
            row = {key.strip(): value for key, value in row.items() if key is not None}
            try:
                values = {name: float(row[name]) for name in columns}
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: bad or missing value in {row}") from None
            for name in labels:
                if not (row.get(name) or "").strip():
                    raise ValueError(f"{path}:{number}: no {name} in {row}")
                values[name] = row[name].strip()
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    return rows


def csv_header(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, newline="", encoding="utf-8") as handle:
        return [name.strip() for name in handle.readline().split(",")]


def save(figure, png, mode, csv_path):
    metadata = {
        "Software": f"tools/plots.py {mode}",
        "Description": f"generated from {os.path.basename(csv_path)}",
    }
    figure.savefig(png, dpi=DPI, metadata=metadata)
    plt.close(figure)


# frequency against VCTRL, one line a band
def plot_tuning(csv_path, png, title):
    rows = read_csv(csv_path, ["band", "vctrl_v", "freq_mhz"])
    bands = {}
    for row in rows:
        bands.setdefault(row["band"], []).append((row["vctrl_v"], row["freq_mhz"]))

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for band in sorted(bands):
        points = sorted(bands[band])
        label = f"band {int(band)}" if band == int(band) else f"band {band:g}"
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", label=label)
    for limit in OUTPUT_LIMITS_MHZ:
        axes.axhline(limit, color="black", linestyle="--", linewidth=1.0)

    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="x-small", ncol=1 if len(bands) <= 8 else 2,
                loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    save(figure, png, "tuning", csv_path)


# e[k] and VCTRL against time, one line a run
def plot_lock(csv_path, png, title):
    columns = ["k", "t_us", "e_ps", "vctrl_v"]
    has_runs = "run" in csv_header(csv_path)
    rows = read_csv(csv_path, columns, ["run"] if has_runs else [])
    runs = {}
    for row in rows:
        runs.setdefault(row.get("run", ""), []).append(row)

    figure, (error_axes, vctrl_axes) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for run, points in runs.items():
        points.sort(key=lambda row: row["t_us"])
        time = [row["t_us"] for row in points]
        label = f"{run} run" if run else None
        error_axes.plot(time, [row["e_ps"] for row in points], marker=".", markersize=3, label=label)
        vctrl_axes.plot(time, [row["vctrl_v"] for row in points], label=label)
    error_axes.axhline(0.0, color="black", linewidth=0.8)
    error_axes.set_ylabel("e[k] (ps)")
    error_axes.set_title(title)
    error_axes.grid(True, alpha=0.3)
    if has_runs:
        error_axes.legend(fontsize="small")

    vctrl_axes.set_xlabel("time (us)")
    vctrl_axes.set_ylabel("VCTRL (V)")
    vctrl_axes.grid(True, alpha=0.3)

    figure.tight_layout()
    save(figure, png, "lock", csv_path)


PLOTS = {"tuning": plot_tuning, "lock": plot_lock}


def main(argv):
    if len(argv) not in (3, 4) or argv[0] not in PLOTS:
        print(USAGE, file=sys.stderr)
        return 2
    mode, csv_path, png = argv[:3]
    title = argv[3] if len(argv) == 4 else os.path.splitext(os.path.basename(csv_path))[0]
    try:
        PLOTS[mode](csv_path, png, title)
    except ValueError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
