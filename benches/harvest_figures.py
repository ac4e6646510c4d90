"""Figures of a harvest run, from the vectors that benches/harvest.py has ngspice write.

A run that cannot be judged (missing data, a peak more than 2 % from the named
one, an event that never ends) raises RunError.
"""
import numpy

COLUMNS = ["v(pzt)", "v(lx)", "v(xdcr)", "v(test_out)", "i(vbatp)", "i(vbat)", "i(vaon)"]
PEAK_TOLERANCE = 0.02
START_WINDOW = 0.5e-3
# an event's battery-side energy is taken from just before the one-shot to the end of the
# DONE window after it
EVENT_BEFORE = 5e-6
EVENT_AFTER = 60e-6


class RunError(Exception):
    pass


def load_vectors(path):
    return load_table(path, COLUMNS)


def load_table(path, columns):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"cannot read {path}: {error}")
    if not header or header[0] != "time":
        raise RunError(f"{path} has no header line starting with time")
    missing = [name for name in columns if name not in header]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    if rows.shape[0] < 10 or rows.shape[1] != len(header):
        raise RunError(f"{path} holds {rows.shape[0]} rows of {rows.shape[1]} columns")
    vectors = {name: rows[:, index] for index, name in enumerate(header)}
    if numpy.any(numpy.diff(vectors["time"]) < 0):
        raise RunError(f"{path}: time is not monotonic")
    return vectors


def integrate(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise RunError(f"no samples between {start} and {stop} s")
    return numpy.trapezoid(values[inside], time[inside])


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    low, high = values[index], values[index + 1]
    share = (level - low) / (high - low)
    return time[index] + share * (time[index + 1] - time[index])


def peak_times(setup, end):
    """Peaks in time are the zero crossings of the drive current."""
    half = setup["period"] / 2
    times = []
    moment = setup["tshift"] + half
    while moment + half / 2 <= end:
        times.append(moment)
        moment += half
    if len(times) < 3:
        raise RunError(f"the run ends at {end} s, before three peaks")
    return times


def measured_window(setup):
    """One period in the steady state, holding the events of the second and third peaks."""
    start = setup["tshift"] + setup["period"] / 2 + setup["period"] / 4
    return start, start + setup["period"]


def events(vectors, setup, moments):
    """For each peak, the TEST_OUT pulse that starts nearest to it, or None when none starts
    within the start window on either side."""
    level = setup["vaon"] / 2
    rises = crossings(vectors["time"], vectors["v(test_out)"], level, rising=True)
    falls = crossings(vectors["time"], vectors["v(test_out)"], level, rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise RunError("TEST_OUT never pulsed")
    found = []
    for moment in moments:
        distance = numpy.abs(rises - moment)
        nearest = int(numpy.argmin(distance))
        if distance[nearest] > START_WINDOW:
            found.append((float(distance[nearest]), None, None))
            continue
        began = rises[nearest]
        later = falls[falls > began]
        if len(later) == 0:
            raise RunError(f"the event at {began} s never ended")
        found.append((float(distance[nearest]), float(began), float(later[0])))
    return found, falls


def figures(vectors, setup):
    time = vectors["time"]
    transducer = vectors["v(xdcr)"] - vectors["v(pzt)"]
    half = setup["period"] / 2
    moments = peak_times(setup, time[-1])

    peaks = []
    for moment in moments:
        inside = (time >= moment - half / 2) & (time <= moment + half / 2)
        peaks.append(float(numpy.max(numpy.abs(transducer[inside]))))

    results = {f"peak{index}_v": value for index, value in enumerate(peaks)}
    outside = [value for value in peaks[1:] if abs(value / setup["vpk"] - 1) > PEAK_TOLERANCE]
    if outside:
        raise RunError(f"peaks {', '.join(f'{value:.4f}' for value in outside)} V are more than "
                       f"2 % from {setup['vpk']} V")

    start, stop = measured_window(setup)
    if stop > time[-1]:
        raise RunError(f"the run ends at {time[-1]} s, before the measured period ends at {stop} s")
    battery = setup["vbat"] * (vectors["i(vbatp)"] + vectors["i(vbat)"])
    power = battery + setup["vaon"] * vectors["i(vaon)"]
    net = integrate(time, power, start, stop)
    supplied = sum(0.5 * setup["cpzt"] * value ** 2 for value in peaks[1:3])
    results["net_nj"] = net * 1e9
    results["input_nj"] = supplied * 1e9
    results["eff_pct"] = 100 * net / supplied

    # every peak counts, the first after reset included
    found, falls = events(vectors, setup, moments)
    delays, missed, residuals, reverse = [], 0, [], []
    for index, (distance, began, ended) in enumerate(found):
        delays.append(distance)
        if began is None:
            missed += 1
            continue
        value = numpy.interp(ended, time, transducer)
        residuals.append(abs(value) / peaks[index])
        current = vectors["i(vbatp)"]
        forward = integrate(time, numpy.maximum(current, 0), began, ended + 200e-6)
        backward = integrate(time, numpy.maximum(-current, 0), began, ended + 200e-6)
        if forward <= 0:
            raise RunError(f"the event at {began} s delivered no charge")
        reverse.append(backward / forward)
    results["start_delay_ms"] = max(delays) * 1e3
    results["restart_delay_ms"] = delays[0] * 1e3
    results["missed"] = missed
    results["residual_pct"] = 100 * max(residuals) if residuals else float("nan")
    results["reverse_pct"] = 100 * max(reverse) if reverse else float("nan")

    # battery-side energy drawn through VBAT, in each event and between them
    drawn = -setup["vbat"] * vectors["i(vbat)"]
    inside = numpy.zeros(len(time), dtype=bool)
    for index, (_, began, ended) in enumerate(found):
        if began is None:
            continue
        low, high = began - EVENT_BEFORE, ended + EVENT_AFTER
        results[f"event{index}_vbat_nj"] = integrate(time, drawn, low, high) * 1e9
        inside |= (time >= low) & (time <= high)
    window = (time >= start) & (time <= stop)
    between = numpy.where(inside, 0.0, drawn)
    results["between_vbat_nj"] = integrate(time[window], between[window], start, stop) * 1e9

    after = time > falls[0]
    results["min_pzt_v"] = float(numpy.min(vectors["v(pzt)"][after]))
    results["min_lx_v"] = float(numpy.min(vectors["v(lx)"][after]))
    return results


def phase_steps(vectors, setup):
    """Accepted time points of the run in each phase, to see where its steps go."""
    time = vectors["time"]
    moments = peak_times(setup, time[-1])
    found, _ = events(vectors, setup, moments)
    steps = {"steps_before_drive": int(numpy.sum(time < setup["tshift"]))}
    first = next((began for _, began, _ in found if began is not None), time[-1])
    steps["steps_drive_to_event"] = int(numpy.sum((time >= setup["tshift"]) & (time < first)))
    spans = {"energize": (0.0, None), "deliver": (None, 2e-6), "release": (2e-6, 15e-6),
             "done_window": (15e-6, EVENT_AFTER)}
    totals = dict.fromkeys(spans, 0)
    for _, began, ended in found:
        if began is None:
            continue
        for name, (low, high) in spans.items():
            start = began if low == 0.0 and high is None else ended + (low or 0.0)
            stop = ended if high is None else ended + high
            totals[name] += int(numpy.sum((time >= start) & (time < stop)))
    for name, count in totals.items():
        steps[f"steps_{name}"] = count
    steps["steps_between"] = len(time) - sum(steps.values())
    return steps
