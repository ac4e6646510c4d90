"""Whole-chip runs of the restart and interlock sweeps, on the harvest bench's deck helpers.

A run powers up the chip with a fixed trim code, drives the transducer and steps RESET_N,
TEST_FIRE or BIAS_OK, either at a fixed time or at a moment found in the run itself: the
run stops there, sets the step and goes on.
"""
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import harvest  # noqa: E402
import harvest_figures  # noqa: E402

BenchError = harvest.BenchError
RunError = harvest_figures.RunError

PERIOD_S = 10e-3
OMEGA = 2 * numpy.pi / PERIOD_S
CPZT = 20e-9
PEAK_V = 1.2
RESET_AT_S = 0.3e-3
EDGE_S = 20e-9
MAX_STEP_S = 50e-6
# Trim codes found by the harvest bench's trim search at 27 C and 3.6 V on each process
# corner; the sweeps and their CI cases use them as fixed codes.
TRIM_CODES = {"tt": 7, "slow": 2, "fast": 13}
# The drive starts after the restart hold that follows the reset.
DRIVE_AT_S = {"tt": 4.0e-3, "slow": 5.0e-3, "fast": 3.5e-3}
FLAG_RATE = 1e5
SEEN_CAP = 1e-9
SEEN_LEAK_OHM = 1e10
NODES = ["v(pzt)", "v(lx)", "v(lx_esr)", "v(xdcr)", "v(test_out)", "i(vbatp)", "i(vbat)",
         "v(xchip.s1_hold)", "v(xchip.xdrive.restart_hold)", "v(reset_n)", "v(test_fire)",
         "v(xchip.bias_ok_h)", "v(xchip.os)", "v(xchip.end_h)"]


def corner():
    name = harvest.environment("SIGNOFF_CORNER").split("_sample")[0]
    if name not in TRIM_CODES:
        raise BenchError(f"no fixed trim code for corner {name}")
    return name


def supplies():
    return (float(harvest.environment("SIGNOFF_VDD")), float(harvest.environment("SIGNOFF_VDD_AON")),
            float(harvest.environment("SIGNOFF_TEMP")))


def trim_sources(code, vaon):
    return [f"Vtrim{bit} trim{bit}_src 0 {harvest.level(value, vaon)}"
            for bit, value in enumerate(harvest.trim_bits(code))]


def drive_source(phase_deg, start_s=0.0):
    """The drive of the harvest bench's first half-cycle, 1.2 V from an empty C_PZT, with its phase
    in degrees at the start; the fixture's own drive is set to zero."""
    amplitude = OMEGA * CPZT * PEAK_V / 2
    return f"Idrive PZT xdcr sin(0 {amplitude:.6g} 100 {start_s:.9g} 0 {phase_deg:.6g})"


def level_after(vaon, time_s):
    """A B-source expression that rises from 0 to vaon over 20 ns at time_s."""
    return f"{vaon:.4g}*min(max((time-{time_s:.9g})/{EDGE_S:g},0),1)"


def window(step, width=None):
    """1 while the step is on: from v(step_at) for width seconds, or for good; 20 ns edges."""
    on = f"min(max((time-v(step_at))/{EDGE_S:g},0),1)"
    if width is None:
        return on
    off = f"min(max((time-v(step_at)-{width:.9g})/{EDGE_S:g},0),1)"
    return f"({on}-{off})"


def trigger_sources(count, node, level):
    """A flag that rises once the one-shot has pulsed count times and node has then passed level.

    The one-shot's pulses charge a bench capacitor at 0.1 V a microsecond, so each adds about
    1 V. The capacitor has 10 Gohm to ground (10 s, so it keeps its count), because a node
    with no DC path makes the operating point singular and the run then falls back to a
    transient one. The step time is a DC source that the run sets when it stops on the flag.
    """
    return [
        f"Bseen 0 seen I = (v(test_out) > 0.9) ? {FLAG_RATE * SEEN_CAP:g} : 0",
        f"Cseen seen 0 {SEEN_CAP:g}",
        f"Rseen seen 0 {SEEN_LEAK_OHM:g}",
        f"Btrigger trigger 0 V = (v(seen) > {count - 0.5:g} && v({node}) {level}) ? 1 : 0",
        "Vstep_at step_at 0 dc 1",
    ]


def bias_force(expression):
    """BIAS_OK is lh_bias's internal output, so it is forced low through 100 ohm, a bench switch
    on that node, while the expression is high."""
    return [f"Bbias_force bias_force 0 V = {expression}",
            "Sbias_ok xchip.bias_ok_h 0 bias_force 0 bias_force_switch",
            ".model bias_force_switch sw(vt=0.5 vh=0.1 ron=100 roff=1e12)"]


def triggered_control(stop_s, delay_s, name="sweep"):
    """Runs until the flag, puts the step delay_s after that moment, and goes on to stop_s.

    $& writes a vector with six digits, 50 ns at 15 ms, so the step time goes to alter as a
    vector and the trigger time is printed with twelve.
    """
    return [
        "set numdgt=12",
        "stop when v(trigger) > 0.5",
        f"tran 100n {stop_s:.9g} 0 {MAX_STEP_S:g}",
        "let trigger_time = time[length(time) - 1]",
        f"let step_time = trigger_time + {delay_s:.9g}",
        "print trigger_time",
        "alter vstep_at dc = step_time",
        "delete all",
        "resume",
        f"wrdata {name}.txt " + " ".join(NODES),
    ]


def plain_control(stop_s, name="sweep"):
    return [f"tran 100n {stop_s:.9g} 0 {MAX_STEP_S:g}", f"wrdata {name}.txt " + " ".join(NODES)]


def run(name, settings, sources, control):
    vbat, vaon, temp = supplies()
    settings = dict({"vbat_run": vbat, "vaon_run": vaon, "idrive": 0, "tshift": 0}, **settings)
    path = harvest.write_deck(name, temp, vbat, vaon, settings, sources, control)
    folder = harvest.simulate(path, [f"{name}.txt"])
    vectors = harvest_figures.load_table(folder / f"{name}.txt", NODES)
    text = (folder / f"{name}.log").read_text(errors="replace")
    return vectors, text


def logged(text, name):
    return harvest.logged_value(text, name)


def inductor_current(vectors):
    return (vectors["v(lx_esr)"] - vectors["v(lx)"]) / 5.0


def events(vectors, vaon, after):
    """One-shot pulses that start after the given time, with the charge each delivered into VBATP
    within 200 us of its end."""
    time = vectors["time"]
    rises = harvest_figures.crossings(time, vectors["v(test_out)"], vaon / 2, True)
    falls = harvest_figures.crossings(time, vectors["v(test_out)"], vaon / 2, False)
    found = []
    for began in rises[rises > after]:
        ended = falls[falls > began]
        if len(ended) == 0:
            break
        stop = min(ended[0] + 200e-6, time[-1])
        current = vectors["i(vbatp)"]
        forward = harvest_figures.integrate(time, numpy.maximum(current, 0), began, stop)
        found.append((float(began), float(ended[0]), float(forward)))
    return found


def polarity_edges(vectors, vaon, after):
    time = vectors["time"]
    edges = []
    for rising in (True, False):
        for moment in harvest_figures.crossings(time, vectors["v(xchip.s1_hold)"], vaon / 2, rising):
            if moment > after:
                edges.append((float(moment), 1 if rising else 0))
    return sorted(edges)


def lowest(vectors, column, after):
    inside = vectors["time"] > after
    if inside.sum() < 2:
        raise RunError(f"no samples of {column} after {after} s")
    return float(numpy.min(vectors[column][inside]))


def hold_end(vectors, vbat, after):
    """The last fall of the restart hold after the given time."""
    time = vectors["time"]
    falls = harvest_figures.crossings(time, vectors["v(xchip.xdrive.restart_hold)"], vbat / 2, False)
    falls = falls[falls > after]
    if len(falls) == 0:
        raise RunError(f"the restart hold did not end after {after * 1e3:.3f} ms")
    return float(falls[0])


def print_figures(results):
    for key, value in results.items():
        if isinstance(value, str):
            print(f"{key}: {value}")
        else:
            print(f"{key} = {value:.6g}")


def main(arguments):
    """'trim' prints the code that the harvest bench's trim search finds at this corner."""
    if arguments != ["trim"]:
        print(main.__doc__)
        return 2
    try:
        code, widths, _ = harvest.trim_search()
    except (BenchError, RunError) as error:
        print(f"sweeps: {error}")
        return 1
    print(f"trim_code = {code}")
    print(f"trim_width_us = {widths[code] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
