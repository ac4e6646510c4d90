#!/usr/bin/env python3
"""Harvest bench of leeharv, run by signoff as a command bench.

Usage: harvest.py PEAK_V SEQUENCER, with SEQUENCER "cosim" (lh_seq in Icarus
through d_cosim) or "gates" (its mapped kit-cell netlist).

Three ngspice runs share one netlist and seed, so they see the same instance:
the trim search at 27 C and 3.6 V, one event at the corner to size the drive,
and the measured run at the corner. d_cosim's Icarus image can run only once
in a process, which is why these are separate runs and not one deck.
"""
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import harvest_figures  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET_S = 9.93e-6
SLOT_S = 32e-6
FIRST_SLOT_S = 150e-6
OMEGA = 2 * numpy.pi * 100
CPZT = 20e-9
TSHIFT_S = 2.5e-3
RESET_AT_S = 2.4e-3
SIZING_STOP_S = 8.5e-3
STOP_S = 20.2e-3
MAX_STEP_S = 50e-6


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def header_lines(temp, vbat, vaon):
    lines = []
    with open(environment("SIGNOFF_HEADER")) as handle:
        for line in handle:
            if line.startswith((".temp", ".param vdd=", ".param vdd_aon=")):
                continue
            lines.append(line.rstrip("\n"))
    return lines + [f".temp {temp}", f".param vdd={vbat}", f".param vdd_aon={vaon}"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def level(value, vaon, start=100e-6):
    return pwl([(0, 0), (start, value * vaon)])


def kit_cells(netlists, folder):
    """The kit's standard cells that the netlists use, copied out of its large SPICE file."""
    wanted = set()
    for netlist in netlists:
        wanted |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", netlist.read_text()))
    library = pathlib.Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    blocks, current = {}, None
    with open(library) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1] if words[1] in wanted else None
                if current:
                    blocks[current] = []
            if current:
                blocks[current].append(line.rstrip("\n"))
                if words and words[0].lower() == ".ends":
                    current = None
    missing = wanted - set(blocks)
    if missing:
        raise BenchError(f"the kit has no {', '.join(sorted(missing))}")
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(line for name in sorted(blocks) for line in blocks[name]) + "\n")
    return path


def write_deck(name, sequencer, temp, vbat, vaon, settings, sources, control, tolerance=1,
               charge_tolerance=1e-16):
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    netlists = [ROOT / "spice" / "leeharv.spice"]
    if sequencer == "cosim":
        netlists.append(ROOT / "spice" / "lh_seq_cosim.spice")
    else:
        netlists.append(ROOT / "build" / "rtl" / "lh_seq.spice")
    lines = [f"leeharv harvest, {name}"]
    lines += header_lines(temp, vbat, vaon)
    lines.append(f".include {environment('SIGNOFF_NETLIST')}")
    lines.append(f".include {kit_cells(netlists, folder)}")
    lines += [f".include {netlist}" for netlist in netlists]
    if sequencer == "cosim":
        lines.append(f'.model lh_seq_vvp d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/lh_seq.vvp"]')
    lines += [f".param {key}={value:.9g}" for key, value in settings.items()]
    lines.append(f".include {ROOT}/benches/harvest_fixture.sp")
    lines += sources
    # A truncation tolerance of 1 (ngspice's own for XSPICE runs) and a charge tolerance
    # of 0.1 fC keep the steps short enough that no latch of the comparators flips within
    # one step. A latch node carries at most 70 fC, and at ngspice's default charge
    # tolerance of 10 fC the step control all but ignored it, so OFF, ARM and DONE of
    # lh_dcmp could set together in one step (doc/failures.md). The trim run holds both pins at
    # ground, so it may take the usual 7 and the default charge tolerance. KLU solves the
    # matrix of the whole chip in about half the time of ngspice's default solver.
    options = f"trtol={tolerance} xtrtol={tolerance} klu"
    if charge_tolerance is not None:
        options += f" chgtol={charge_tolerance:g}"
    lines.append(f".option {options}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option noinit"] + control + [".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(path, outputs):
    folder = path.parent
    log = folder / (path.stem + ".log")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    # The Icarus shim reports VVP running less than a tick ahead of ngspice as a
    # "time reversal" and carries on; the two times need not align exactly.
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")
              and "in Icarus Shim VPI" not in line]
    # ngspice lowercases the netlist, so an image under a path with capitals is not found,
    # and d_cosim then runs with no ports and only warns
    errors += [line.strip() for line in text.splitlines()
               if "Unable to open input file" in line or "mismatched XSPICE/co-simulator" in line]
    if status != 0 or errors:
        raise BenchError(f"ngspice failed on {path.name} (exit {status}): "
                         + "; ".join(errors[:3]) + f"; see {log}")
    for output in outputs:
        if not (folder / output).exists():
            raise BenchError(f"{path.name} wrote no {output}; see {log}")
    return folder


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def trim_search(sequencer):
    """TEST_FIRE once per code at 27 C and 3.6 V; returns the code nearest the target."""
    vaon = 1.8
    trims = [[(0, 0)] for _ in range(4)]
    test = [(0, 0)]
    for code in range(16):
        start = FIRST_SLOT_S + code * SLOT_S
        for bit, value in enumerate(trim_bits(code)):
            trims[bit] += [(start, trims[bit][-1][1]), (start + 20e-9, value * vaon)]
        test += [(start + 3e-6, 0), (start + 3e-6 + 20e-9, vaon),
                 (start + 25e-6, vaon), (start + 25e-6 + 20e-9, 0)]
    sources = [f"Vtrim{bit} trim{bit}_src 0 {pwl(points)}" for bit, points in enumerate(trims)]
    sources += [f"Vtest test_src 0 {pwl(test)}", "Vreset reset_src 0 0"]
    stop = FIRST_SLOT_S + 16 * SLOT_S
    settings = {"vbat_run": 3.6, "vaon_run": vaon, "idrive": 0, "iboost": 0, "tshift": TSHIFT_S}
    control = [f"tran 20n {stop:.6g} 0 500n", "wrdata trim.txt v(test_out)"]
    path = write_deck("trim", sequencer, 27, 3.6, vaon, settings, sources, control, tolerance=7,
                      charge_tolerance=None)
    folder = simulate(path, ["trim.txt"])
    vectors = harvest_figures.load_table(folder / "trim.txt", ["v(test_out)"])
    widths = trim_widths(vectors["time"], vectors["v(test_out)"], vaon)
    return nearest_code(widths), widths


def trim_widths(time, test_out, vaon):
    """Width of the one TEST_OUT pulse in each code's slot of the trim run."""
    rises = harvest_figures.crossings(time, test_out, vaon / 2, True)
    falls = harvest_figures.crossings(time, test_out, vaon / 2, False)
    widths = []
    for code in range(16):
        start = FIRST_SLOT_S + code * SLOT_S
        began = rises[(rises > start) & (rises < start + SLOT_S)]
        ended = falls[(falls > start) & (falls < start + SLOT_S)]
        if len(began) != 1 or len(ended) != 1 or ended[0] < began[0]:
            raise BenchError(f"TEST_OUT did not pulse once for code {code}")
        widths.append(float(ended[0] - began[0]))
    return widths


def nearest_code(widths):
    return int(numpy.argmin([abs(width - TARGET_S) for width in widths]))


def run_sources(code, vaon):
    sources = [f"Vtrim{bit} trim{bit}_src 0 {level(value, vaon)}"
               for bit, value in enumerate(trim_bits(code))]
    sources += [f"Vreset reset_src 0 {pwl([(0, 0), (RESET_AT_S, 0), (RESET_AT_S + 20e-9, vaon)])}",
                "Vtest test_src 0 0"]
    return sources


def size_drive(sequencer, code, peak, temp, vbat, vaon):
    """One event at the named peak gives the precharge that the delivery leaves on C_PZT.

    The sizing drive swings C_PZT by the named peak in its first half-cycle, as the
    measured run's drive and boost together do, so the first event of both runs is the same.
    """
    settings = {"vbat_run": vbat, "vaon_run": vaon, "idrive": OMEGA * CPZT * peak / 2,
                "iboost": 0, "tshift": TSHIFT_S}
    control = [f"tran 100n {SIZING_STOP_S:.6g} 0 {MAX_STEP_S:.6g}",
               "wrdata sizing.txt v(xdcr) v(pzt) v(test_out)"]
    path = write_deck("sizing", sequencer, temp, vbat, vaon, settings, run_sources(code, vaon), control)
    folder = simulate(path, ["sizing.txt"])
    vectors = harvest_figures.load_table(folder / "sizing.txt", ["v(xdcr)", "v(pzt)", "v(test_out)"])
    return drive_after_first_event(vectors["time"], vectors["v(xdcr)"] - vectors["v(pzt)"],
                                   vectors["v(test_out)"], vaon, peak)


def drive_after_first_event(time, transducer, test_out, vaon, peak):
    """Drive and first half-cycle boost that put every later peak at the named one.

    The event taken is the one that starts nearest the first drive peak; an
    earlier event (a restart that fired on the way up) is passed over. 30 us after
    it ends, C_PZT holds the precharge p. From there to the next peak a drive of
    amplitude I swings it by dV (1 + cos(w tau)) / 2, where dV = 2 I / (w C_PZT) and
    tau is the time since the first peak, so the next peak is p plus that swing.
    """
    first = TSHIFT_S + 5e-3
    rises = harvest_figures.crossings(time, test_out, vaon / 2, True)
    falls = harvest_figures.crossings(time, test_out, vaon / 2, False)
    near = rises[numpy.abs(rises - first) < 1e-3]
    if len(near) == 0:
        raise BenchError(f"no event within 1 ms of the first peak at {first * 1e3:.2f} ms in the sizing run")
    began = near[numpy.argmin(numpy.abs(near - first))]
    ended = falls[falls > began]
    if len(ended) == 0 or ended[0] + 30e-6 > time[-1]:
        raise BenchError("the first event of the sizing run did not end in time")
    window = (time > first - 2.5e-3) & (time < ended[0])
    first_peak = float(numpy.max(numpy.abs(transducer[window])))
    if first_peak < 0.5 * peak:
        raise BenchError(f"the first peak of the sizing run is {first_peak:.3f} V, under half of {peak} V")
    settled = ended[0] + 30e-6
    precharge = abs(float(numpy.interp(settled, time, transducer)))
    if precharge >= peak:
        raise BenchError(f"the first event left {precharge:.3f} V on C_PZT, too much to size the drive")
    swing = (peak - precharge) / ((1 + numpy.cos(OMEGA * (settled - first))) / 2)
    drive = OMEGA * CPZT * swing / 2
    return drive, OMEGA * CPZT * peak / 2 - drive, first_peak, precharge


def measured_run(sequencer, code, drive, boost, peak, temp, vbat, vaon):
    settings = {"vbat_run": vbat, "vaon_run": vaon, "idrive": drive, "iboost": boost, "tshift": TSHIFT_S}
    control = [f"tran 100n {STOP_S:.6g} 0 {MAX_STEP_S:.6g}",
               "wrdata harvest.txt " + " ".join(harvest_figures.COLUMNS)]
    path = write_deck("harvest", sequencer, temp, vbat, vaon, settings, run_sources(code, vaon), control)
    folder = simulate(path, ["harvest.txt"])
    vectors = harvest_figures.load_vectors(folder / "harvest.txt")
    setup = {"vpk": peak, "vbat": vbat, "vaon": vaon, "tshift": TSHIFT_S, "period": 10e-3, "cpzt": CPZT}
    return harvest_figures.figures(vectors, setup)


def main(arguments):
    if len(arguments) != 2 or arguments[1] not in ("cosim", "gates"):
        print(__doc__)
        return 2
    try:
        peak = float(arguments[0])
        vbat = float(environment("SIGNOFF_VDD"))
        vaon = float(environment("SIGNOFF_VDD_AON"))
        temp = float(environment("SIGNOFF_TEMP"))
        code, widths = trim_search(arguments[1])
        print(f"trim_code = {code}")
        print(f"trim_width_us = {widths[code] * 1e6:.4f}")
        drive, boost, first_peak, precharge = size_drive(arguments[1], code, peak, temp, vbat, vaon)
        print(f"sizing_peak_v = {first_peak:.4f}")
        print(f"precharge_v = {precharge:.4f}")
        print(f"drive_ua = {drive * 1e6:.4f}")
        print(f"boost_ua = {boost * 1e6:.4f}")
        results = measured_run(arguments[1], code, drive, boost, peak, temp, vbat, vaon)
    except (BenchError, harvest_figures.RunError, ValueError) as error:
        print(f"harvest: {error}")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
