import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "cal_summary.py"

LOG = """i1 = 100.058
i2 = 99.9
i3 = 100.2
i4 = 101.0
err_pct = 1.0
idd_ua = 289.767
code = 50
done_us = 27.504
"""


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_summary_of_one_run(tmp_path):
    run_folder = tmp_path / "spec" / "cal" / "tt_rspread_1.0"
    run_folder.mkdir(parents=True)
    (run_folder / "run.log").write_text("noise before\n" + LOG + "Note: done\n")
    result = run(tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "corner tt, rspread 1.0: code 50, DONE at 27.50 us, supply current 289.8 uA (outputs excluded)"
    assert lines[1].split() == ["IOUT1", "100.058", "uA", "+0.058%"]
    assert lines[2].split() == ["IOUT2", "99.900", "uA", "-0.100%"]
    assert lines[4].split() == ["IOUT4", "101.000", "uA", "+1.000%"]


def test_missing_figure_fails(tmp_path):
    run_folder = tmp_path / "tt"
    run_folder.mkdir()
    (run_folder / "run.log").write_text(LOG.replace("done_us = 27.504\n", ""))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "done_us missing" in result.stdout


def test_no_log_fails(tmp_path):
    assert run(tmp_path).returncode != 0
