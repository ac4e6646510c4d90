"""Known-answer tests of the trim search and the drive sizing in benches/harvest.py."""
import importlib.util
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("harvest", ROOT / "benches" / "harvest.py")
harvest = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(harvest)


def trim_record(widths, vaon=1.8):
    time = numpy.linspace(0, harvest.FIRST_SLOT_S + 16 * harvest.SLOT_S, 200001)
    test_out = numpy.zeros_like(time)
    for code, width in enumerate(widths):
        start = harvest.FIRST_SLOT_S + code * harvest.SLOT_S + 3e-6
        test_out[(time > start) & (time <= start + width)] = vaon
    return time, test_out


def test_widths_and_nearest_code():
    widths = [7e-6 + 0.5e-6 * code for code in range(16)]
    time, test_out = trim_record(widths)
    measured = harvest.trim_widths(time, test_out, 1.8)
    assert measured == pytest.approx(widths, abs=0.01e-6)
    # 9.93 us lies between code 5 (9.5) and code 6 (10.0), nearer code 6
    assert harvest.nearest_code(measured) == 6


def test_nearest_code_in_both_orders():
    rising = [9e-6 + 0.1e-6 * code for code in range(16)]
    assert harvest.nearest_code(rising) == 9
    assert harvest.nearest_code(list(reversed(rising))) == 6


def test_missing_pulse_fails():
    widths = [8e-6] * 16
    time, test_out = trim_record(widths)
    slot = harvest.FIRST_SLOT_S + 5 * harvest.SLOT_S
    test_out[(time > slot) & (time < slot + harvest.SLOT_S)] = 0
    with pytest.raises(harvest.BenchError):
        harvest.trim_widths(time, test_out, 1.8)


def test_drive_from_first_event():
    time = numpy.linspace(0, 8.5e-3, 85001)
    # first peak 1.2 V at 7.5 ms, then 0.2 V of precharge left after the event that ends at 7.6 ms
    transducer = numpy.where(time < 7.6e-3, 1.2 * numpy.minimum(time / 7.5e-3, 1.0), -0.2)
    test_out = numpy.where((time > 7.59e-3) & (time < 7.6e-3), 1.8, 0.0)
    drive, boost, first_peak, precharge = harvest.drive_after_first_event(time, transducer, test_out, 1.8, 1.2)
    assert first_peak == pytest.approx(1.2, rel=1e-3)
    assert precharge == pytest.approx(0.2, rel=1e-3)
    # from 0.13 ms after the peak, the drive swings C_PZT by dV (1 + cos(w tau)) / 2 to the next peak
    swing = 2 * drive / (harvest.OMEGA * harvest.CPZT)
    tau = 7.63e-3 - 7.5e-3
    assert precharge + swing * (1 + numpy.cos(harvest.OMEGA * tau)) / 2 == pytest.approx(1.2, rel=1e-3)
    # drive and boost together swing the first half-cycle by the named peak
    assert 2 * (drive + boost) / (harvest.OMEGA * harvest.CPZT) == pytest.approx(1.2, rel=1e-9)


def test_early_restart_event_is_passed_over():
    time = numpy.linspace(0, 8.5e-3, 85001)
    transducer = numpy.where(time < 7.6e-3, 1.2 * numpy.minimum(time / 7.5e-3, 1.0), -0.2)
    test_out = numpy.where(((time > 7.59e-3) & (time < 7.6e-3)) | ((time > 2.5e-3) & (time < 2.51e-3)), 1.8, 0.0)
    drive, boost, first_peak, precharge = harvest.drive_after_first_event(time, transducer, test_out, 1.8, 1.2)
    assert precharge == pytest.approx(0.2, rel=1e-3)


def test_no_event_fails():
    time = numpy.linspace(0, 8.5e-3, 1001)
    with pytest.raises(harvest.BenchError):
        harvest.drive_after_first_event(time, time, numpy.zeros_like(time), 1.8, 1.2)
