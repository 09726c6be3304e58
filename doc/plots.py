#!/usr/bin/env python3
# babreg datasheet plots at the typical corner
# Writes doc/load_step.png, doc/loop_gain.png and doc/whole.png.

import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from run_tests import KIT_INIT, typical_header  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "babreg_core.spice"
CELLS = ["babreg_core", "babreg_pass", "babreg_divider", "babreg_refdiv", "babreg_bias", "babreg_cmp"]


def cell_netlist(name):
    """The drawn core's extraction, the schematic for every other block."""
    if name == "babreg_core":
        return EXTRACTED
    return ROOT / "cells" / f"{name}.spice"


def simulate(bench, params, vectors, folder):
    """Run a bench on the macro at tt and return the columns that wrdata wrote."""
    text = (ROOT / "benches" / bench).read_text()
    title, body = text.split("\n", 1)
    includes = "\n".join(f".include {cell_netlist(name)}" for name in CELLS)
    body = body.replace(".include cells/babreg.spice", f"{includes}\n.include {ROOT / 'cells' / 'babreg.spice'}")
    body = body.replace("$ROOT", str(ROOT))
    data = Path(folder) / f"{bench}.txt"
    body = body.replace(".endc", f"wrdata {data} {' '.join(vectors)}\n.endc", 1)
    values = {"vdd": 1.8, "vref": 0.9, "vtarget": 1.5, **params}
    param_lines = "\n".join(f".param {key}={value}" for key, value in values.items())
    head, tail = body.rsplit(".end", 1)
    deck = Path(folder) / f"{bench}.cir"
    deck.write_text(f"{title}\n{typical_header()}\n{param_lines}\n{head}.end{tail}")
    (Path(folder) / ".spiceinit").write_text(KIT_INIT)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not data.exists():
        sys.exit(f"{bench} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return np.loadtxt(data)


def load_step(folder):
    print("simulating the load step", flush=True)
    columns = simulate("load_step.sp", {"vdd": 1.7}, ["v(vout)"], folder)
    time = columns[:, 0] * 1e6
    load = np.interp(time, [0, 40, 40.5, 80, 80.5, 130], [0.1, 0.1, 10, 10, 0.1, 0.1])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    top.plot(time, columns[:, 1], lw=1)
    top.set_ylabel("VOUT (V)")
    bottom.plot(time, load, lw=1, color="tab:red")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    top.set_xlim(35, 95)
    top.set_title("Load step at tt, VIN 1.7 V, 100 pF, extracted core")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "load_step.png", dpi=90)


def loop_gain(folder):
    print("simulating the loop gain", flush=True)
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    for load in ("100u", "1m", "10m"):
        columns = simulate("loop.sp", {"iload": load}, ["loop_db", "loop_deg"], folder)
        frequency = columns[:, 0]
        magnitude.semilogx(frequency, columns[:, 1], lw=1, label=load.replace("u", " uA").replace("m", " mA"))
        phase.semilogx(frequency, columns[:, 3], lw=1)
    magnitude.axhline(0, color="grey", lw=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gain at VOUT (Tian), tt, extracted core")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loop_gain.png", dpi=90)


def trim_search(folder):
    print("simulating power-up, trim search and load step", flush=True)
    columns = simulate("whole.sp", {}, ["v(vout)", "v(done)"], folder)
    time = columns[:, 0] * 1e6
    supply = np.interp(time, [0, 50, 275], [0, 1.8, 1.8])
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time, supply, lw=1, label="VIN")
    axis.plot(time, columns[:, 1], lw=1, label="VOUT")
    axis.plot(time, columns[:, 3], lw=1, label="TRIM_DONE")
    axis.axvline(70, color="grey", lw=0.5)
    axis.axvline(160, color="grey", lw=0.5)
    axis.text(71, 1.92, "RST_N high", fontsize=7)
    axis.text(161, 1.92, "TRIM_EN low", fontsize=7)
    axis.set_ylim(1.3, 2.0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    axis.set_title("Power-up, search at VREF -4 %, fuses, load step (tt, extracted)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "whole.png", dpi=90)


def main():
    print("extracting the drawn core", flush=True)
    subprocess.run(["make", "layout"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "signoff/babreg.toml", "babreg_core"], cwd=ROOT, check=True)
    if not EXTRACTED.exists():
        sys.exit(f"no extracted core at {EXTRACTED}")
    with tempfile.TemporaryDirectory() as folder:
        load_step(folder)
        loop_gain(folder)
        trim_search(folder)
    print("wrote doc/load_step.png, doc/loop_gain.png and doc/whole.png")


if __name__ == "__main__":
    main()
