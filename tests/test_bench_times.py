import os

import pytest

import bench_times
from bench_times import TimesError


def make_run(folder, start, end, command=False):
    folder.mkdir(parents=True)
    deck = folder / ("command.log.cmd" if command else "run.sp")
    log = folder / ("command.log" if command else "run.log")
    deck.write_text("deck\n")
    log.write_text("log\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def test_times_of_decks_and_commands(tmp_path):
    make_run(tmp_path / "cal" / "tt", 1000, 1300)
    make_run(tmp_path / "cal" / "slow_cold", 1000, 1500)
    make_run(tmp_path / "model" / "tt", 2000, 2100, command=True)
    times = bench_times.bench_times(tmp_path)
    assert times["cal"] == {"runs": 2, "total": 800, "longest": 500, "where": "slow_cold"}
    assert times["model"]["total"] == 100
    lines = bench_times.table(times).splitlines()
    assert lines[2].startswith("| cal | 2 | 800 | 500 | slow_cold |")
    assert lines[3].startswith("| model | 1 | 100 |")
    assert lines[-1].startswith("| all | 3 | 900 |")


def test_longest_in_either_order(tmp_path):
    make_run(tmp_path / "noise" / "a", 0, 50)
    make_run(tmp_path / "noise" / "b", 0, 20)
    assert bench_times.bench_times(tmp_path)["noise"]["where"] == "a"
    make_run(tmp_path / "trim" / "a", 0, 20)
    make_run(tmp_path / "trim" / "b", 0, 50)
    assert bench_times.bench_times(tmp_path)["trim"]["where"] == "b"


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(TimesError):
        bench_times.bench_times(tmp_path / "absent")
    with pytest.raises(TimesError):
        bench_times.bench_times(tmp_path)
    (tmp_path / "cal" / "tt").mkdir(parents=True)
    with pytest.raises(TimesError):
        bench_times.bench_times(tmp_path)
    make_run(tmp_path / "loop" / "tt", 100, 50)
    with pytest.raises(TimesError):
        bench_times.run_seconds(tmp_path / "loop" / "tt")
