#!/usr/bin/env python3
"""Harvest bench of leeharv, run by signoff as a command bench.

Usage: harvest.py PEAK_V [replay]

Two ngspice runs share one netlist and seed, so they see the same instance:
the trim search at 27 C and 3.6 V, and the run at the corner, which stops
after its first event to size the drive and then goes on. With "replay", the
sequencer inputs recorded in that run are played into its mapped kit-cell
netlist alone, whose 1.8 V energy is counted in the net.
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
PERIOD_S = 10e-3
CPZT = 20e-9
RESET_AT_S = 0.3e-3
# The restart hold keeps both switches on after BIAS_OK and RESET_N, and the drive must start
# after it. It now ends 2.7 to 4.7 ms into the run at every corner and on the slow seeds; the drive starts at
# 5.6 ms, as in the drive bench, which the hold's earlier design needed at slow and 4.5 V.
TSHIFT_S = 5.6e-3
FIRST_PEAK_S = TSHIFT_S + PERIOD_S / 2
SIZING_AT_S = FIRST_PEAK_S + 0.8e-3
STOP_S = FIRST_PEAK_S + 1.25 * PERIOD_S + 50e-6
MAX_STEP_S = 50e-6
HOLD_NODE = "v(xchip.xdrive.restart_hold)"
SEQUENCER_INPUTS = ["pk", "end", "bias_ok", "reset_n", "test_fire"]
SEQUENCER_OUTPUTS = ["s1_hold", "sn_hold", "fire", "armed", "restart"]
REPLAY_MAX_STEP_S = 50e-6
REPLAY_EDGE_S = 5e-9
REPLAY_MATCH_S = 0.2e-6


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


def kit_cells(netlists, folder, name="kit_cells.spice"):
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
    path = folder / name
    path.write_text("\n".join(line for cell in sorted(blocks) for line in blocks[cell]) + "\n")
    return path


def write_deck(name, temp, vbat, vaon, settings, sources, control, tolerance=1, charge_tolerance=1e-16):
    """A whole-chip deck with lh_seq in Icarus through d_cosim."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    netlists = [ROOT / "spice" / "leeharv.spice", ROOT / "spice" / "lh_seq_cosim.spice"]
    lines = [f"leeharv harvest, {name}"]
    lines += header_lines(temp, vbat, vaon)
    lines.append(f".include {environment('SIGNOFF_NETLIST')}")
    lines.append(f".include {kit_cells(netlists, folder)}")
    lines += [f".include {netlist}" for netlist in netlists]
    lines.append(f'.model lh_seq_vvp d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/lh_seq.vvp"]')
    lines += [f".param {key}={value:.9g}" for key, value in settings.items()]
    lines.append(f".include {ROOT}/benches/harvest_fixture.sp")
    lines += sources
    # A truncation tolerance of 1 (ngspice's own for XSPICE runs) and a charge tolerance
    # of 0.1 fC keep the steps short enough that no latch of the comparators flips within
    # one step (see "Whole-chip harvest at 1.2 V not repeatable" in the design failures).
    # The first plain-Newton attempt at the operating point runs away on res_xhigh_po's
    # body resistor, so it is skipped (noopiter). KLU solves the whole chip in about half
    # the time of ngspice's default solver.
    options = f"trtol={tolerance} xtrtol={tolerance} klu noopiter"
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
    # and d_cosim then runs with no ports and only warns. An operating point that falls
    # back to a transient one leaves latches wherever the ramp put them.
    errors += [line.strip() for line in text.splitlines()
               if "Unable to open input file" in line or "mismatched XSPICE/co-simulator" in line
               or "Transient op started" in line]
    if status != 0 or errors:
        raise BenchError(f"ngspice failed on {path.name} (exit {status}): "
                         + "; ".join(errors[:3]) + f"; see {log}")
    for output in outputs:
        if not (folder / output).exists():
            raise BenchError(f"{path.name} wrote no {output}; see {log}")
    return folder


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def trim_search():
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
    settings = {"vbat_run": 3.6, "vaon_run": vaon, "idrive": 0, "tshift": TSHIFT_S}
    control = [f"tran 20n {stop:.6g} 0 500n", "wrdata trim.txt v(test_out)"]
    # A truncation tolerance of 3 is the loosest at which no width moved by 0.2 % when
    # every tolerance was halved; at 7 they moved by up to 0.4 % (design failures).
    path = write_deck("trim", 27, 3.6, vaon, settings, sources, control, tolerance=3,
                      charge_tolerance=None)
    folder = simulate(path, ["trim.txt"])
    vectors = harvest_figures.load_table(folder / "trim.txt", ["v(test_out)"])
    widths = trim_widths(vectors["time"], vectors["v(test_out)"], vaon)
    return nearest_code(widths), widths, len(vectors["time"])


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


def sizing_control(peak, vaon):
    """Control lines that stop after the first event and set the drive for the later peaks.

    The drive of amplitude I0 = w C Vpeak / 2 swings C_PZT from empty to the named
    peak in the first half-cycle. At the stop, a phase theta after the first peak,
    C_PZT holds p with its sign (the first peak is positive): the precharge that the
    event left, less what the drive has swung since. From there a drive
    of amplitude I swings it by -I (1 + cos theta) / (w C) to the next peak, which
    must reach -Vpeak: I = w C (Vpeak + p) / (1 + cos theta).
    """
    theta = OMEGA * (SIZING_AT_S - FIRST_PEAK_S)
    return [
        f"meas tran event_end when v(test_out)={vaon / 2:.4g} fall=last from={FIRST_PEAK_S - 0.6e-3:.6g}",
        "let settled_at = event_end + 30u",
        "let transducer = v(xdcr) - v(pzt)",
        "meas tran precharge find transducer at=$&settled_at",
        "let last = length(time) - 1",
        "let stop_voltage = v(xdcr)[last] - v(pzt)[last]",
        "let stop_time = time[last]",
        f"let drive = {OMEGA * CPZT:.9g} * ({peak:.6g} + stop_voltage) / (1 + cos({theta:.9g}))",
        "echo \"sizing_time = $&stop_time\"",
        "echo \"sizing_event_end = $&event_end\"",
        "echo \"sizing_precharge = $&precharge\"",
        "echo \"sizing_stop_voltage = $&stop_voltage\"",
        "echo \"sizing_drive = $&drive\"",
        f"alter @ipzt[sin] = [ 0 $&drive 100 {TSHIFT_S:.9g} ]",
        "delete all",
        "resume",
    ]


def logged_value(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the run log holds {len(found)} lines of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the run log's {name} is {found[0]}")


def chip_run(code, peak, temp, vbat, vaon, replay):
    settings = {"vbat_run": vbat, "vaon_run": vaon, "idrive": OMEGA * CPZT * peak / 2, "tshift": TSHIFT_S}
    columns = list(harvest_figures.COLUMNS) + [HOLD_NODE, "v(xchip.s1_hold)"]
    if replay:
        columns += [f"v(xchip.{name})" for name in SEQUENCER_INPUTS[:3] + SEQUENCER_OUTPUTS[1:]]
        columns += ["v(reset_n)", "v(test_fire)", "v(vdd)", "i(v.xchip.xsequencer.vbridge)"]
    control = [f"stop when time > {SIZING_AT_S:.9g}",
               f"tran 100n {STOP_S:.9g} 0 {MAX_STEP_S:.6g}"]
    control += sizing_control(peak, vaon)
    control.append("wrdata harvest.txt " + " ".join(columns))
    path = write_deck("harvest", temp, vbat, vaon, settings, run_sources(code, vaon), control)
    folder = simulate(path, ["harvest.txt"])
    text = (folder / "harvest.log").read_text(errors="replace")
    sizing = {name: logged_value(text, f"sizing_{name}") for name in ("time", "event_end", "precharge", "stop_voltage", "drive")}
    if not FIRST_PEAK_S - 0.6e-3 < sizing["event_end"] < SIZING_AT_S - 20e-6:
        raise BenchError(f"the first event ended at {sizing['event_end'] * 1e3:.4f} ms, outside the sizing "
                         f"window around the first peak at {FIRST_PEAK_S * 1e3:.2f} ms")
    if sizing["drive"] <= 0:
        raise BenchError(f"the sizing gave a drive of {sizing['drive']:.4g} A")
    return harvest_figures.load_table(folder / "harvest.txt", columns), sizing


def hold_over(vectors, vbat):
    """The restart hold must have ended when the drive starts."""
    held = float(numpy.interp(TSHIFT_S, vectors["time"], vectors[HOLD_NODE]))
    if held > vbat / 2:
        raise BenchError(f"the restart hold is still on ({held:.3f} V) when the drive starts at "
                         f"{TSHIFT_S * 1e3:.2f} ms")
    high = vectors["time"][vectors[HOLD_NODE] > vbat / 2]
    return float(high[-1]) if len(high) else float("nan")


def replay_sources(vectors, vaon):
    """Recorded sequencer inputs as sources. Each edge is placed where d_cosim's bridge saw
    it, at the first recorded point past mid-rail, because a long simulator step across an
    edge would otherwise become a slow ramp. The edges take lh_lsdn's few nanoseconds."""
    nodes = {"pk": "v(xchip.pk)", "end": "v(xchip.end)", "bias_ok": "v(xchip.bias_ok)",
             "reset_n": "v(reset_n)", "test_fire": "v(test_fire)"}
    time = vectors["time"]
    lines = []
    for name, column in nodes.items():
        high = vectors[column] > vaon / 2
        points = [(0.0, vaon if high[0] else 0.0)]
        for index in numpy.nonzero(high[1:] != high[:-1])[0]:
            seen = float(time[index + 1])
            start = max(seen - REPLAY_EDGE_S / 2, points[-1][0] + 1e-12)
            level = vaon if high[index + 1] else 0.0
            points += [(start, vaon - level), (start + REPLAY_EDGE_S, level)]
        points.append((max(float(time[-1]), points[-1][0] + 1e-12), points[-1][1]))
        lines.append(f"V{name} {name} 0 {pwl(points)}")
    return lines


def replay(vectors, temp, vbat, vaon, window):
    """The mapped sequencer alone, driven by the inputs it saw in the chip."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    mapped = ROOT / "build" / "rtl" / "lh_seq.spice"
    lines = ["leeharv harvest, sequencer replay"]
    lines += header_lines(temp, vbat, vaon)
    lines.append(f".include {environment('SIGNOFF_NETLIST')}")
    lines.append(f".include {kit_cells([mapped, ROOT / 'spice' / 'leeharv.spice'], folder, 'replay_cells.spice')}")
    lines.append(f".include {mapped}")
    lines += [
        # 1.8 V rail as in the chip, the sequencer's own share measured by Vseq
        f"Vaon rail 0 pwl(0 0 100u {vaon})",
        "Raon rail vdd 10",
        "Vseq vdd vdd_seq 0",
        f"Vbattery vbat 0 pwl(0 0 100u {vbat})",
        "Xsequencer pk end bias_ok reset_n test_fire s1_hold sn_hold fire armed restart vdd_seq 0 lh_seq",
        # next stages as in the chip, on the rail but outside Vseq
        "Xinv_s1 s1_hold 0 0 vdd vdd s1_release sky130_fd_sc_hd__inv_1",
        "Xinv_sn sn_hold 0 0 vdd vdd sn_release sky130_fd_sc_hd__inv_1",
        "Xup_fire fire fire_h fire_b vdd vbat 0 lh_lsup",
        "Xup_armed armed armed_h armed_b vdd vbat 0 lh_lsup",
        "Xup_restart restart restart_h restart_b vdd vbat 0 lh_lsup",
    ]
    lines += replay_sources(vectors, vaon)
    stop = float(vectors["time"][-1])
    # With ngspice's own tolerances the kit flops' latches flipped in the first short step
    # after a long one, with their clocks quiet; they held at these (design failures).
    lines += [".option noopiter trtol=1 reltol=1e-4", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option noinit", f"tran 10n {stop:.9g} 0 {REPLAY_MAX_STEP_S:.6g}",
              "wrdata replay.txt v(vdd) i(vseq) " + " ".join(f"v({name})" for name in SEQUENCER_OUTPUTS),
              ".endc", ".end"]
    path = folder / "replay.sp"
    path.write_text("\n".join(lines) + "\n")
    simulate(path, ["replay.txt"])
    columns = ["v(vdd)", "i(vseq)"] + [f"v({name})" for name in SEQUENCER_OUTPUTS]
    played = harvest_figures.load_table(folder / "replay.txt", columns)
    outputs_differ(vectors, played, vaon)
    energy = harvest_figures.integrate(played["time"], played["v(vdd)"] * played["i(vseq)"], *window)
    return energy, len(played["time"])


def outputs_differ(chip, played, vaon, tolerance=REPLAY_MATCH_S):
    """Every output edge of the replay must match one of d_cosim's, in order and within the tolerance."""
    for name in SEQUENCER_OUTPUTS:
        for rising in (True, False):
            want = harvest_figures.crossings(chip["time"], chip[f"v(xchip.{name})"], vaon / 2, rising)
            got = harvest_figures.crossings(played["time"], played[f"v({name})"], vaon / 2, rising)
            edge = "rising" if rising else "falling"
            if len(want) != len(got):
                raise BenchError(f"the replayed sequencer gave {len(got)} {edge} edges of {name}, "
                                 f"d_cosim {len(want)}")
            if len(want) and numpy.max(numpy.abs(want - got)) > tolerance:
                worst = int(numpy.argmax(numpy.abs(want - got)))
                raise BenchError(f"the replayed {edge} edge of {name} came at {got[worst] * 1e3:.5f} ms, "
                                 f"d_cosim's at {want[worst] * 1e3:.5f} ms")


def main(arguments):
    if len(arguments) not in (1, 2) or (len(arguments) == 2 and arguments[1] != "replay"):
        print(__doc__)
        return 2
    replaying = len(arguments) == 2
    try:
        peak = float(arguments[0])
        vbat = float(environment("SIGNOFF_VDD"))
        vaon = float(environment("SIGNOFF_VDD_AON"))
        temp = float(environment("SIGNOFF_TEMP"))
        code, widths, trim_steps = trim_search()
        print(f"trim_code = {code}")
        print(f"trim_width_us = {widths[code] * 1e6:.4f}")
        vectors, sizing = chip_run(code, peak, temp, vbat, vaon, replaying)
        hold_end = hold_over(vectors, vbat)
        print(f"hold_end_ms = {hold_end * 1e3:.4f}")
        print(f"sizing_precharge_v = {sizing['precharge']:.5f}")
        print(f"drive_ua = {sizing['drive'] * 1e6:.4f}")
        setup = {"vpk": peak, "vbat": vbat, "vaon": vaon, "tshift": TSHIFT_S, "period": PERIOD_S, "cpzt": CPZT}
        results = harvest_figures.figures(vectors, setup)
        results["pol_edges"] = sum(len(harvest_figures.crossings(vectors["time"], vectors["v(xchip.s1_hold)"],
                                                                 vaon / 2, rising)) for rising in (True, False))
        steps = {"trim_steps": trim_steps, "run_steps": len(vectors["time"])}
        steps.update(harvest_figures.phase_steps(vectors, setup))
        if replaying:
            window = harvest_figures.measured_window(setup)
            seq_energy, steps["replay_steps"] = replay(vectors, temp, vbat, vaon, window)
            bridge = harvest_figures.integrate(vectors["time"], vectors["v(vdd)"]
                                               * vectors["i(v.xchip.xsequencer.vbridge)"], *window)
            results["seq_vdd_nj"] = seq_energy * 1e9
            results["bridge_vdd_nj"] = bridge * 1e9
            results["net_nj"] += (bridge - seq_energy) * 1e9
            results["eff_pct"] = 100 * results["net_nj"] / results["input_nj"]
    except (BenchError, harvest_figures.RunError, ValueError) as error:
        print(f"harvest: {error}")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for name, value in steps.items():
        print(f"{name} = {value}")
    print(f"steps = {steps['trim_steps'] + steps['run_steps'] + steps.get('replay_steps', 0)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
