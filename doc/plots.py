"""Datasheet plots from the recorded runs."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "build" / "records"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
DECISION = re.compile(r"^comp1_delay (\w+) input=([\d.]+)m: .*\bdelay_ns=([-\d.e+]+)")


def read_csv(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path.relative_to(ROOT)} is missing: run its make target first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path.relative_to(ROOT)} holds no rows")
    return rows


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}", flush=True)


def spectrum():
    # Take the fast corner at its own supply, where the SNDR is lowest
    rows = read_csv(RECORDS / "supply" / "spec" / "model" / "fast_vdd_1.6" / "spectrum.csv")
    frequency = [float(row["frequency_hz"]) / 1e3 for row in rows]
    level = [float(row["dbfs"]) for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(frequency, level, linewidth=0.6)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_xlim(0, max(frequency))
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    save(figure, "spectrum.png")


def code_error():
    rows = read_csv(RECORDS / "linearity.csv")
    code = [int(row["code"]) for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    # The end codes have no width, so they carry no DNL
    widths = [(int(row["code"]), float(row["dnl_lsb"])) for row in rows if row["dnl_lsb"]]
    upper.plot(*zip(*widths), linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(code, [float(row["inl_lsb"]) for row in rows], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    lower.set_xlim(0, 1023)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, "code_error.png")


def supply():
    rows = read_csv(RECORDS / "supply.csv")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        points = sorted((float(row["vdd_v"]), float(row["sndr_db"])) for row in rows
                        if row["corner"] == corner and row["status"] == "ran")
        if not points:
            raise ValueError(f"supply.csv has no {corner} rows")
        axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhline(56, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, "sndr_supply.png")


def decision():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        path = RECORDS / f"decision_{corner}.txt"
        if not path.is_file():
            raise FileNotFoundError(f"{path.relative_to(ROOT)} is missing: run make decision")
        points = sorted((float(match.group(2)), float(match.group(3)))
                        for match in map(DECISION.match, path.read_text().splitlines()) if match)
        if len(points) < 3:
            raise ValueError(f"{path.relative_to(ROOT)} gives fewer than three decision times")
        axes.semilogx(*zip(*points), marker="o", label=corner)
    axes.axhline(15, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Differential input (mV)")
    axes.set_ylabel("Decision time (ns)")
    axes.legend()
    axes.grid(alpha=0.3, which="both")
    save(figure, "comp1_decision.png")


def main():
    for plot in (spectrum, code_error, supply, decision):
        plot()


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
