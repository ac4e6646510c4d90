"""Figures of a harvest run, from the vectors that benches/harvest.py has ngspice write.

A run that cannot be judged (missing data, a peak more than 2 % from the named
one, an event that never ends) raises RunError.
"""
import numpy

COLUMNS = ["v(pzt)", "v(lx)", "v(xdcr)", "v(test_out)", "i(vbatp)", "i(vbat)", "i(vaon)"]
PEAK_TOLERANCE = 0.02
START_WINDOW = 0.5e-3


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


def figures(vectors, setup):
    time = vectors["time"]
    transducer = vectors["v(xdcr)"] - vectors["v(pzt)"]
    half = setup["period"] / 2
    end = time[-1]

    # peaks in time are the zero crossings of the drive current
    peak_times = []
    moment = setup["tshift"] + half
    while moment + half / 2 <= end:
        peak_times.append(moment)
        moment += half
    if len(peak_times) < 3:
        raise RunError(f"the run ends at {end} s, before three peaks")

    peaks = []
    for moment in peak_times:
        inside = (time >= moment - half / 2) & (time <= moment + half / 2)
        peaks.append(float(numpy.max(numpy.abs(transducer[inside]))))

    results = {f"peak{index}_v": value for index, value in enumerate(peaks)}
    outside = [value for value in peaks[1:] if abs(value / setup["vpk"] - 1) > PEAK_TOLERANCE]
    if outside:
        raise RunError(f"peaks {', '.join(f'{value:.4f}' for value in outside)} V are more than "
                       f"2 % from {setup['vpk']} V")

    level = setup["vaon"] / 2
    rises = crossings(time, vectors["v(test_out)"], level, rising=True)
    falls = crossings(time, vectors["v(test_out)"], level, rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise RunError("TEST_OUT never pulsed")

    # one period in the steady state, holding the events of peaks 1 and 2
    start = peak_times[1] - half / 2
    stop = start + setup["period"]
    power = (setup["vbat"] * (vectors["i(vbatp)"] + vectors["i(vbat)"])
             + setup["vaon"] * vectors["i(vaon)"])
    net = integrate(time, power, start, stop)
    supplied = sum(0.5 * setup["cpzt"] * value ** 2 for value in peaks[1:3])
    results["net_nj"] = net * 1e9
    results["eff_pct"] = 100 * net / supplied

    delays, missed, residuals, reverse = [], 0, [], []
    for index, moment in enumerate(peak_times[1:], start=1):
        distance = numpy.abs(rises - moment)
        nearest = int(numpy.argmin(distance))
        delays.append(float(distance[nearest]))
        if distance[nearest] > START_WINDOW:
            missed += 1
            continue
        began = rises[nearest]
        later = falls[falls > began]
        if len(later) == 0:
            raise RunError(f"the event at {began} s never ended")
        ended = later[0]
        value = numpy.interp(ended, time, transducer)
        residuals.append(abs(value) / peaks[index])
        current = vectors["i(vbatp)"]
        forward = integrate(time, numpy.maximum(current, 0), began, ended + 200e-6)
        backward = integrate(time, numpy.maximum(-current, 0), began, ended + 200e-6)
        if forward <= 0:
            raise RunError(f"the event at {began} s delivered no charge")
        reverse.append(backward / forward)

    results["start_delay_ms"] = max(delays) * 1e3
    results["missed"] = missed
    results["residual_pct"] = 100 * max(residuals) if residuals else float("nan")
    results["reverse_pct"] = 100 * max(reverse) if reverse else float("nan")
    first_end = falls[0]
    after = time > first_end
    results["min_pzt_v"] = float(numpy.min(vectors["v(pzt)"][after]))
    results["min_lx_v"] = float(numpy.min(vectors["v(lx)"][after]))
    return results
