"""Known-answer tests of the trim search, the in-run drive sizing and the sequencer replay
checks in benches/harvest.py."""
import importlib.util
import pathlib
import subprocess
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


def sizing_run(tmp_path, peak, precharge):
    """C_PZT alone, driven as in the harvest fixture; an ideal event at the first peak leaves
    the given precharge, and the sizing lines of the bench then set the drive in the run."""
    first = harvest.FIRST_PEAK_S
    drive = harvest.OMEGA * harvest.CPZT * peak / 2
    deck = [
        "sizing known answer",
        f"Cpzt pzt xdcr {harvest.CPZT}",
        f"Ipzt pzt xdcr sin(0 {drive} 100 {harvest.TSHIFT_S})",
        "Rpzt pzt 0 1m",
        # a 10 us pulse on TEST_OUT at the first peak, and an ideal energizing that sets the precharge
        f"Vtest test_out 0 pwl(0 0 {first} 0 {first + 1e-9} 1.8 {first + 10e-6} 1.8 {first + 10e-6 + 1e-9} 0)",
        f"Bempty xdcr 0 i = (time > {first} && time < {first + 10e-6}) ? "
        f"(v(xdcr) - v(pzt) - ({precharge})) * 0.1 : 0",
        ".option noopiter",
        ".control",
        "set num_threads=1",
        f"stop when time > {harvest.SIZING_AT_S}",
        f"tran 1u {harvest.STOP_S} 0 5u",
    ] + harvest.sizing_control(peak, 1.8) + [
        "wrdata sizing.txt v(xdcr) v(pzt)",
        ".endc",
        ".end",
    ]
    path = tmp_path / "sizing.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    table = numpy.loadtxt(tmp_path / "sizing.txt")
    time, transducer = table[:, 0], table[:, 1] - table[:, 3]
    return time, transducer, result.stdout


@pytest.mark.parametrize("precharge", [-0.15, 0.005])
def test_sizing_reaches_the_next_peak_with_either_sign(tmp_path, precharge):
    peak = 1.2
    time, transducer, log = sizing_run(tmp_path, peak, precharge)
    settled = time > harvest.FIRST_PEAK_S + 20e-6
    # the next peak is negative and at the named amplitude
    second = harvest.FIRST_PEAK_S + harvest.PERIOD_S / 2
    near = settled & (numpy.abs(time - second) < 1e-3)
    assert numpy.min(transducer[near]) == pytest.approx(-peak, rel=2e-3)
    assert harvest.logged_value(log, "sizing_precharge") == pytest.approx(precharge, abs=2e-3)
    # by the stop the first drive has swung it by (Vpeak / 2) (1 - cos theta) towards the next peak
    theta = harvest.OMEGA * (harvest.SIZING_AT_S - harvest.FIRST_PEAK_S)
    swung = precharge - peak / 2 * (1 - numpy.cos(theta))
    assert harvest.logged_value(log, "sizing_stop_voltage") == pytest.approx(swung, abs=5e-3)


def test_sizing_sign_matters(tmp_path):
    # a precharge of the first peak's sign needs more drive than one of the other sign
    _, _, helped = sizing_run(tmp_path, 0.35, -0.02)
    _, _, hindered = sizing_run(tmp_path, 0.35, 0.02)
    assert harvest.logged_value(hindered, "sizing_drive") > harvest.logged_value(helped, "sizing_drive")


def test_logged_value_missing_or_garbled_fails():
    with pytest.raises(harvest.BenchError):
        harvest.logged_value("nothing here\n", "sizing_drive")
    with pytest.raises(harvest.BenchError):
        harvest.logged_value("sizing_drive = nan?\n", "sizing_drive")


def sequencer_record(edges, vaon=1.8):
    time = numpy.linspace(0, 1e-3, 10001)
    record = {"time": time}
    for name in harvest.SEQUENCER_OUTPUTS:
        record[f"v(xchip.{name})"] = numpy.zeros_like(time)
        record[f"v({name})"] = numpy.zeros_like(time)
    for name, (rise, fall) in edges.items():
        record[name][(time >= rise) & (time < fall)] = vaon
    return record


def test_replay_outputs_match_and_differ():
    same = sequencer_record({"v(xchip.fire)": (0.2e-3, 0.3e-3), "v(fire)": (0.2e-3 + 50e-9, 0.3e-3)})
    harvest.outputs_differ(same, same, 1.8)
    late = sequencer_record({"v(xchip.fire)": (0.2e-3, 0.3e-3), "v(fire)": (0.25e-3, 0.3e-3)})
    with pytest.raises(harvest.BenchError):
        harvest.outputs_differ(late, late, 1.8)
    extra = sequencer_record({"v(xchip.armed)": (0.2e-3, 0.3e-3)})
    with pytest.raises(harvest.BenchError):
        harvest.outputs_differ(extra, extra, 1.8)


def test_replay_sources_place_edges_where_the_bridge_saw_them():
    # recorded points: a rise crossed within one long step from 0.50 to 0.51 ms, a fall at 0.8 ms
    time = numpy.array([0.0, 0.2e-3, 0.5e-3, 0.51e-3, 0.6e-3, 0.79e-3, 0.8e-3, 0.8001e-3, 1e-3])
    pk = numpy.array([0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.0, 0.0, 0.0])
    vectors = {"time": time, "v(xchip.pk)": pk, "v(xchip.end)": numpy.zeros_like(time),
               "v(xchip.bias_ok)": numpy.full_like(time, 1.8), "v(reset_n)": numpy.full_like(time, 1.8),
               "v(test_fire)": numpy.zeros_like(time)}
    lines = harvest.replay_sources(vectors, 1.8)
    assert len(lines) == 5
    points = lines[0].split("pwl(")[1].rstrip(")").split()
    values = [(float(points[i]), float(points[i + 1])) for i in range(0, len(points), 2)]
    # start, both ends of each edge, end
    assert len(values) == 6
    edge = harvest.REPLAY_EDGE_S
    assert values[1] == pytest.approx((0.51e-3 - edge / 2, 0.0))
    assert values[2] == pytest.approx((0.51e-3 + edge / 2, 1.8))
    # the fall passes mid-rail between 0.8 and 0.8001 ms, where the bridge sees it
    assert values[3] == pytest.approx((0.8001e-3 - edge / 2, 1.8))
    assert values[4] == pytest.approx((0.8001e-3 + edge / 2, 0.0))
    # a level that never moves stays at its rail
    assert lines[2].split("pwl(")[1].split()[1] == "1.8"
