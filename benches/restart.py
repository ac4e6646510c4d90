#!/usr/bin/env python3
"""Restart bench of leeharv: one case of the restart sweep, as a signoff command bench.

Usage: restart.py [CASE], or with no argument the case in SIGNOFF_CASE (signoff sim --at case=N).

    0 to 7     RESET_N released at drive phase 45 * CASE degrees
    8 to 15    TEST_FIRE released at drive phase 45 * (CASE - 8) degrees
    16, 17     RESET_N, TEST_FIRE released so that the hold ends as the free pin's wrong half starts
    18 to 20   RESET_N low for 5, 20 or 100 us, 1 us into the release of the first event
"""
import os
import pathlib
import resource
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sweeps  # noqa: E402

RELEASE_AT_S = 1.0e-3
WATCH_S = 1.5 * sweeps.PERIOD_S
# restart hold of the drive bench at each corner, to place the wrong half
HOLD_S = {"tt": 2.91e-3, "slow": 3.51e-3, "fast": 2.32e-3}
RESET_WIDTHS_S = [5e-6, 20e-6, 100e-6]
DELIVERED_C = 0.3e-9


def describe(case):
    if 0 <= case < 8:
        return "reset_n", 45.0 * case, None
    if 8 <= case < 16:
        return "test_fire", 45.0 * (case - 8), None
    if case == 16:
        return "reset_n", None, None
    if case == 17:
        return "test_fire", None, None
    if 18 <= case < 21:
        return "reset_n", None, RESET_WIDTHS_S[case - 18]
    raise sweeps.BenchError(f"no restart case {case}")


def release_case(case, signal, phase, name):
    vbat, vaon, _ = sweeps.supplies()
    corner = sweeps.corner()
    code = sweeps.TRIM_CODES[corner]
    if phase is None:
        # drive phase 180 degrees, the start of the free pin's negative half, where the hold ends
        ends = RELEASE_AT_S + HOLD_S[corner]
        start_phase = 180.0 - 360.0 * ends / sweeps.PERIOD_S
    else:
        start_phase = phase - 360.0 * RELEASE_AT_S / sweeps.PERIOD_S
    sources = sweeps.trim_sources(code, vaon) + [sweeps.drive_source(start_phase % 360.0)]
    if signal == "reset_n":
        sources += [f"Vreset reset_src 0 pwl(0 0 {RELEASE_AT_S:.9g} 0 {RELEASE_AT_S + sweeps.EDGE_S:.9g} {vaon})",
                    "Vtest test_src 0 0"]
    else:
        sources += [f"Vreset reset_src 0 pwl(0 0 {sweeps.RESET_AT_S:.9g} 0 {sweeps.RESET_AT_S + sweeps.EDGE_S:.9g} {vaon})",
                    f"Vtest test_src 0 pwl(0 0 100u {vaon} {RELEASE_AT_S:.9g} {vaon} {RELEASE_AT_S + sweeps.EDGE_S:.9g} 0)"]
    stop = RELEASE_AT_S + WATCH_S + 0.5e-3
    vectors, _ = sweeps.run(name, {}, sources, sweeps.plain_control(stop, name))
    return vectors, RELEASE_AT_S, RELEASE_AT_S, start_phase


def reset_in_release_case(width, name):
    vbat, vaon, _ = sweeps.supplies()
    corner = sweeps.corner()
    code = sweeps.TRIM_CODES[corner]
    drive_at = sweeps.DRIVE_AT_S[corner]
    sources = sweeps.trim_sources(code, vaon) + [sweeps.drive_source(0.0, drive_at)]
    sources += [f"Breset reset_src 0 V = {sweeps.level_after(vaon, sweeps.RESET_AT_S)}*(1-{sweeps.window('step', width)})",
                "Vtest test_src 0 0"]
    sources += sweeps.trigger_sources(1, "xchip.end_h", f"> {vbat / 2:.4g}")
    stop = drive_at + sweeps.PERIOD_S / 2 + 1e-3 + WATCH_S + 0.5e-3
    vectors, text = sweeps.run(name, {}, sources, sweeps.triggered_control(stop, 1e-6, name))
    step = sweeps.logged(text, "trigger_time") + 1e-6
    early = sweeps.hold_end(vectors, vbat, 0.0)
    if early > drive_at:
        raise sweeps.BenchError(f"the first restart hold ended at {early * 1e3:.3f} ms, after the drive started")
    return vectors, step, step + width, None


def figures(vectors, signal_at, released_at, start_phase):
    vbat, vaon, _ = sweeps.supplies()
    results = {}
    ended = sweeps.hold_end(vectors, vbat, signal_at)
    results["hold_ms"] = (ended - released_at) * 1e3
    if start_phase is not None:
        results["release_phase_deg"] = (start_phase + 360.0 * ended / sweeps.PERIOD_S) % 360.0
    found = sweeps.events(vectors, vaon, released_at)
    delivered = [began for began, _, charge in found if charge > DELIVERED_C]
    if delivered:
        results["first_delivery_periods"] = (delivered[0] - released_at) / sweeps.PERIOD_S
    else:
        results["first_delivery_periods"] = float("inf")
    results["events"] = len(found)
    results["empty_events"] = sum(1 for _, _, charge in found if charge <= DELIVERED_C)
    results["min_pzt_v"] = sweeps.lowest(vectors, "v(pzt)", signal_at)
    results["min_lx_v"] = sweeps.lowest(vectors, "v(lx)", signal_at)
    edges = sweeps.polarity_edges(vectors, vaon, signal_at)
    results["pol_edges"] = len(edges)
    results["pol_sequence"] = " ".join(f"{level}@{moment * 1e3:.3f}ms" for moment, level in edges) or "none"
    results["event_times"] = " ".join(f"{began * 1e3:.3f}ms/{charge * 1e9:.2f}nC" for began, _, charge in found) or "none"
    return results


def main(arguments):
    try:
        if len(arguments) > 1:
            print(__doc__)
            return 2
        case = int(float(arguments[0] if arguments else sweeps.harvest.environment("SIGNOFF_CASE")))
        signal, phase, width = describe(case)
        print(f"case = {case}")
        if width is None:
            vectors, signal_at, released_at, start_phase = release_case(case, signal, phase, "restart")
        else:
            vectors, signal_at, released_at, start_phase = reset_in_release_case(width, "restart")
        results = figures(vectors, signal_at, released_at, start_phase)
    except (sweeps.BenchError, sweeps.RunError, ValueError) as error:
        print(f"restart: {error}")
        return 1
    sweeps.print_figures(results)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"steps = {len(vectors['time'])}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
