#!/usr/bin/env python3
"""Datasheet plots, redrawn from the decks of a signoff run.

Usage: plots.py RUNS OUTDIR

RUNS is the spec folder of a signoff run (build/signoff/startcal/spec or the folder that
`signoff sim` names). The cal, trim and noise decks of the typical corner and the compliance
deck of slow_cold are run again with their waveforms or sweeps written out, four at a time, and
doc/*.png are drawn from them. The curve against resistor spread is the model's, from the
block figures that the model bench of the same run wrote at each corner.
"""

import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import spice  # noqa: E402


def rerun(run_dir, marker, extra, folder):
    run_dir = Path(run_dir)
    deck = (run_dir / "run.sp").read_text()
    if marker not in deck:
        raise SystemExit(f"{run_dir}/run.sp has no line '{marker}'")
    deck = deck.replace(marker, marker + "\n" + extra, 1)
    shutil.copy(run_dir / "cells.spice", folder / "cells.spice")
    spice.write_spiceinit(folder)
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


def noise_plot(runs, outdir):
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        # the spectrum is the plot before the integrated one that noise leaves current
        sweep = "noise v(n1) vrefsrc dec 10 1k 10meg\nsetplot previous\nwrdata spectrum.txt onoise_spectrum\ndestroy all\nreset"
        rerun(Path(runs) / "noise" / "tt", "set worst = 0", sweep, folder)
        data = np.loadtxt(folder / "spectrum.txt")
    frequency = data[:, 0]
    density = data[:, 1] * 1e12
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.loglog(frequency, density)
    axis.axvline(100e3, color="gray", linewidth=0.8)
    axis.axhline(15, color="gray", linewidth=0.8, linestyle="--", label="15 pA/rtHz at 100 kHz")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.legend(loc="upper right", fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("IOUT1 noise (pA/rtHz)")
    axis.set_title("Output current noise, code frozen, tt, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(outdir) / "noise.png")


def compliance_plot(runs, outdir):
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        rerun(Path(runs) / "compliance" / "slow_cold", "dc vout$out 0.05 $&top 0.005",
              "  if $out eq 1\n    wrdata iv.txt v(iout1) vout1#branch\n  end", folder)
        data = np.loadtxt(folder / "iv.txt")
    # the dc sweep of output 1 from 50 mV to 50 mV below the supply
    volts = data[:, 1]
    current = -data[:, 3] * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(volts, current, ".", markersize=1)
    axis.axvspan(0.4, 0.9, color="gray", alpha=0.15)
    axis.set_xlabel("output voltage (V), shaded 0.4 to 0.9 V")
    axis.set_ylabel("IOUT1 (uA)")
    axis.set_title("Output current against output voltage, slow_cold, extracted core", fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(outdir) / "compliance.png")


def spread_plot(runs, outdir):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import startcal

    spread = startcal.spread_grid(451)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.6), dpi=100)
    for corner in ("tt", "slow_cold", "fast_hot"):
        figures = startcal.load_figures(Path(runs) / "model" / corner / "figures.json")
        trimmed = np.array([startcal.calibrate(figures, value, typical=True)["i_out"] for value in spread])
        bottom.plot(spread, startcal.error_pct(trimmed, startcal.target_current(figures)), ".", markersize=1.5, label=corner)
        if corner == "tt":
            held = startcal.calibrate(figures, 1.0, typical=True)["code"]
            untrimmed = [startcal.untrimmed_output(figures, held, value, typical=True) for value in spread]
            top.plot(spread, 1e6 * np.array(untrimmed), "--", color="gray", label=f"code held at {held}")
            top.plot(spread, 1e6 * trimmed, label="after trim")
    top.axhspan(97, 103, color="gray", alpha=0.12)
    top.set_ylabel("IOUT at tt (uA)")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.set_xlabel("set resistor against typical")
    bottom.set_ylabel("error after trim (%)")
    bottom.legend(fontsize=8, ncol=3)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Output current against resistor spread, model", fontsize=11)
    figure.tight_layout()
    figure.savefig(Path(outdir) / "spread.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    plots = [calibration_plot, trim_plot, noise_plot, compliance_plot, spread_plot]
    with ProcessPoolExecutor(max_workers=4) as pool:
        for job in [pool.submit(plot, argv[1], argv[2]) for plot in plots]:
            job.result()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
