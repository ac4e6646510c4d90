"""Known-answer tests of the harvest figures, on waveforms built here."""
import importlib.util
import pathlib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("harvest_figures", ROOT / "benches" / "harvest_figures.py")
harvest = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(harvest)

SETUP = {"vpk": 1.2, "vbat": 3.6, "vaon": 1.8, "tshift": 2.5e-3, "period": 10e-3, "cpzt": 20e-9}


def synthetic(starts=(7.6e-3, 12.6e-3, 17.4e-3, 22.5e-3), width=10e-6, peaks=(1.2, 1.2, 1.2, 1.2),
              residual=0.1, charge=0.5e-9, reverse=0.0):
    """Pulses on TEST_OUT at the given starts, the transducer collapsing at each."""
    time = numpy.concatenate([numpy.linspace(0, 23.2e-3, 20001)]
                             + [numpy.linspace(s - 1e-6, s + 300e-6, 3001) for s in starts])
    time = numpy.unique(time)
    transducer = numpy.zeros_like(time)
    test_out = numpy.zeros_like(time)
    current = numpy.zeros_like(time)
    for index, (start, peak) in enumerate(zip(starts, peaks)):
        sign = 1 if index % 2 == 0 else -1
        rise = (time > start - 4e-3) & (time <= start)
        transducer[rise] = sign * peak * (time[rise] - (start - 4e-3)) / 4e-3
        energize = (time > start) & (time <= start + width)
        transducer[energize] = sign * peak * (1 - (1 - residual) * (time[energize] - start) / width)
        test_out[energize] = 1.8
        settled = (time > start + width) & (time <= start + 1e-3)
        transducer[settled] = sign * peak * residual
        # a square delivery pulse of 1 us, then a reverse pulse
        deliver = (time > start + width) & (time <= start + width + 1e-6)
        current[deliver] = charge / 1e-6
        back = (time > start + width + 2e-6) & (time <= start + width + 3e-6)
        current[back] = -reverse * charge / 1e-6
    vectors = {"time": time, "v(pzt)": numpy.zeros_like(time), "v(lx)": numpy.zeros_like(time),
               "v(xdcr)": transducer, "v(test_out)": test_out, "i(vbatp)": current,
               "i(vbat)": numpy.zeros_like(time), "i(vaon)": numpy.zeros_like(time)}
    return vectors


def test_known_answer():
    result = harvest.figures(synthetic(), SETUP)
    # two deliveries of 0.5 nC at 3.6 V in the window
    assert result["net_nj"] == pytest.approx(3.6, rel=0.01)
    assert result["eff_pct"] == pytest.approx(100 * 3.6e-9 / (2 * 0.5 * 20e-9 * 1.44), rel=0.01)
    assert result["residual_pct"] == pytest.approx(10, abs=0.5)
    assert result["start_delay_ms"] == pytest.approx(0.1, abs=0.002)
    assert result["missed"] == 0
    assert result["reverse_pct"] == pytest.approx(0, abs=1e-6)


def test_factor_of_two_in_charge_and_supply_drain():
    double = harvest.figures(synthetic(charge=1e-9), SETUP)
    assert double["net_nj"] == pytest.approx(7.2, rel=0.01)
    vectors = synthetic()
    vectors["i(vaon)"] = numpy.full_like(vectors["time"], -1e-6)
    drained = harvest.figures(vectors, SETUP)
    # 1 uA from 1.8 V over one 10 ms period is 18 nJ
    assert drained["net_nj"] == pytest.approx(3.6 - 18, rel=0.01)


def test_reverse_charge_and_worst_event_in_both_orders():
    result = harvest.figures(synthetic(reverse=0.03), SETUP)
    assert result["reverse_pct"] == pytest.approx(3, rel=0.01)
    early = harvest.figures(synthetic(starts=(7.6e-3, 12.2e-3, 17.6e-3, 22.5e-3)), SETUP)
    late = harvest.figures(synthetic(starts=(7.6e-3, 12.6e-3, 17.2e-3, 22.5e-3)), SETUP)
    assert early["start_delay_ms"] == pytest.approx(0.3, abs=0.002)
    assert late["start_delay_ms"] == pytest.approx(0.3, abs=0.002)


def test_missed_peak_is_counted():
    result = harvest.figures(synthetic(starts=(7.6e-3, 12.6e-3, 18.2e-3, 22.5e-3)), SETUP)
    assert result["missed"] == 1


def test_swapped_edges_change_the_delay():
    # the pulse measured from its fall instead of its rise would read 0.11 ms
    result = harvest.figures(synthetic(width=100e-6), SETUP)
    assert result["start_delay_ms"] == pytest.approx(0.1, abs=0.002)


def test_peak_outside_two_percent_fails():
    with pytest.raises(harvest.RunError):
        harvest.figures(synthetic(peaks=(1.2, 1.2, 1.26, 1.2)), SETUP)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(harvest.RunError):
        harvest.load_vectors(tmp_path / "absent.txt")
    garbled = tmp_path / "harvest.txt"
    garbled.write_text("time v(pzt)\n0 1\n1 nonsense\n")
    with pytest.raises(harvest.RunError):
        harvest.load_vectors(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(pzt)\n" + "".join(f"{i} 0\n" for i in range(20)))
    with pytest.raises(harvest.RunError):
        harvest.load_vectors(short)


def test_first_peak_counts_and_restart_delay():
    # the first event, 0.3 ms after the first peak, is the worst start and the restart delay
    result = harvest.figures(synthetic(starts=(7.8e-3, 12.6e-3, 17.4e-3, 22.5e-3)), SETUP)
    assert result["restart_delay_ms"] == pytest.approx(0.3, abs=0.002)
    assert result["start_delay_ms"] == pytest.approx(0.3, abs=0.002)
    missed = harvest.figures(synthetic(starts=(8.2e-3, 12.6e-3, 17.4e-3, 22.5e-3)), SETUP)
    assert missed["missed"] == 1


def test_battery_energy_in_and_between_events():
    vectors = synthetic()
    time = vectors["time"]
    # 1 uA from VBAT during the event of the second peak only, 10 us plus the window around it
    inside = (time >= 12.6e-3) & (time <= 12.61e-3)
    vectors["i(vbat)"] = numpy.where(inside, -1e-6, 0.0)
    result = harvest.figures(vectors, SETUP)
    assert result["event1_vbat_nj"] == pytest.approx(3.6 * 1e-6 * 10e-6 * 1e9, rel=0.02)
    assert result["event0_vbat_nj"] == pytest.approx(0, abs=1e-9)
    assert result["between_vbat_nj"] == pytest.approx(0, abs=1e-6)
    # the same current between events counts there and not in an event
    outside = (time >= 14e-3) & (time <= 14.1e-3)
    vectors["i(vbat)"] = numpy.where(outside, -1e-6, 0.0)
    result = harvest.figures(vectors, SETUP)
    assert result["between_vbat_nj"] == pytest.approx(3.6 * 1e-6 * 100e-6 * 1e9, rel=0.03)
    assert result["event1_vbat_nj"] == pytest.approx(0, abs=1e-9)


def test_phase_steps_add_up():
    vectors = synthetic()
    steps = harvest.phase_steps(vectors, SETUP)
    assert sum(steps.values()) == len(vectors["time"])
    assert steps["steps_before_drive"] == int(numpy.sum(vectors["time"] < SETUP["tshift"]))
    assert steps["steps_energize"] > 0 and steps["steps_release"] > 0
