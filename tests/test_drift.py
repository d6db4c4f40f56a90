import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import drift
from drift import DriftError

TARGET = 100e-6
NAMES = ("cold", "room", "hot")


def margins(code):
    """trial margins that lead a search to this code: negative where the bit is kept"""
    return [-1e-3 if code >> bit & 1 else 1e-3 for bit in range(drift.BITS)]


def log(codes=(50, 50, 50), reads=None, temperatures=None, vdd=1.2, points=126):
    """a deck's printout: trials and codes at each temperature, then every code read at all three"""
    temperatures = temperatures or {name: drift.TEMPERATURES[name] for name in NAMES}
    reads = reads or {}
    lines = ["Circuit: drift"]
    for name, code in zip(NAMES, codes):
        for bit, margin in enumerate(margins(code)):
            lines += [f"temp_{name}_{bit} = {temperatures[name]}", f"margin_{name}_{bit} = {margin}"]
    lines += [f"code_{name} = {code}" for name, code in zip(NAMES, codes)]
    for code in dict.fromkeys(codes):
        lines.append(f"read_{code}_points = {points}")
        for end in NAMES:
            lines += [f"read_{code}_{end}_temp = {drift.TEMPERATURES[end]}", f"read_{code}_{end}_vdd = {vdd}"]
            currents = reads.get((code, end), (100e-6,) * 4)
            lines += [f"read_{code}_{end}_i{out} = {current}" for out, current in zip(drift.OUTPUTS, currents)]
    return "\n".join(lines) + "\n"


def results(reads):
    """parsed results from readings of one code for every calibration temperature"""
    return {name: {"code": 50, "reads": reads} for name in NAMES}


# change of the worst output

def test_change_known_answer():
    assert drift.change([100e-6] * 4, [100.5e-6, 99.6e-6, 101e-6, 100e-6], TARGET) == pytest.approx(1.0)


def test_change_keeps_sign():
    assert drift.change([100e-6] * 4, [99e-6, 99.8e-6, 100e-6, 100.2e-6], TARGET) == pytest.approx(-1.0)


def test_change_counts_from_the_calibrated_reading():
    assert drift.change([101e-6] * 4, [101.5e-6] * 4, TARGET) == pytest.approx(0.5)


def test_change_picks_worst_in_both_orders():
    for read in ([101e-6, 98.5e-6, 100e-6, 100e-6], [98.5e-6, 101e-6, 100e-6, 100e-6]):
        assert drift.change([100e-6] * 4, read, TARGET) == pytest.approx(-1.5)


def test_missing_output_fails():
    with pytest.raises(DriftError):
        drift.change([100e-6] * 3, [100e-6] * 3, TARGET)


# the six changes

def test_summary_counts_every_direction():
    # room temperature above both ends, as the composite set resistor's curvature puts it
    reads = {"cold": [99.9e-6] * 4, "room": [100.1e-6] * 4, "hot": [99.95e-6] * 4}
    figures = drift.summarise(results(reads), TARGET)
    assert figures["cold_to_hot_pct"] == pytest.approx(0.05)
    assert figures["room_to_cold_pct"] == pytest.approx(-0.2)
    assert figures["hot_to_room_pct"] == pytest.approx(0.15)
    assert figures["change_pct"] == pytest.approx(0.2)
    assert abs(figures["change_signed_pct"]) == pytest.approx(0.2)


def test_summary_keeps_the_sign_of_the_worst():
    parsed = results({"cold": [100e-6] * 4, "room": [100.1e-6] * 4, "hot": [100e-6] * 4})
    parsed["room"] = {"code": 49, "reads": {"cold": [99.5e-6] * 4, "room": [99.9e-6] * 4, "hot": [99.8e-6] * 4}}
    figures = drift.summarise(parsed, TARGET)
    assert figures["room_to_cold_pct"] == pytest.approx(-0.4)
    assert figures["change_signed_pct"] == pytest.approx(-0.4)


def test_summary_worst_in_both_orders():
    for low, high in ((99.4e-6, 100.2e-6), (100.2e-6, 99.4e-6)):
        reads = {"cold": [low] * 4, "room": [100e-6] * 4, "hot": [high] * 4}
        figures = drift.summarise(results(reads), TARGET)
        assert figures["change_pct"] == pytest.approx(0.8)


def test_summary_reads_each_code_from_its_own_temperature():
    parsed = drift.parse(log(codes=(51, 50, 50), reads={(51, "cold"): (100e-6,) * 4, (51, "hot"): (100.3e-6,) * 4,
                                                         (51, "room"): (100.1e-6,) * 4}), 1.2)
    figures = drift.summarise(parsed, TARGET)
    assert figures["cold_to_hot_pct"] == pytest.approx(0.3)
    assert figures["room_to_hot_pct"] == pytest.approx(0.0)
    assert (figures["code_cold"], figures["code_room"], figures["code_hot"]) == (51, 50, 50)


# log

def test_parse_known_log():
    parsed = drift.parse(log(codes=(48, 49, 49), reads={(49, "hot"): (98e-6,) * 4}), 1.2)
    assert [parsed[name]["code"] for name in NAMES] == [48, 49, 49]
    assert parsed["room"]["reads"]["hot"] == [98e-6] * 4
    assert parsed["cold"]["reads"]["hot"] == [100e-6] * 4


def test_parse_code_must_follow_its_trials():
    text = log().replace("code_room = 50", "code_room = 51")
    with pytest.raises(DriftError, match="does not follow"):
        drift.parse(text, 1.2)


def test_parse_missing_value_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("read_50_hot_i3"))
    with pytest.raises(DriftError, match="read_50_hot_i3"):
        drift.parse(text, 1.2)


def test_parse_missing_trial_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("margin_hot_2"))
    with pytest.raises(DriftError, match="margin_hot_2"):
        drift.parse(text, 1.2)


def test_parse_garbled_value_fails():
    with pytest.raises(DriftError, match="garbled"):
        drift.parse(log().replace("read_50_room_i2 = 0.0001", "read_50_room_i2 = 0.00x1"), 1.2)


def test_parse_wrong_temperature_fails():
    # a trial run at the deck's own temperature instead of the calibration temperature
    with pytest.raises(DriftError, match="not -40"):
        drift.parse(log(temperatures={"cold": 27.0, "room": 27.0, "hot": 85.0}), 1.2)
    with pytest.raises(DriftError, match="read_50_hot_temp"):
        drift.parse(log().replace("read_50_hot_temp = 85.0", "read_50_hot_temp = 84.0"), 1.2)


def test_parse_short_sweep_fails():
    with pytest.raises(DriftError, match="stopped short"):
        drift.parse(log(points=60), 1.2)


def test_parse_short_supply_fails():
    with pytest.raises(DriftError, match="supply"):
        drift.parse(log(vdd=0.9), 1.2)


def test_parse_no_current_fails():
    with pytest.raises(DriftError, match="no current"):
        drift.parse(log(reads={(50, "room"): (100e-6, 0, 100e-6, 100e-6)}), 1.2)


def test_parse_simulator_error_fails():
    with pytest.raises(DriftError, match="failed"):
        drift.parse(log() + "Error: no such vector vout5#branch\n", 1.2)


def test_parse_empty_log_fails():
    with pytest.raises(DriftError):
        drift.parse("", 1.2)


# deck

def test_deck_includes_and_body(tmp_path):
    text = drift.deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines.index(f".include {tmp_path / 'header.spice'}") < lines.index(f".include {tmp_path / 'cells.spice'}")
    assert text.count("foreach bit 6 5 4 3 2 1 0") == 1
    assert text.count("foreach line 6 5 4 3 2 1 0") == 2
    assert text.count("dc temp 85 -40 -1") == 2
    assert "$ROOT" not in text
    assert ".param rhspread" not in text
    assert lines[-2:] == [".endc", ".end"]


def test_deck_rhspread_follows_level_file(tmp_path):
    lines = drift.deck(tmp_path / "header.spice", tmp_path / "cells.spice", rhspread=0.6).splitlines()
    assert lines.index(".param rhspread=0.6") > lines.index(f".include {drift.ROOT}/cells/refloop.spice")


def test_deck_points_match_the_sweep():
    text = drift.BODY.read_text()
    for name, point in (("0", 125), ("1", 58), ("2", 0)):
        assert f"let points[{name}] = {point}" in text
    assert 85 - 58 == drift.TEMPERATURES["room"] and 85 - 125 == drift.TEMPERATURES["cold"]
    assert drift.SWEEP_POINTS == 126


def test_missing_environment_fails():
    with pytest.raises(DriftError, match="SIGNOFF_HEADER"):
        drift.main({"SIGNOFF_DIR": "x", "SIGNOFF_NETLIST": "y", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.6",
                    "SIGNOFF_REXT": "6000"})
