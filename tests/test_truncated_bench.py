import re
import shutil
import subprocess

import pytest

from conftest import ROOT

# a printed figure, as the benches write them and as meas prints its results
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", re.M)
TRAN = re.compile(r"(?m)^(\s*tran\s+\S+\s+)(\S+)")


def project_copy(folder):
    """A copy of what signoff needs to run a bench, outside the repository."""
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the truncated bench can't run")
    for part in ("cells", "benches", "signoff"):
        shutil.copytree(ROOT / part, folder / part)
    logic = ROOT / "build" / "sar_cosim.so"
    if not logic.exists():
        pytest.fail(f"{logic} is missing: run make logic first")
    (folder / "build").mkdir()
    (folder / "build" / "sar_cosim.so").symlink_to(logic)
    return folder


def cut_short(deck, stop="3u"):
    text, count = TRAN.subn(lambda match: match[1] + stop, deck.read_text())
    assert count == 1, f"{deck.name} should hold exactly one tran command"
    deck.write_text(text)


def run_bench(folder, bench):
    done = subprocess.run(
        ["signoff", "sim", "signoff/startcal.toml", bench, "--corner", "tt", "--samples", "0",
         "--at", "rspread=1", "--schematic", "--out", str(folder / "out"), "-j", "1"],
        cwd=folder, capture_output=True, text=True)
    logs = list((folder / "out" / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        pytest.fail(f"{bench} left {len(logs)} run logs:\n{done.stdout}\n{done.stderr}")
    return done.stdout, logs[0].read_text()


@pytest.mark.parametrize("bench", ["trim", "cal"])
def test_stop_time_cut_short_prints_no_figure(tmp_path, bench):
    folder = project_copy(tmp_path)
    cut_short(folder / "benches" / f"{bench}.sp")
    output, log = run_bench(folder, bench)
    assert "error: transient stopped at" in log, log[-3000:]
    assert not FIGURE.search(log), FIGURE.search(log)[0]
    assert not re.search(rf"(?m)^{bench} tt\b.*: .*\w=\S", output), output


def test_cut_short_finds_the_stop_argument(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\nlet run_end = 80u\ntran 10n $&run_end 0 20n\n.endc\n")
    cut_short(deck)
    assert "tran 10n 3u 0 20n" in deck.read_text()
    deck.write_text("title\n.control\ntran 10n 1u\ntran 10n 2u\n.endc\n")
    with pytest.raises(AssertionError):
        cut_short(deck)


def test_figure_pattern_known_lines():
    assert FIGURE.search("err_pct = 0.058")
    assert FIGURE.search("final               =  -1.000600e-04 from=  7.5e-05 to=  8e-05")
    assert not FIGURE.search("error: transient stopped at 3e-06 s")
    assert not FIGURE.search("No. of Data Rows : 301")


def test_trim_search_seeds_match_their_nodesets():
    text = (ROOT / "benches" / "trim_search.inc").read_text()
    nodesets = re.findall(r"v\(([\w.]+)\)=\{s(\d+)\}", text)
    listed = [node for line in re.findall(r"(?m)^set seed_nodes = \((.*)\)$", text)
              for node in line.split() if node != "$seed_nodes"]
    count = int(re.search(r"(?m)^set seed_count = (\d+)$", text)[1])
    params = re.findall(r"\bs(\d+)=0\b", text)
    assert [int(index) for _, index in nodesets] == list(range(1, count + 1))
    assert [node for node, _ in nodesets] == listed
    assert sorted(map(int, params)) == list(range(1, count + 1))
