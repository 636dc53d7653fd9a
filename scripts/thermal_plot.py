"""Die temperature and power against time, one pair of curves per ambient temperature."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["interval", "years", "temperature_c", "static_w", "dynamic_w"]


def read_loop(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: no rows")
    try:
        return [(float(r["years"]), float(r["temperature_c"]), float(r["static_w"]) + float(r["dynamic_w"])) for r in rows]
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None


def main(argv):
    if len(argv) < 4 or len(argv) % 2:
        print("usage: python3 scripts/thermal_plot.py OUT_PNG LABEL CSV [LABEL CSV ...]", file=sys.stderr)
        return 2
    out = argv[1]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for label, path in zip(argv[2::2], argv[3::2]):
        try:
            rows = read_loop(path)
        except (OSError, ValueError) as problem:
            print(f"thermal_plot: {problem}", file=sys.stderr)
            return 1
        years = [row[0] for row in rows]
        top.plot(years, [row[1] for row in rows], label=label)
        bottom.plot(years, [row[2] for row in rows], label=label)
    top.set_ylabel("die temperature (C)")
    bottom.set_ylabel("die power (W)")
    bottom.set_xlabel("time (years)")
    bottom.set_xscale("log")
    top.legend()
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
