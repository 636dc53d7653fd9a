"""Kit error histograms of each arc class, from signoff's reference CSV and our disable rows."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CLASSES = ["combinational unate", "non-unate", "enable", "disable", "clock to output", "clear or preset"]
FIGURES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]


def read_rows(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: no rows")
    for number, row in enumerate(rows, start=2):
        if row["table"] not in FIGURES:
            raise ValueError(f"{path} line {number}: unknown table {row['table']!r}")
        try:
            row["own"] = float(row["own_ps"])
            row["kit"] = float(row["kit_ps"])
        except (TypeError, ValueError):
            raise ValueError(f"{path} line {number}: own_ps or kit_ps is not a number") from None
        if row["kit"] == 0:
            raise ValueError(f"{path} line {number}: kit value is zero")
    return rows


def arc_class(row, unate_arcs):
    """An arc with a group without when is unate; its when groups are left to that group."""
    if row["timing_type"] == "three_state_enable":
        return "enable"
    if row["timing_type"] == "three_state_disable":
        return "disable"
    if row["timing_type"] in ("rising_edge", "falling_edge"):
        return "clock to output"
    if row["timing_type"] in ("clear", "preset"):
        return "clear or preset"
    base = (row["cell"], row["arc"].split("@")[0])
    if base in unate_arcs:
        return "combinational unate" if "@" not in row["arc"] else None
    return "non-unate"


def errors_by_class(rows):
    unate_arcs = {(row["cell"], row["arc"]) for row in rows if "@" not in row["arc"]}
    errors = {(name, figure): [] for name in CLASSES for figure in ("delay", "slew")}
    for row in rows:
        name = arc_class(row, unate_arcs)
        if name is None:
            continue
        errors[(name, FIGURES[row["table"]])].append(100.0 * abs(row["own"] - row["kit"]) / abs(row["kit"]))
    return errors


def main(argv):
    if len(argv) < 3:
        print("usage: python3 scripts/histograms.py REFERENCE_CSV [CSV ...] OUT_FOLDER", file=sys.stderr)
        return 2
    sources, folder = argv[1:-1], argv[-1]
    source = ", ".join(sources)
    rows = []
    try:
        for path in sources:
            rows.extend(read_rows(path))
    except (OSError, ValueError) as problem:
        print(f"histograms: {problem}", file=sys.stderr)
        return 1
    os.makedirs(folder, exist_ok=True)
    lines = ["class,figure,entries,median_pct"]
    for (name, figure), values in errors_by_class(rows).items():
        if not values:
            lines.append(f"{name},{figure},0,none")
            print(f"{name} {figure}: no entries in {source}")
            continue
        median = float(np.median(values))
        lines.append(f"{name},{figure},{len(values)},{median:.4f}")
        print(f"{name} {figure}: {len(values)} entries, median {median:.2f}%")
        plt.figure(figsize=(6, 4))
        plt.hist(values, bins=40)
        plt.axvline(median, color="black", linestyle="--")
        plt.xlabel("error against the kit's table (%)")
        plt.ylabel("entries")
        plt.title(f"{name} {figure}, median {median:.2f}%")
        plt.tight_layout()
        plt.savefig(os.path.join(folder, f"{name.replace(' ', '_')}_{figure}.png"))
        plt.close()
    with open(os.path.join(folder, "medians.csv"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
