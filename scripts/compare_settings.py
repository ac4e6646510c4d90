#!/usr/bin/env python3
"""Compares two harvest runs of the same deck at two simulator settings.

Usage: compare_settings.py PEAK_V VBAT VAON TIGHT_FOLDER LOOSE_FOLDER

Each folder holds the harvest.txt of one run of benches/harvest.py. A looser
setting is kept only where it gives the same events and POL sequence as the
tight one, pin minima within 2 mV, and net energy within 1 % of the input
energy. Prints the differences and "same = 1" or "same = 0".
"""
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import harvest  # noqa: E402
import harvest_figures  # noqa: E402

EVENT_MATCH_S = 20e-6
PIN_MATCH_V = 2e-3
ENERGY_MATCH = 0.01


def load(folder):
    path = pathlib.Path(folder) / "harvest.txt"
    columns = list(harvest_figures.COLUMNS) + ["v(xchip.s1_hold)"]
    return harvest_figures.load_table(path, columns)


def edges(vectors, column, vaon):
    return numpy.sort(numpy.concatenate([harvest_figures.crossings(vectors["time"], vectors[column], vaon / 2, rising)
                                         for rising in (True, False)]))


def compare(tight, loose, setup):
    report = {}
    same = True
    for name, column in (("events", "v(test_out)"), ("pol", "v(xchip.s1_hold)")):
        first, second = edges(tight, column, setup["vaon"]), edges(loose, column, setup["vaon"])
        report[f"{name}_edges"] = (len(first), len(second))
        if len(first) != len(second):
            same = False
            report[f"{name}_worst_us"] = float("nan")
            continue
        worst = float(numpy.max(numpy.abs(first - second))) if len(first) else 0.0
        report[f"{name}_worst_us"] = worst * 1e6
        same &= worst <= EVENT_MATCH_S
    figures = [harvest_figures.figures(vectors, setup) for vectors in (tight, loose)]
    for pin in ("min_pzt_v", "min_lx_v"):
        difference = abs(figures[0][pin] - figures[1][pin])
        report[f"{pin}_diff_mv"] = difference * 1e3
        same &= difference <= PIN_MATCH_V
    share = abs(figures[0]["net_nj"] - figures[1]["net_nj"]) / figures[0]["input_nj"]
    report["net_diff_pct_of_input"] = 100 * share
    same &= share <= ENERGY_MATCH
    report["steps"] = (len(tight["time"]), len(loose["time"]))
    return same, report


def main(arguments):
    if len(arguments) != 5:
        print(__doc__)
        return 2
    peak, vbat, vaon = (float(value) for value in arguments[:3])
    setup = {"vpk": peak, "vbat": vbat, "vaon": vaon, "tshift": harvest.TSHIFT_S, "period": harvest.PERIOD_S,
             "cpzt": harvest.CPZT}
    same, report = compare(load(arguments[3]), load(arguments[4]), setup)
    for name, value in report.items():
        print(f"{name} = {value}")
    print(f"same = {int(same)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
