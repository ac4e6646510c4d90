"""Known-answer tests of the restart and interlock figures, on waveforms built here."""
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import interlock  # noqa: E402
import restart  # noqa: E402
import sweeps  # noqa: E402

VBAT = 3.6
VAON = 1.8


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    for name, value in (("SIGNOFF_VDD", VBAT), ("SIGNOFF_VDD_AON", VAON), ("SIGNOFF_TEMP", 27),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))


def waveforms(stop=20e-3, points=40001):
    time = numpy.linspace(0, stop, points)
    zero = numpy.zeros_like(time)
    vectors = {name: zero.copy() for name in sweeps.NODES}
    vectors["time"] = time
    return vectors


def pulse(vectors, column, start, width, value):
    inside = (vectors["time"] >= start) & (vectors["time"] < start + width)
    vectors[column][inside] = value


def test_events_charge_and_order():
    vectors = waveforms()
    pulse(vectors, "v(test_out)", 5e-3, 10e-6, VAON)
    pulse(vectors, "v(test_out)", 9e-3, 10e-6, VAON)
    # 2 mA for 1 us after the second pulse only: 2 nC
    pulse(vectors, "i(vbatp)", 9.02e-3, 1e-6, 2e-3)
    found = sweeps.events(vectors, VAON, 1e-3)
    assert len(found) == 2
    assert found[0][2] == pytest.approx(0, abs=1e-12)
    assert found[1][2] == pytest.approx(2e-9, rel=0.05)
    assert found[0][0] < found[1][0]
    assert len(sweeps.events(vectors, VAON, 6e-3)) == 1


def test_polarity_edges_in_time_order():
    vectors = waveforms()
    pulse(vectors, "v(xchip.s1_hold)", 0, 4e-3, VAON)
    pulse(vectors, "v(xchip.s1_hold)", 12e-3, 3e-3, VAON)
    edges = sweeps.polarity_edges(vectors, VAON, 1e-3)
    assert [level for _, level in edges] == [0, 1, 0]
    assert edges[0][0] == pytest.approx(4e-3, abs=1e-6)
    assert edges[1][0] == pytest.approx(12e-3, abs=1e-6)


def test_lowest_and_hold_end():
    vectors = waveforms()
    vectors["v(lx)"][vectors["time"] > 10e-3] = -0.25
    vectors["v(lx)"][vectors["time"] < 2e-3] = -0.6
    assert sweeps.lowest(vectors, "v(lx)", 3e-3) == pytest.approx(-0.25)
    assert sweeps.lowest(vectors, "v(lx)", 0) == pytest.approx(-0.6)
    with pytest.raises(sweeps.RunError):
        sweeps.lowest(vectors, "v(lx)", 30e-3)
    pulse(vectors, "v(xchip.xdrive.restart_hold)", 0, 3e-3, VBAT)
    pulse(vectors, "v(xchip.xdrive.restart_hold)", 6e-3, 2.5e-3, VBAT)
    assert sweeps.hold_end(vectors, VBAT, 1e-3) == pytest.approx(3e-3, abs=1e-6)
    assert sweeps.hold_end(vectors, VBAT, 5e-3) == pytest.approx(8.5e-3, abs=1e-6)
    with pytest.raises(sweeps.RunError):
        sweeps.hold_end(vectors, VBAT, 9e-3)


def interlock_waveforms(battery_ma, inductor_ma):
    vectors = waveforms(stop=11e-3, points=110001)
    pulse(vectors, "v(xchip.os)", 10e-3 - 10e-6, 10e-6, VBAT)
    pulse(vectors, "i(vbatp)", 10.001e-3, 2e-6, battery_ma * 1e-3)
    # inductor current through the 5 ohm ESR
    pulse(vectors, "v(lx_esr)", 10.0005e-3, 4e-6, 5 * inductor_ma * 1e-3)
    return vectors


def test_interlock_ratio_both_ways():
    # OS falls half a sample before 10 ms, at 9.99995 ms
    shorted = interlock.figures(interlock_waveforms(200, 2), 9.99995e-3 + 0.5e-6, 10e-3)
    assert shorted["vbatp_over_inductor"] == pytest.approx(100, rel=0.01)
    assert shorted["step_after_os_ns"] == pytest.approx(500, abs=5)
    normal = interlock.figures(interlock_waveforms(1, 2), 10e-3 + 0.5e-6, 10e-3)
    assert normal["vbatp_over_inductor"] == pytest.approx(0.5, rel=0.01)
    assert normal["inductor_peak_ma"] == pytest.approx(2, rel=0.01)


def test_interlock_run_too_short():
    vectors = interlock_waveforms(1, 2)
    with pytest.raises(sweeps.RunError):
        interlock.figures(vectors, 10.95e-3, 10.9e-3)


def test_restart_first_delivery_after_an_empty_event():
    vectors = waveforms(stop=20e-3)
    pulse(vectors, "v(xchip.xdrive.restart_hold)", 1e-3, 3e-3, VBAT)
    pulse(vectors, "v(test_out)", 4.5e-3, 10e-6, VAON)
    pulse(vectors, "v(test_out)", 9e-3, 10e-6, VAON)
    pulse(vectors, "i(vbatp)", 9.02e-3, 1e-6, 2e-3)
    result = restart.figures(vectors, 1e-3, 1e-3, None)
    assert result["hold_ms"] == pytest.approx(3, abs=0.01)
    assert result["events"] == 2
    assert result["empty_events"] == 1
    assert result["first_delivery_periods"] == pytest.approx((9e-3 - 1e-3) / 10e-3, abs=1e-3)


def test_restart_without_delivery_is_infinite():
    vectors = waveforms(stop=20e-3)
    pulse(vectors, "v(xchip.xdrive.restart_hold)", 1e-3, 3e-3, VBAT)
    result = restart.figures(vectors, 1e-3, 1e-3, None)
    assert result["first_delivery_periods"] == float("inf")


def test_cases_and_missing_case():
    assert restart.describe(3) == ("reset_n", 135.0, None)
    assert restart.describe(19) == ("reset_n", None, 20e-6)
    assert interlock.describe(13) == ("test_fire", 30e-9, 1)
    with pytest.raises(sweeps.BenchError):
        restart.describe(21)
    with pytest.raises(sweeps.BenchError):
        interlock.describe(24)


def test_corner_without_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    with pytest.raises(sweeps.BenchError):
        sweeps.corner()
