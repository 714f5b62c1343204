"""Tests of the window-edge lock bench, its lock level and its report."""

import json
from types import SimpleNamespace

import numpy as np
import pytest

from twinloop import bench_edge, bench_lock, blocks, edge_report, measure
from twinloop.measure import MeasureError

TOP, BOTTOM = 0.10, 0.30


def branches(tune, stop=100e-9, step=10e-12):
    """U and L with L selected at tune and U 0.3 V above it, with a 4.9 GHz ripple."""
    t = np.arange(0, stop, step)
    ripple = 2e-3 * np.sin(2 * np.pi * 4.9e9 * t)
    return t, tune + 0.3 + ripple, tune + ripple


@pytest.mark.parametrize("tune, level", [(TOP, 0.70), (BOTTOM, 0.30), (0.20, 0.50), (0.25, 0.40), (0.35, 0.20)])
def test_lock_point_of_a_known_tune(tune, level):
    t, upper, lower = branches(tune)
    c, read = measure.lock_point(t, upper, lower, (60e-9, 100e-9), TOP, BOTTOM)
    assert c == pytest.approx(level, abs=2e-3)
    assert read == pytest.approx(tune, abs=1e-3)


def test_lock_point_takes_the_lower_branch_either_way():
    t, upper, lower = branches(0.25)
    straight = measure.lock_point(t, upper, lower, (60e-9, 100e-9), TOP, BOTTOM)
    swapped = measure.lock_point(t, lower, upper, (60e-9, 100e-9), TOP, BOTTOM)
    assert straight == pytest.approx(swapped)
    assert straight == pytest.approx((0.40, 0.25), abs=2e-3)


def test_lock_point_reads_only_its_window():
    t, upper, lower = branches(0.20)
    lower = np.where(t < 50e-9, 0.0, lower)
    assert measure.lock_point(t, upper, lower, (60e-9, 100e-9), TOP, BOTTOM) == pytest.approx((0.50, 0.20), abs=2e-3)


def test_lock_point_rejects_swapped_edges():
    t, upper, lower = branches(0.20)
    with pytest.raises(MeasureError):
        measure.lock_point(t, upper, lower, (60e-9, 100e-9), BOTTOM, TOP)


def test_lock_point_rejects_garbled_input():
    t, upper, lower = branches(0.20)
    lower[5] = np.nan
    with pytest.raises(MeasureError):
        measure.lock_point(t, upper, lower, (60e-9, 100e-9), TOP, BOTTOM)
    t, upper, lower = branches(0.20)
    with pytest.raises(MeasureError):
        measure.lock_point(t, upper, lower, (200e-9, 300e-9), TOP, BOTTOM)
    with pytest.raises(MeasureError):
        measure.lock_point(t, upper, lower, (60e-9, 100e-9), TOP, float("nan"))


@pytest.mark.parametrize("text, edge", [("low", "low"), ("high", "high")])
def test_chosen_edge(text, edge):
    assert bench_edge.chosen_edge({"LOCK_EDGE": text}) == edge


@pytest.mark.parametrize("environ", [{}, {"LOCK_EDGE": ""}, {"LOCK_EDGE": "Low"}, {"LOCK_EDGE": "0.3"}])
def test_chosen_edge_missing_or_garbled_fails(environ):
    with pytest.raises(ValueError):
        bench_edge.chosen_edge(environ)


def test_chosen_carrier():
    assert bench_edge.chosen_carrier({}) == "read"
    assert bench_edge.chosen_carrier({"LOCK_EDGE_CARRIER": "read"}) == "read"
    assert bench_edge.chosen_carrier({"LOCK_EDGE_CARRIER": "settled"}) == "settled"
    for garbled in ("", "Settled", "400"):
        with pytest.raises(ValueError):
            bench_edge.chosen_carrier({"LOCK_EDGE_CARRIER": garbled})


def test_start_lies_beyond_the_edge_in_both_orders():
    assert bench_edge.start_frequency(2510e6, 2430e6) == pytest.approx(2520e6)
    assert bench_edge.start_frequency(2430e6, 2510e6) == pytest.approx(2420e6)
    assert bench_edge.start_frequency(2430e6, 2510e6, 5e6) == pytest.approx(2425e6)
    with pytest.raises(MeasureError):
        bench_edge.start_frequency(2450e6, 2450e6)


def test_modulator_keeps_its_carrier_by_default():
    default = blocks.modulator([200e-9])
    assert default == blocks.modulator([200e-9], carrier_hz=blocks.CARRIER_HZ)
    assert f"sin(2*pi*{blocks.CARRIER_HZ}*time" in default
    moved = blocks.modulator([200e-9], carrier_hz=2509.8e6)
    assert "sin(2*pi*2509800000.0*time" in moved
    assert moved.replace("2509800000.0", str(blocks.CARRIER_HZ)) == default


def lock_wave(carrier_hz, tank_hz, kick_deg=10.0, step=10e-12, tau=5e-9):
    """Tank locked at tank_hz with a damped ring after each flip, and the data pin sending 1, 0, 1, 0.

    The error after a flip is a exp(-t / tau) sin(w t), whose extrema of opposite sign are pi / w apart,
    so their ratio is exp(-pi / (w tau)), which is exp(-2) at 5 ns; a is set so that the first is kick_deg.
    """
    omega = 2 * np.pi / 20e-9
    first = np.arctan(omega * tau) / omega
    scale = kick_deg / (np.exp(-first / tau) * np.sin(omega * first))
    t = np.arange(0, bench_lock.STOP_S, step)
    error = np.zeros_like(t)
    for flip in bench_lock.FLIPS_S:
        after = np.clip(t - flip, 0, None)
        error += scale * np.exp(-after / tau) * np.sin(omega * after)
    theta = 2 * np.pi * (tank_hz - carrier_hz) * t + np.radians(70.0 + error)
    tank = 0.3 * np.sin(2 * np.pi * carrier_hz * t + theta)
    bit = np.clip(((t - 100e-9) // blocks.BIT_S).astype(int), 0, 3)
    data = np.where(np.array(bench_lock.SENT)[bit] == 1, 1.2, 0.0)
    return {"time": t, "v(tp)": tank / 2, "v(tn)": -tank / 2, "v(data)": data}


def test_slow_recovery_after_a_flip_is_not_acquisition():
    print("locked from the start, 60 degree kicks that take tens of ns to decay")
    bench = SimpleNamespace(vdd=1.2)
    found = bench_lock.figures(bench, lock_wave(2450e6, 2450e6, kick_deg=60.0, tau=20e-9), need_lock=True)
    assert found["acq_ns"] < 1.0
    assert found["kick_deg"] == pytest.approx(60.0, abs=3.0)


def test_figures_of_a_locked_run_at_a_moved_carrier():
    bench = SimpleNamespace(vdd=1.2)
    found = bench_lock.figures(bench, lock_wave(2510e6, 2510e6), carrier_hz=2510e6, need_lock=True)
    assert found["acq_ns"] < 1.0
    assert found["bit_errors"] == 0
    assert found["kick_deg"] == pytest.approx(10.0, abs=0.2)
    assert found["ring_ratio"] == pytest.approx(np.exp(-2.0), abs=0.01)


def test_figures_of_a_beating_run_leave_out_the_flip_response():
    bench = SimpleNamespace(vdd=1.2)
    found = bench_lock.figures(bench, lock_wave(2510e6, 2515e6), carrier_hz=2510e6, need_lock=True)
    assert "acq_ns" not in found and "kick_deg" not in found and "ring_ratio" not in found
    assert "bit_errors" in found


def test_figures_judge_against_the_carrier_given():
    bench = SimpleNamespace(vdd=1.2)
    found = bench_lock.figures(bench, lock_wave(2510e6, 2510e6), need_lock=True)
    assert "acq_ns" not in found


RECORD = {
    "corner": "ss_cold", "edge": "high", "carrier": "read", "band": 15, "core": "schematic", "edge_tune_v": 0.034,
    "edge_settled_mhz": 2372.5,
    "window_tune_v": [0.09, 0.27], "gain_v": 0.45, "offset_v": 0.40,
    "window_mhz": [2437.1, 2509.8], "edge_mhz": 2437.1, "start_mhz": 2427.3, "start_tune_v": 0.07,
    "figures": {"acq_ns": 34.13, "bit_errors": 0, "kick_deg": 18.45, "ring_ratio": 0.072, "c_lock": 0.69,
                "tune_lock_v": 0.104},
}


def run_folder(root, bench, corner, record=None, log=None):
    folder = root / f"lock_edges.sim.{bench}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    if record is not None:
        (folder / "lock_edge.json").write_text(json.dumps(record))
    if log is not None:
        (folder / "command.log").write_text(log)
    return folder


def test_misses_name_each_limit_and_the_unmeasured():
    assert edge_report.misses({"acq_ns": 30.0, "bit_errors": 0, "kick_deg": 14.9, "ring_ratio": 0.15}) == []
    assert edge_report.misses({"acq_ns": 30.0, "bit_errors": 0, "kick_deg": 15.1, "ring_ratio": 0.15}) == ["kick over 15"]
    assert edge_report.misses({"acq_ns": 30.0, "bit_errors": 1, "kick_deg": 10.0, "ring_ratio": 0.17}) == [
        "bit errors over 0", "ring ratio over 0.16"]
    assert edge_report.misses({"bit_errors": 4}) == ["no acquisition", "bit errors over 0", "no kick", "no ring ratio"]
    assert edge_report.misses({"acq_ns": 201.0, "bit_errors": 0, "kick_deg": 1.0, "ring_ratio": 0.0}) == [
        "acquisition over 200"]


def test_cases_read_records_and_failures(tmp_path):
    recorded = run_folder(tmp_path, "edge_high", "ss_cold", RECORD)
    failed = run_folder(tmp_path, "edge_low", "ff_hot", log="running lock\nedge bench failed: timestep too small\n")
    silent = run_folder(tmp_path, "edge_low", "ss_cold")
    settled = run_folder(tmp_path, "edge_low_settled", "ss_cold", log="running lock\n")
    found = edge_report.cases([recorded, failed, silent, settled])
    assert found[0]["figures"]["kick_deg"] == 18.45
    assert found[1] == {"corner": "ff_hot", "edge": "low", "carrier": "read",
                        "failed": "no record, log ends 'edge bench failed: timestep too small'"}
    assert found[2]["failed"] == "no record and no log"
    assert found[3] == {"corner": "ss_cold", "edge": "low", "carrier": "settled", "failed": "no record, log ends 'running lock'"}


def test_rows_have_every_column(tmp_path):
    header = "| Corner | Edge | Core | Band | Window (MHz) | Edge at 400 ns (MHz) | Carrier (MHz) | VCO start (MHz) | acq_ns | "
    header += "bit_errors | kick_deg | ring_ratio | \\|c\\| at lock | Tune at the edge and at lock (V) | Result |"
    columns = header.replace("\\|", "").count("|")
    met = dict(RECORD, figures=dict(RECORD["figures"], kick_deg=12.0))
    unlocked = dict(RECORD, edge="low", figures={"bit_errors": 4})
    failed = {"corner": "ff_hot", "edge": "low", "carrier": "read", "failed": "no record and no log"}
    for case in (RECORD, met, unlocked, failed):
        assert edge_report.row(case).count("|") == columns
    assert edge_report.row(RECORD).endswith("| 0.69 | 0.034, 0.104 | missed: kick over 15 |")
    assert "| high | schematic | 15 | 2437.1 to 2509.8 | 2372.5 | 2437.1 | 2427.3 | 34.13 | 0 | 18.45 | 0.072" in edge_report.row(RECORD)
    assert "| high, settled | schematic |" in edge_report.row(dict(RECORD, carrier="settled"))
    assert edge_report.row(met).endswith("| met |")
    assert "| not measured | 4 | not measured |" in edge_report.row(unlocked)
    assert "| 0.034, not measured |" in edge_report.row(unlocked)


def test_garbled_record_fails(tmp_path):
    folder = run_folder(tmp_path, "edge_high", "ff_hot")
    (folder / "lock_edge.json").write_text("{\"corner\": ")
    with pytest.raises(SystemExit):
        edge_report.cases([folder])
    (folder / "lock_edge.json").write_text(json.dumps({"corner": "ff_hot"}))
    with pytest.raises(SystemExit):
        edge_report.cases([folder])


def test_no_runs_fails():
    with pytest.raises(SystemExit):
        edge_report.cases([])


def test_report_lists_cases_not_run(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, "edge_high", "ss_cold", RECORD)
    run_folder(tmp_path, "edge_low_settled", "ff_hot", dict(RECORD, corner="ff_hot", edge="low", carrier="settled"))
    monkeypatch.setattr(edge_report, "FOLDER", tmp_path)
    monkeypatch.setattr("sys.argv", ["edge_report"])
    assert edge_report.main() == 0
    text = capsys.readouterr().out
    assert text.count("failed: not run") == 3
    assert "| ff_hot | low | failed: not run |" in text and "| ff_hot | low, settled | schematic |" in text
    assert "Every case that ran used the schematic core" in text
