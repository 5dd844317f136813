"""Supply, reference and common-mode current averaged over whole conversions."""

import os
import sys
from pathlib import Path

import numpy as np

from heacal.waveforms import read_table, rising_edges

SOURCES = ("vdd", "vref", "vcm")


def average(time, current, start, stop):
    """Mean of current over [start, stop] by the trapezoid rule."""
    if not stop > start:
        raise ValueError("the window must have a positive length")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.trapezoid(i, t) / (stop - start))


def conversion_windows(time, dvalid, threshold, count, after=None):
    """The last `count` whole conversions: windows between successive rising edges of dvalid.

    With `after`, every window must start later than that time (the end of calibration).
    """
    edges = rising_edges(time, dvalid, threshold)
    if after is not None:
        edges = edges[edges > after]
    if len(edges) < count + 1:
        raise ValueError(f"{len(edges)} conversions ended, {count + 1} needed")
    edges = edges[-(count + 1):]
    return list(zip(edges[:-1], edges[1:]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "currents.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    done = rising_edges(table["time"], table["cal_done"], vdd / 2)
    if len(done) != 1:
        raise ValueError(f"cal_done rose {len(done)} times, once expected")
    print(f"calibration done at {done[0] * 1e6:.3f} us")
    windows = conversion_windows(table["time"], table["dvalid"], vdd / 2, 2, after=done[0])
    start, stop = windows[0][0], windows[-1][1]
    print(f"averaging over {len(windows)} conversions, {start * 1e6:.3f} us to {stop * 1e6:.3f} us")
    total = 0.0
    for source in SOURCES:
        # A source's branch current is negative while it delivers power
        value = -average(table["time"], table[f"i_{source}"], start, stop) * 1e6
        print(f"{source}_ua = {value:.4f}")
        total += abs(value)
    print(f"total_ua = {total:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"current: {error}", file=sys.stderr)
        sys.exit(1)
