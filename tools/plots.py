#!/usr/bin/env python3
"""Datasheet plots, redrawn from the decks of a signoff run.

Usage: plots.py RUNS OUTDIR

RUNS is the spec folder of a signoff run (build/signoff/startcal/spec or the folder that
`signoff sim` names). The cal and trim decks of the typical corner are run again with their
waveforms written out, and doc/*.png are drawn from them.
"""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def rerun(run_dir, marker, extra, folder):
    run_dir = Path(run_dir)
    deck = (run_dir / "run.sp").read_text()
    if marker not in deck:
        raise SystemExit(f"{run_dir}/run.sp has no line '{marker}'")
    deck = deck.replace(marker, marker + "\n" + extra, 1)
    shutil.copy(run_dir / "cells.spice", folder / "cells.spice")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed in {folder}")


def calibration_plot(runs, outdir):
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        rerun(Path(runs) / "cal" / "tt", "tran 10n 80u 0 20n", "wrdata wave.txt vout1#branch v(done) v(rext) v(vref)", folder)
        data = np.loadtxt(folder / "wave.txt")
    time_us = data[:, 0] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(time_us, -data[:, 1] * 1e6)
    top.set_ylabel("IOUT1 (uA)")
    top.set_ylim(0, 120)
    top.grid(True, alpha=0.3)
    bottom.plot(time_us, data[:, 5], label="REXT")
    bottom.plot(time_us, data[:, 7], label="VREF")
    bottom.plot(time_us, data[:, 3] * 0.5, label="DONE (scaled 0.5)")
    bottom.set_xlabel("time (us), EN rises at 2 us")
    bottom.set_ylabel("V")
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Power-up calibration, tt, extracted core")
    figure.tight_layout()
    figure.savefig(Path(outdir) / "calibration.png")


def trim_plot(runs, outdir):
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        # i1 holds one reading a code; a plot of its own writes it without the time scale
        rerun(Path(runs) / "trim" / "tt", 'echo "top_ua = $&top_ua"', "setplot new\nlet current = tran1.i1\nwrdata codes.txt current", folder)
        data = np.loadtxt(folder / "codes.txt")
    current = data[:, -1] * 1e6
    if len(current) != 128:
        raise SystemExit(f"trim rerun wrote {len(current)} readings, not one for each of the 128 codes")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(np.arange(len(current)), current, ".", markersize=3)
    axis.axhline(100, color="gray", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("IOUT1 (uA)")
    axis.set_title("Output current against trim code, tt, extracted core")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(outdir) / "trim.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    calibration_plot(argv[1], argv[2])
    trim_plot(argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
