#!/usr/bin/env python3
"""Interlock bench of leeharv: one case of the interlock sweep, as a signoff command bench.

Usage: interlock.py [CASE], or with no argument the case in SIGNOFF_CASE (signoff sim --at case=N).
CASE = 8 * signal + 2 * timing + event, with signal 0 RESET_N low, 1 TEST_FIRE high, 2 BIAS_OK
forced low; timing 0 for 0.5 us into the delivery, 1 to 3 for 0, 30 and 60 ns after OS falls;
event 0 for the first (positive) event and 1 for the second (negative) one. The signal stays
asserted once stepped. The figures compare the largest VBATP current after the step with the
largest inductor current there, which the diode alone would carry.

The window of vbatp_peak_ma opens 1 us before OS falls, so it also holds the discharge of LX
into VBATP when DN turns on late. vbatp_after_step_ma opens at the step instead, and
vbatp_out_peak_ma is the largest current drawn out of the battery, which a short through DN
and SN would show.
"""
import pathlib
import resource
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sweeps  # noqa: E402

SIGNALS = ["reset_n", "test_fire", "bias_ok"]
DELAYS_S = [0.5e-6, 0.0, 30e-9, 60e-9]
AFTER_S = 150e-6


def describe(case):
    if not 0 <= case < 24:
        raise sweeps.BenchError(f"no interlock case {case}")
    return SIGNALS[case // 8], DELAYS_S[(case % 8) // 2], case % 2


def case_sources(signal, event, vbat, vaon):
    corner = sweeps.corner()
    sources = sweeps.trim_sources(sweeps.TRIM_CODES[corner], vaon)
    sources.append(sweeps.drive_source(0.0, sweeps.DRIVE_AT_S[corner]))
    released = sweeps.level_after(vaon, sweeps.RESET_AT_S)
    if signal == "reset_n":
        sources += [f"Breset reset_src 0 V = {released}*(1-{sweeps.window('step')})", "Vtest test_src 0 0"]
    elif signal == "test_fire":
        sources += [f"Vreset reset_src 0 pwl(0 0 {sweeps.RESET_AT_S:.9g} 0 {sweeps.RESET_AT_S + sweeps.EDGE_S:.9g} {vaon})",
                    f"Btest test_src 0 V = {vaon:.4g}*{sweeps.window('step')}"]
    else:
        sources += [f"Vreset reset_src 0 pwl(0 0 {sweeps.RESET_AT_S:.9g} 0 {sweeps.RESET_AT_S + sweeps.EDGE_S:.9g} {vaon})",
                    "Vtest test_src 0 0"]
        sources += sweeps.bias_force(sweeps.window("step"))
    sources += sweeps.trigger_sources(event + 1, "xchip.os", f"< {vbat / 2:.4g}")
    return sources


def figures(vectors, step, trigger):
    vbat, vaon, _ = sweeps.supplies()
    time = vectors["time"]
    falls = sweeps.harvest_figures.crossings(time, vectors["v(xchip.os)"], vbat / 2, False)
    falls = falls[falls <= trigger + 1e-9]
    if len(falls) == 0:
        raise sweeps.RunError("no fall of OS before the trigger")
    inside = (time >= falls[-1] - 1e-6) & (time <= step + AFTER_S)
    if time[-1] < step + AFTER_S:
        raise sweeps.RunError(f"the run ends {(time[-1] - step) * 1e6:.1f} us after the step")
    battery = numpy.abs(vectors["i(vbatp)"][inside])
    after = (time >= step) & (time <= step + AFTER_S)
    inductor = numpy.abs(sweeps.inductor_current(vectors)[inside])
    backward = sweeps.harvest_figures.integrate(time, numpy.maximum(-vectors["i(vbatp)"], 0), falls[-1] - 1e-6,
                                                step + AFTER_S)
    results = {
        "step_after_os_ns": (step - falls[-1]) * 1e9,
        "vbatp_peak_ma": float(battery.max()) * 1e3,
        "inductor_peak_ma": float(inductor.max()) * 1e3,
        "vbatp_over_inductor": float(battery.max() / inductor.max()),
        "reverse_nc": backward * 1e9,
        "vbatp_after_step_ma": float(numpy.abs(vectors["i(vbatp)"][after]).max()) * 1e3,
        "vbatp_out_peak_ma": float(numpy.maximum(-vectors["i(vbatp)"][inside], 0).max()) * 1e3,
        "min_pzt_v": sweeps.lowest(vectors, "v(pzt)", step),
        "min_lx_v": sweeps.lowest(vectors, "v(lx)", step),
    }
    return results


def main(arguments):
    try:
        if len(arguments) > 1:
            print(__doc__)
            return 2
        case = int(float(arguments[0] if arguments else sweeps.harvest.environment("SIGNOFF_CASE")))
        signal, delay, event = describe(case)
        vbat, vaon, _ = sweeps.supplies()
        print(f"case = {case}")
        corner = sweeps.corner()
        stop = sweeps.DRIVE_AT_S[corner] + (event + 1) * sweeps.PERIOD_S / 2 + 1.0e-3
        sources = case_sources(signal, event, vbat, vaon)
        vectors, text = sweeps.run("interlock", {}, sources, sweeps.triggered_control(stop, delay, "interlock"))
        trigger = sweeps.logged(text, "trigger_time")
        results = figures(vectors, trigger + delay, trigger)
    except (sweeps.BenchError, sweeps.RunError, ValueError) as error:
        print(f"interlock: {error}")
        return 1
    sweeps.print_figures(results)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"steps = {len(vectors['time'])}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
