import json
from pathlib import Path

import pytest

import results_table

CONFIG = """
name = "demo"

[[cell]]
name = "core"
layout = "build/gds/core.gds"

[[bench]]
name = "cal"
deck = "benches/cal.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[spec]]
name = "calibrated_current"
figure = "cal.err_pct"
max = 3
unit = "%"
about = "Calibrated error"

[[spec]]
name = "comparator_mean_offset"
figure = "comparator.offset_mv"
min = -0.5
max = 0.5
unit = "mV"

[[spec]]
name = "noise_stretch"
figure = "cal.noise_pa"
max = 8
unit = "pA/rtHz"
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.agreement_pct"
max = 1
unit = "%"
"""


def project(tmp_path, items, notes=()):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "cal.sp").write_text("cal\n.include $ROOT/benches/dut.inc\n.end\n")
    (tmp_path / "benches" / "dut.inc").write_text("xcore 0 ng ngf m ncas rgate o1 o2 o3 o4 repl core\n")
    (tmp_path / "benches" / "comparator.sp").write_text("comparator\nxcmp vdd 0 a b q strongarm\n.end\n")
    report = tmp_path / "build" / "signoff" / "demo"
    report.mkdir(parents=True)
    spec = {"items": items, "notes": list(notes)}
    (report / "report.json").write_text(json.dumps({"checks": {"spec": spec}}))
    return tmp_path


ITEMS = [
    {"name": "calibrated_current", "status": "pass", "text": "0.17389 % (at most 3) at slow_cold; 3 values from 0.07958 to 0.17389"},
    {"name": "comparator_mean_offset", "status": "pass", "text": "-0.0125 mV (at least -0.5, at most 0.5) at tt; 3 values from -0.0125 to 0.0125"},
    {"name": "model_agreement", "status": "fail", "text": "there is no [[bench]] named model yet"},
]
NOTES = ["stretch row noise_stretch, missed on the schematic: 11.09 pA/rtHz (at most 8) at slow_cold; 3 values from 10.11 to 11.09, 3 outside"]


def table(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return list(results_table.rows("signoff/demo.toml"))


def test_rows_carry_figure_place_and_source(tmp_path, monkeypatch):
    rows = table(project(tmp_path, ITEMS, NOTES), monkeypatch)
    assert rows[0] == "| Calibrated error | at most 3 | 0.17389 | % | slow_cold | 0.07958 | 0.17389 | met | extracted core |"
    assert rows[1].endswith("| -0.0125 | mV | tt | -0.0125 | 0.0125 | met | schematic |")
    assert "| 11.09 | pA/rtHz | slow_cold | 10.11 | 11.09 | missed (stretch) |" in rows[2]
    assert rows[3] == "| model_agreement | at most 1 |  | % |  |  |  | not built | - |"


def test_single_value_is_least_and_greatest(tmp_path, monkeypatch):
    items = [dict(ITEMS[0], text="0.07958 % (at most 3) at tt")] + ITEMS[1:]
    rows = table(project(tmp_path, items, NOTES), monkeypatch)
    assert "| 0.07958 | % | tt | 0.07958 | 0.07958 | met |" in rows[0]


def test_core_without_layout_is_schematic(tmp_path, monkeypatch):
    root = project(tmp_path, ITEMS, NOTES)
    config = root / "signoff" / "demo.toml"
    config.write_text(config.read_text().replace('layout = "build/gds/core.gds"\n', ""))
    rows = table(root, monkeypatch)
    assert rows[0].endswith("| met | schematic |")


@pytest.mark.parametrize("text", ["", "a figure of 3", "nan % at tt"])
def test_garbled_figure_fails(tmp_path, monkeypatch, text):
    items = [dict(ITEMS[0], text=text)] + ITEMS[1:]
    with pytest.raises(SystemExit):
        table(project(tmp_path, items, NOTES), monkeypatch)


def test_missing_row_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit):
        table(project(tmp_path, ITEMS[1:], NOTES), monkeypatch)


def test_missing_report_fails(tmp_path, monkeypatch):
    root = project(tmp_path, ITEMS, NOTES)
    (root / "build" / "signoff" / "demo" / "report.json").unlink()
    with pytest.raises(FileNotFoundError):
        table(root, monkeypatch)


def test_command_benches_name_their_source():
    benches = {
        "model": {"name": "model", "command": "python3 model/bench.py"},
        "logic": {"name": "logic", "command": "sh tests/logic/run.sh"},
        "flow": {"name": "flow", "command": "sh flow/run.sh"},
    }
    assert results_table.source({"figure": "model.agreement_pct"}, benches, True) == "model"
    assert results_table.source({"figure": "logic.codes_found"}, benches, True) == "RTL"
    assert results_table.source({"figure": "flow.violations"}, benches, True) == "routed logic"


def test_unknown_command_bench_fails():
    benches = {"probe": {"name": "probe", "command": "sh probe.sh"}}
    with pytest.raises(SystemExit):
        results_table.source({"figure": "probe.value"}, benches, True)
