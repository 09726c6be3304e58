#!/usr/bin/env python3
# babreg datasheet plots

import io
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from run_tests import CORNERS, KIT_INIT, corner_header  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "babreg_core.spice"
LOGIC = ROOT / "build" / "rtl" / "babreg_trim.spice"
DRAWN = {name: ROOT / "build" / "layout" / name / f"{name}.spice" for name in ("babreg_pass", "babreg_divider")}
CELLS = ["babreg_core", "babreg_pass", "babreg_divider", "babreg_refdiv", "babreg_bias", "babreg_cmp", "babreg_ilim",
         "babreg_pgood", "babreg_trim"]
DOC = ROOT / "doc"
DPI = 90
PARALLEL = 3
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
LOADS = ("100u", "1m", "10m")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def cell_netlist(name):
    """The drawn blocks' extractions, the schematic for every other block."""
    if name == "babreg_core":
        return EXTRACTED
    if name in DRAWN:
        return DRAWN[name]
    if name == "babreg_trim":
        return LOGIC
    return ROOT / "cells" / f"{name}.spice"


def corner_line(supply=True):
    """The three corners' conditions for a figure title."""
    parts = []
    for corner, (_, res, _, temp, vdd) in CORNERS.items():
        passives = "" if res == "nom" else f" res and cap {res}"
        parts.append(f"{corner} {vdd} V {temp} C{passives}" if supply else f"{corner} {temp} C{passives}")
    return ", ".join(parts)


def label(load):
    return load.replace("u", " uA").replace("m", " mA")


def simulate(name, bench, corner, params, vectors, folder, saves=(), edit=None):
    """Run a copy of a bench at one corner; return the wrdata columns and the printed figures."""
    text = (ROOT / "benches" / bench).read_text()
    title, body = text.split("\n", 1)
    if edit:
        body = edit(body)
    includes = "\n".join(f".include {cell_netlist(cell)}" for cell in CELLS)
    body = body.replace(".include cells/babreg.spice", f"{includes}\n.include {ROOT / 'cells' / 'babreg.spice'}")
    body = body.replace("$ROOT", str(ROOT))
    if saves:
        body, found = re.subn(r"^save (.*)$", lambda match: f"save {match.group(1)} {' '.join(saves)}", body,
                              count=1, flags=re.M)
        if not found:
            raise RuntimeError(f"{bench} has no save line for {' '.join(saves)}")

    # one folder per run, each with the kit's set-up
    run = Path(folder) / name
    run.mkdir()
    data = run / "data.txt"
    body = body.replace(".endc", f"wrdata {data} {' '.join(vectors)}\n.endc", 1)
    values = {"vdd": CORNERS[corner][4], "vref": 0.9, "vtarget": 1.5, **params}
    param_lines = "\n".join(f".param {key}={value}" for key, value in values.items())
    head, tail = body.rsplit(".end", 1)
    deck = run / "run.cir"
    deck.write_text(f"{title}\n{corner_header(corner)}\n{param_lines}\n{head}.end{tail}")
    (run / ".spiceinit").write_text(KIT_INIT)

    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, capture_output=True, text=True)
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"{name} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    print(f"  done {name}", flush=True)
    return np.loadtxt(data), figures


def drive_code(body):
    """Drive the divider code pins of the regulation bench from one swept source."""
    fixed = "vtrim 0 0 vin vin vin vin 0 cmp pd_logic pgood babreg_analog"
    if fixed not in body or ".control" not in body:
        raise RuntimeError("regulation bench no longer has the nominal code on its pins")
    body = body.replace(fixed, "vtrim 0 d4 d3 d2 d1 d0 0 cmp pd_logic pgood babreg_analog")

    # code bits at VIN levels through 1 kohm, as the divider bench drives them
    drivers = ["* divider code from one source, bits at VIN levels", "Vcode code 0 0"]
    for bit in range(5):
        weight = 2 ** bit
        drivers.append(f"Bd{bit} d{bit}_source 0 v = vdd*(floor((v(code) + 0.5)/{weight})"
                       f" - 2*floor((v(code) + 0.5)/{2 * weight}))")
        drivers.append(f"Rd{bit} d{bit}_source d{bit} 1k")
    control = "\n".join(drivers) + "\n\n.control\nset num_threads=1\ndc Vcode 0 31 1\n.endc"
    return re.sub(r"\.control.*?\.endc", lambda _: control, body, flags=re.S)


def jobs():
    """Every run that the plots need: name, bench, corner, parameters, vectors, saves, edit."""
    runs = []
    for corner in CORNERS:
        runs.append((f"load_step_{corner}", "load_step.sp", corner, {"vdd": 1.7}, ["v(vout)", "v(pgood)"], (), None))
        for load in LOADS:
            runs.append((f"loop_{corner}_{load}", "loop.sp", corner, {"iload": load},
                         ["loop_db", "loop_deg"], (), None))
        runs.append((f"psrr_{corner}", "psrr.sp", corner, {"vdd": 1.8}, ["rejection"], (), None))
        runs.append((f"noise_{corner}", "noise.sp", corner, {}, ["noise1.onoise_spectrum"], (), None))
        runs.append((f"code_{corner}", "regulation.sp", corner, {}, ["v(vout)"], (), drive_code))
        runs.append((f"wakeup_{corner}", "wakeup.sp", corner, {}, ["v(vout)", "v(pd)", "i(Vin)", "v(pgood)"], ("pd",),
                     None))
        runs.append((f"short_{corner}", "short.sp", corner, {}, ["v(vout)", "i(Vin)", "v(pgood)"], (), None))
    runs.append(("startup_tt", "startup.sp", "tt", {}, ["v(vout)", "v(vin_source)"], (), None))
    runs.append(("whole_tt", "whole.sp", "tt", {},
                 ["v(vout)", "v(done)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
                  "v(xdut.l_strobe)", "v(xdut.l_cmp)", "v(vtrim)"],
                 ("xdut.l_strobe", "xdut.l_cmp"), None))
    return runs


def save(figure, name):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # store with a 64-colour palette, which keeps each plot near 20 kB
    path = DOC / name
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    print(f"wrote doc/{name} ({path.stat().st_size // 1024} kB)", flush=True)


def plot_load_step(results):
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(7, 4.2), gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        columns, figures = results[f"load_step_{corner}"]
        time = columns[:, 0] * 1e6
        text = f"{corner}: -{figures['undershoot_mv']:.0f} / +{figures['overshoot_mv']:.0f} mV"
        for column in range(2):
            axes[0, column].plot(time, columns[:, 1], lw=1, color=COLOURS[corner], label=text)
    time = np.linspace(0, 90, 9001)
    load = np.interp(time, [0, 10, 10.5, 50, 50.5, 90], [0.1, 0.1, 10, 10, 0.1, 0.1])
    for column, start in enumerate((9, 49)):
        axes[1, column].plot(time, load, lw=1, color="black")
        axes[1, column].set_xlim(start, start + 5)
        axes[1, column].set_xlabel("time (us)")
        axes[0, column].set_ylim(1.3, 1.7)
        axes[0, column].grid(lw=0.3)
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[1, 0].set_ylabel("load (mA)")
    axes[0, 0].legend(fontsize=7, loc="lower right")
    axes[0, 0].set_title("100 uA to 10 mA in 0.5 us", fontsize=9)
    axes[0, 1].set_title("10 mA to 100 uA in 0.5 us", fontsize=9)
    figure.suptitle("Load step, VIN 1.7 V, 100 pF MIM, extracted core\n"
                    f"{corner_line(False)}", fontsize=9)
    save(figure, "load_step.png")


def plot_loop(results):
    figure, axes = plt.subplots(2, 3, sharex=True, sharey="row", figsize=(8.4, 4.4))
    for column, load in enumerate(LOADS):
        for corner in CORNERS:
            columns, figures = results[f"loop_{corner}_{load}"]
            frequency = columns[:, 0]
            text = f"{corner}, PM {figures['pm_deg']:.0f} deg"
            axes[0, column].semilogx(frequency, columns[:, 1], lw=1, color=COLOURS[corner], label=text)
            axes[1, column].semilogx(frequency, columns[:, 3], lw=1, color=COLOURS[corner])
        axes[0, column].axhline(0, color="grey", lw=0.5)
        axes[1, column].axhline(-180, color="grey", lw=0.5)
        axes[0, column].set_title(f"{label(load)}", fontsize=9)
        axes[0, column].legend(fontsize=7, loc="lower left")
        axes[1, column].set_xlabel("frequency (Hz)")
        for row in range(2):
            axes[row, column].grid(lw=0.3)
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[1, 0].set_ylim(-225, 15)
    figure.suptitle(f"Loop gain at VOUT (Tian), 100 pF MIM, extracted core\n{corner_line()}", fontsize=9)
    save(figure, "loop_gain.png")


def plot_psrr(results):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        columns, figures = results[f"psrr_{corner}"]
        text = f"{corner}, {figures['psrr_db']:.1f} dB at 1 kHz"
        axis.semilogx(columns[:, 0], columns[:, 1], lw=1, color=COLOURS[corner], label=text)
    axis.axhline(40, color="grey", lw=0.5, ls="--")
    axis.axvline(1e3, color="grey", lw=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"PSRR, 10 mA, VIN 1.8 V, 100 pF MIM, extracted core\n{corner_line(False)}", fontsize=8)
    save(figure, "psrr.png")


def plot_noise(results):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        columns, figures = results[f"noise_{corner}"]
        text = f"{corner}, {figures['vn_uvrms']:.1f} uVrms, 10 Hz to 100 kHz"
        axis.loglog(columns[:, 0], columns[:, 1] * 1e9, lw=1, color=COLOURS[corner], label=text)
        density = [np.interp(frequency, columns[:, 0], columns[:, 1]) * 1e9 for frequency in (10, 1e3, 1e5)]
        print(f"noise {corner}: {density[0]:.0f}, {density[1]:.0f} and {density[2]:.0f} nV/rtHz "
              f"at 10 Hz, 1 kHz and 100 kHz", flush=True)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.grid(lw=0.3, which="both")
    axis.legend(fontsize=8)
    axis.set_title(f"Output noise, 1 mA, reference excluded, extracted core\n{corner_line()}", fontsize=8)
    save(figure, "noise.png")


def plot_code(results):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), gridspec_kw={"height_ratios": [2, 1]})
    codes = np.arange(32)
    ideal = 1.5 * (1 - 0.00375 * (15 - codes))
    top.plot(codes, ideal, lw=0.8, color="black", ls="--", label="1.5 V x (1 - 0.00375 k)")
    for corner in CORNERS:
        columns, _ = results[f"code_{corner}"]
        code = np.rint(columns[:, 0]).astype(int)
        vout = columns[:, 1]
        top.plot(code, vout, marker=".", ms=4, lw=0.8, color=COLOURS[corner], label=corner)
        error = 1000 * (vout - ideal[code])
        bottom.plot(code, error, marker=".", ms=4, lw=0.8, color=COLOURS[corner])
        steps = 1000 * np.diff(vout)
        print(f"code sweep {corner}: VOUT {vout[0]:.4f} V at d = 0, {vout[15]:.4f} V at d = 15, "
              f"{vout[31]:.4f} V at d = 31, {error.min():.2f} mV to {error.max():.2f} mV from the formula, "
              f"steps {steps.min():.2f} mV to {steps.max():.2f} mV", flush=True)
    top.set_ylabel("VOUT (V)")
    top.legend(fontsize=8)
    top.grid(lw=0.3)
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("divider code d (fuse code k = 15 - d)")
    bottom.grid(lw=0.3)
    bottom.set_xlim(-0.5, 31.5)
    top.set_title(f"VOUT against the divider code, 1 mA, VREF 0.9 V, extracted core\n{corner_line()}", fontsize=8)
    save(figure, "code.png")


def plot_startup(results):
    columns, figures = results["startup_tt"]
    time = columns[:, 0] * 1e6
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(8, 3))
    ramps = [("10 us ramp", 0, 60, "fast_settle_us"), ("50 us ramp", 260, 400, "medium_settle_us"),
             ("1 ms ramp", 520, 1720, "slow_settle_us")]
    for axis, (title, start, stop, settle) in zip(axes, ramps):
        picked = (time >= start) & (time <= stop)
        axis.plot(time[picked] - start, columns[picked, 3], lw=1, color="grey", label="VIN")
        axis.plot(time[picked] - start, columns[picked, 1], lw=1, color=COLOURS["tt"], label="VOUT")
        if figures[settle] > 0:
            settled = f"within 1 % {figures[settle]:.1f} us after VIN 1.7 V"
        else:
            settled = "within 1 % as VIN reaches 1.7 V"
        axis.set_title(f"{title}\n{settled}", fontsize=8)
        axis.set_xlabel("time from ramp start (us)")
        axis.grid(lw=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Power-up, 100 uA resistive load, tt, 27 C, VIN 1.8 V, extracted core", fontsize=10)
    save(figure, "startup.png")


def plot_whole(results):
    columns, _ = results["whole_tt"]
    time = columns[:, 0] * 1e6
    supply = np.interp(time, [0, 50, 320], [0, 1.8, 1.8])
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time, supply, lw=1, label="VIN")
    axis.plot(time, columns[:, 1], lw=1, label="VOUT")
    axis.plot(time, columns[:, 3], lw=1, label="TRIM_DONE")
    axis.axvline(70, color="grey", lw=0.5)
    axis.axvline(160, color="grey", lw=0.5)
    axis.text(71, 1.92, "RST_N high", fontsize=7)
    axis.text(161, 1.92, "TRIM_EN low", fontsize=7)
    axis.axvspan(190, 220, color="grey", alpha=0.2, lw=0)
    axis.text(191, 1.84, "PD high", fontsize=7)
    axis.set_ylim(1.3, 2.0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8, loc="center left")
    axis.set_title("Power-up, search at VREF -4 %, fuses, power-down, load step (tt, extracted core)", fontsize=9)
    save(figure, "whole.png")


def plot_wakeup(results):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(8, 3))
    windows = [("100 uA", 20, "wakeup_light_us"), ("10 mA", 100, "wakeup_heavy_us")]
    for axis, (load, falls, figure_name) in zip(axes, windows):
        times = []
        for corner in CORNERS:
            columns, figures = results[f"wakeup_{corner}"]
            time = columns[:, 0] * 1e6 - falls
            picked = (time >= -2) & (time <= 20)
            axis.plot(time[picked], columns[picked, 1], lw=1, color=COLOURS[corner], label=corner)
            times.append(f"{corner} {figures[figure_name]:.1f} us")
        axis.axvline(0, color="grey", lw=0.5)
        axis.set_title(f"{load}: within 1 % after " + ", ".join(times), fontsize=8)
        axis.set_xlabel("time from PD falling (us)")
        axis.grid(lw=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Wake-up from power-down, resistive loads, {corner_line()}", fontsize=9)
    save(figure, "wakeup.png")


def plot_short(results):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    for corner in CORNERS:
        columns, figures = results[f"short_{corner}"]
        time = columns[:, 0] * 1e6
        picked = time <= 60
        text = (f"{corner}: {figures['short_current_ma']:.1f} mA held, "
                f"back within 1 % {figures['release_settle_us']:.1f} us after")
        top.plot(time[picked], -1000 * columns[picked, 3], lw=1, color=COLOURS[corner], label=text)
        bottom.plot(time[picked], columns[picked, 1], lw=1, color=COLOURS[corner])
    for axis in (top, bottom):
        axis.axvspan(5, 35, color="grey", alpha=0.15, lw=0)
        axis.grid(lw=0.3)
    top.set_ylabel("VIN current (mA)")
    top.set_ylim(0, 80)
    top.legend(fontsize=7, loc="upper right")
    bottom.set_ylabel("VOUT (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"VOUT shorted through 1 ohm from 5 us to 35 us, 100 uA, extracted blocks\n{corner_line()}",
                  fontsize=8)
    save(figure, "short.png")


def plot_power_good(results):
    figure, axes = plt.subplots(2, 3, sharex="col", figsize=(8.4, 3.8), gridspec_kw={"height_ratios": [2, 1]})
    views = [("wake-up, 100 uA", "wakeup", 18, 28, 1, 7), ("load step, VIN 1.7 V", "load_step", 9, 14, 1, 3),
             ("1 ohm short", "short", 3, 10, 1, 5)]
    for column, (title, run, start, stop, vout, pgood) in enumerate(views):
        for corner in CORNERS:
            columns, _ = results[f"{run}_{corner}"]
            time = columns[:, 0] * 1e6
            picked = (time >= start) & (time <= stop)
            axes[0, column].plot(time[picked], columns[picked, vout], lw=1, color=COLOURS[corner], label=corner)
            axes[1, column].plot(time[picked], columns[picked, pgood], lw=1, color=COLOURS[corner])
        axes[0, column].set_title(title, fontsize=8)
        axes[1, column].set_ylim(-0.2, 2.2)
        axes[1, column].set_xlabel("time (us)")
        for row in range(2):
            axes[row, column].grid(lw=0.3)
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[1, 0].set_ylabel("PGOOD (V)")
    axes[0, 0].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"PGOOD with VOUT, extracted blocks, {corner_line()}", fontsize=9)
    save(figure, "power_good.png")


def plot_trim(results):
    columns, figures = results["whole_tt"]
    time = columns[:, 0] * 1e6
    bits = [columns[:, 2 * k + 1] > 0.9 for k in range(2, 7)]
    code = -16 * bits[0] + 8 * bits[1] + 4 * bits[2] + 2 * bits[3] + bits[4]

    # codes in mid-cycle, away from the glitches that the bits make as they switch
    samples = code[np.searchsorted(time, np.arange(75, 155, 5))]
    tried = [int(value) for index, value in enumerate(samples) if index == 0 or value != samples[index - 1]]
    before = np.mean(columns[(time > 65) & (time < 70), 1])
    print(f"trim search: VOUT {before:.4f} V before the search, TRIM_CODE "
          f"{', '.join(str(value) for value in tried)}", flush=True)
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 4.6),
                                                 gridspec_kw={"height_ratios": [2, 1, 1]})
    top.plot(time, columns[:, 1], lw=1, color=COLOURS["tt"], label="VOUT")
    top.plot(time, columns[:, 19], lw=1, color="black", ls="--", label="VTRIM")
    top.set_ylim(1.42, 1.54)
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    for offset, (column, name) in enumerate(((15, "STROBE"), (17, "CMP"), (3, "TRIM_DONE"))):
        middle.plot(time, columns[:, column] + 2.4 * offset, lw=1, color="black")
    middle.set_yticks([0.9, 3.3, 5.7], ["STROBE", "CMP", "TRIM_DONE"], fontsize=7)
    middle.set_ylim(-0.4, 7.6)
    bottom.step(time, code, where="post", lw=1, color="black")
    bottom.set_ylabel("TRIM_CODE k", fontsize=8)
    bottom.set_ylim(-17, 2)
    bottom.set_yticks([-16, -8, 0])
    bottom.set_xlabel("time (us)")
    for axis in (top, middle, bottom):
        axis.axvline(70, color="grey", lw=0.5)
        axis.grid(lw=0.3)
    top.set_xlim(60, 160)
    top.set_title(f"Trim search, VREF 4 % low, 1 mA, 200 kHz, tt, 27 C, VIN 1.8 V, extracted core\n"
                  f"RST_N released at 70 us, TRIM_DONE {figures['done_us']:.1f} us later, "
                  f"k = {figures['trim_code']:.0f}", fontsize=8)
    save(figure, "trim_search.png")


def main():
    print("extracting the drawn blocks", flush=True)
    subprocess.run(["make", "rtl", "layout"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "signoff/babreg.toml", "babreg_core"], cwd=ROOT, check=True)
    for netlist in [EXTRACTED, *DRAWN.values()]:
        if not netlist.exists():
            sys.exit(f"no extraction at {netlist}")

    # run every deck, three at a time
    runs = jobs()
    print(f"simulating {len(runs)} decks, {PARALLEL} at a time", flush=True)
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {run[0]: pool.submit(simulate, *run[:5], folder, *run[5:]) for run in runs}
        try:
            results = {name: future.result() for name, future in futures.items()}
        except RuntimeError as error:
            for future in futures.values():
                future.cancel()
            sys.exit(str(error))

    # plot
    plot_load_step(results)
    plot_loop(results)
    plot_psrr(results)
    plot_noise(results)
    plot_code(results)
    plot_startup(results)
    plot_whole(results)
    plot_wakeup(results)
    plot_short(results)
    plot_power_good(results)
    plot_trim(results)

    # figures quoted in the datasheet's captions
    print("figures of these runs:")
    for name, (_, figures) in results.items():
        shown = ", ".join(f"{key} = {value:.4g}" for key, value in figures.items())
        print(f"  {name}: {shown}")


if __name__ == "__main__":
    main()
