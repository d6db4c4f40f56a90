import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import drift
from drift import DriftError

TARGET = 100e-6


def log(code=50, calibrated=(100e-6,) * 4, read=(100e-6,) * 4, temperatures=(-40, -40, 85), vdd=(1.2, 1.2)):
    lines = ["Circuit: drift", "Doing analysis at TEMP = %f and TNOM = 27.000000" % temperatures[0],
             f"code = {code}"]
    for prefix, currents, temperature, supply in (("calibrated", calibrated, temperatures[1], vdd[0]),
                                                  ("read", read, temperatures[2], vdd[1])):
        lines.append("Doing analysis at TEMP = %f and TNOM = 27.000000" % temperature)
        lines.append(f"{prefix}_vdd = {supply}")
        lines += [f"{prefix}_i{out} = {current}" for out, current in zip(drift.OUTPUTS, currents)]
    return "\n".join(lines) + "\n"


def result(calibrated, read, code=50):
    return {"code": code, "calibrated": list(calibrated), "read": list(read)}


# change of the worst output

def test_change_known_answer():
    moved = result([100e-6] * 4, [100.5e-6, 99.6e-6, 101e-6, 100e-6])
    assert drift.change(moved, TARGET) == pytest.approx(1.0)


def test_change_keeps_sign():
    moved = result([100e-6] * 4, [99e-6, 99.8e-6, 100e-6, 100.2e-6])
    assert drift.change(moved, TARGET) == pytest.approx(-1.0)


def test_change_counts_from_the_calibrated_reading():
    moved = result([101e-6] * 4, [101.5e-6] * 4)
    assert drift.change(moved, TARGET) == pytest.approx(0.5)


def test_change_picks_worst_in_both_orders():
    first = result([100e-6, 100e-6], [101e-6, 98.5e-6])
    second = result([100e-6, 100e-6], [98.5e-6, 101e-6])
    for moved in (first, second):
        moved["calibrated"] += [100e-6, 100e-6]
        moved["read"] += [100e-6, 100e-6]
        assert drift.change(moved, TARGET) == pytest.approx(-1.5)


def test_summary_worst_direction_in_both_orders():
    small = result([100e-6] * 4, [100.2e-6] * 4, code=51)
    large = result([100e-6] * 4, [99.4e-6] * 4, code=50)
    figures = drift.summarise(small, large, TARGET)
    assert figures["change_pct"] == pytest.approx(0.6)
    assert figures["cold_to_hot_signed_pct"] == pytest.approx(0.2)
    assert figures["hot_to_cold_signed_pct"] == pytest.approx(-0.6)
    assert (figures["code_cold"], figures["code_hot"]) == (51, 50)
    assert drift.summarise(large, small, TARGET)["change_pct"] == pytest.approx(0.6)


def test_missing_output_fails():
    with pytest.raises(DriftError):
        drift.change(result([100e-6] * 3, [100e-6] * 3), TARGET)


# log

def test_parse_known_log():
    parsed = drift.parse(log(code=48, read=(98e-6,) * 4), -40, 85, 1.2)
    assert parsed["code"] == 48
    assert parsed["read"] == [98e-6] * 4
    assert parsed["calibrated"] == [100e-6] * 4


def test_parse_missing_value_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("read_i3"))
    with pytest.raises(DriftError, match="read_i3"):
        drift.parse(text, -40, 85, 1.2)


def test_parse_garbled_value_fails():
    with pytest.raises(DriftError, match="garbled"):
        drift.parse(log().replace("read_i2 = 0.0001", "read_i2 = 0.00x1"), -40, 85, 1.2)


def test_parse_wrong_temperature_fails():
    # a reading that the reset left at the deck's temperature
    with pytest.raises(DriftError, match="not at"):
        drift.parse(log(temperatures=(-40, -40, -40)), -40, 85, 1.2)


def test_parse_short_supply_fails():
    with pytest.raises(DriftError, match="supply"):
        drift.parse(log(vdd=(1.2, 0.9)), -40, 85, 1.2)


def test_parse_no_current_fails():
    with pytest.raises(DriftError, match="no output current"):
        drift.parse(log(read=(100e-6, 0, 100e-6, 100e-6)), -40, 85, 1.2)


def test_parse_simulator_error_fails():
    with pytest.raises(DriftError, match="failed"):
        drift.parse(log() + "Error: no such vector vout5#branch\n", -40, 85, 1.2)


def test_parse_empty_log_fails():
    with pytest.raises(DriftError):
        drift.parse("", -40, 85, 1.2)


# deck

def test_deck_sets_temperatures(tmp_path):
    text = drift.deck(tmp_path / "header.spice", tmp_path / "cells.spice", -40, 85)
    lines = text.splitlines()
    assert lines.index(".temp -40") > lines.index(f".include {tmp_path / 'header.spice'}")
    assert "option temp = 85" in lines
    assert text.count("foreach bit 6 5 4 3 2 1 0") == 1
    assert "$ROOT" not in text
    assert "rhspread" not in text.split("refloop.spice")[-1].split(".control")[0]


def test_deck_rhspread_follows_level_file(tmp_path):
    text = drift.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 85, -40, rhspread=0.6)
    lines = text.splitlines()
    assert lines.index(".param rhspread=0.6") > lines.index(f".include {drift.ROOT}/cells/refloop.spice")


def test_missing_environment_fails():
    with pytest.raises(DriftError, match="SIGNOFF_HEADER"):
        drift.main({"SIGNOFF_DIR": "x", "SIGNOFF_NETLIST": "y", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.6",
                    "SIGNOFF_REXT": "6000"})
