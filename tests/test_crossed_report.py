import json

import pytest

from twinloop import crossed_report


def run_folder(tmp_path, values, verdict="OPEN"):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text(json.dumps({"verdict": verdict}))
    (tmp_path / "spec" / "values.csv").write_text(values)
    return tmp_path


def test_table_puts_each_corner_in_its_column(tmp_path):
    folder = run_folder(tmp_path, "row,where,value,unit,netlist\n"
                                  "tank_swing_high,ss_bcs,0.4384,V,schematic\n"
                                  "tank_swing_high,ff_cold,0.3076,V,schematic\n"
                                  "vco_start,ff_cold,164.49,ns,schematic\n")
    verdict, rows = crossed_report.read_run(folder)
    text = crossed_report.table(verdict, rows, "abc1234")
    assert "| Row | Unit | ss_bcs | ff_cold |" in text
    assert "| tank_swing_high | V | 0.4384 | 0.3076 |" in text
    assert "| vco_start | ns | not run | 164.49 |" in text
    assert "SIGNOFF OPEN" in text and "abc1234" in text


@pytest.mark.parametrize("values", ["", "row,where,value,unit\n", "row,where,value,unit\nvco_start,tt_low,fast,ns\n",
                                    "name,corner\nvco_start,tt_low\n"])
def test_garbled_values_fail(tmp_path, values):
    with pytest.raises(crossed_report.ReportError):
        crossed_report.read_run(run_folder(tmp_path, values))


def test_missing_run_fails(tmp_path):
    with pytest.raises(crossed_report.ReportError):
        crossed_report.read_run(tmp_path)
    assert crossed_report.main(["crossed_report", str(tmp_path), "abc1234"]) == 1
