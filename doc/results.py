#!/usr/bin/env python3
# babreg results tables from a sign-off run

import csv
import hashlib
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "babreg"
README = ROOT / "README.md"
RESULTS = ROOT / "doc" / "results.md"
DATASHEET = ROOT / "doc" / "datasheet.md"
START = "<!-- results:start -->"
END = "<!-- results:end -->"
PD_START = "<!-- power-down:start -->"
PD_END = "<!-- power-down:end -->"
PD_ROWS = [
    ("pd_current", "Power-down current", "uA"),
    ("pd_vout", "VOUT in power-down", "mV"),
    ("pd_discharge", "VOUT below 150 mV after PD rises", "us"),
    ("wakeup", "Wake-up, worst of 100 uA and 10 mA", "us"),
    ("wakeup_overshoot", "Wake-up overshoot", "mV"),
    ("wakeup_supply", "Peak VIN current while waking", "mA"),
    ("pd_recovery", "Regulation after a 200 ns pulse and 100 kHz toggling", "us"),
]

PROTECTION_START = "<!-- protection:start -->"
PROTECTION_END = "<!-- protection:end -->"
PROTECTION_ROWS = [
    ("short_current", "VIN current held in a 1 ohm short", "at most 40", "mA"),
    ("limit_ripple", "Held current, peak to peak over its mean, 1 ohm and 20 ohm", "at most 10", "pct"),
    ("short_release", "VOUT within 1 % after the short ends", "at most 20", "us"),
    ("short_release_overshoot", "VOUT overshoot after the short ends", "at most 250", "mV"),
    ("limit_headroom", "Load on a ramp with VOUT within 5 %", "at least 15", "mA"),
    ("limit_wakeup", "Wake-up into 150 ohm", "at most 20", "us"),
    ("pg_short", "PGOOD low after the short starts", "at most 10", "us"),
    ("pg_wake", "PGOOD rise after VOUT passes 92 % on a wake-up", "at most 2", "us"),
    ("pg_wake_early", "VOUT below 90 % while PGOOD is high, three wake-ups", "at most 0", "mV"),
    ("pg_pulse", "PGOOD high after a 200 ns PD pulse before VOUT is back", "at most 0", "us"),
    ("pg_power_down", "Highest PGOOD while PD is high", "at most 10", "pct of VIN"),
    ("pg_steps", "Lowest PGOOD through the load step", "at least 90", "pct of VIN"),
]
PROTECTION_CORNER_ROWS = [
    ("limit_trip", "Limit trip with VOUT 5 % low, each corner at its own VIN", "at least 20", "mA"),
    ("pg_deglitch", "PGOOD delay after VFB steps to 85 % of VR1", "at least 0.5", "us"),
    ("pg_current", "Power-good block's VIN current", "at most 1.5", "uA"),
    ("refdiv_tap", "VR1 and VR2 against their ratios with the 92 % tap", "at most 0.001", "V/V"),
    ("model_short", "Model's held short current against the transistors'", "at most 20", "pct"),
]

ROWS = [
    ("undershoot", "Undershoot, 100 uA to 10 mA in 0.5 us, VIN 1.7 V", "at most 250", "extracted blocks"),
    ("undershoot_stretch", "Undershoot (stretch), VIN 1.7 V", "at most 150", "extracted blocks"),
    ("overshoot", "Overshoot, 10 mA to 100 uA in 0.5 us", "at most 250", "extracted blocks"),
    ("phase_margin", "Phase margin at 100 uA, 1 mA, 10 mA", "at least 45", "extracted blocks"),
    ("phase_margin_supply", "Phase margin at 100 uA, 1 mA, 10 mA, VIN 1.7 V and 1.98 V", "at least 45",
     "extracted blocks"),
    ("loop_gain_dc", "Loop gain at 10 Hz, 100 uA to 10 mA, VIN 1.7 V and 1.98 V", "at least 60", "extracted blocks"),
    ("noise", "Output noise, 10 Hz to 100 kHz, 1 mA", "at most 80", "extracted blocks"),
    ("noise_hot", "Output noise at the ff corner, 10 Hz to 100 kHz, 1 mA", "at most 80", "extracted blocks"),
    ("noise_stretch", "Output noise (stretch), 10 Hz to 100 kHz, 1 mA", "at most 40", "extracted blocks"),
    ("trim_accuracy", "VOUT error after trim, reference -4 % and +4 %", "at most 1", "extracted blocks"),
    ("trim_mismatch", "VOUT error after trim over 20 mismatch samples, reference within 4 %", "at most 1",
     "model search on transistor code sweeps"),
    ("untrimmed_spread", "VOUT error before trim over 20 mismatch samples (stretch, reported)", "reported",
     "transistor code sweeps"),
    ("comparator_offset", "Comparator offset sigma, 30 samples", "at most 2.5", "schematic"),
    ("psrr", "PSRR at 1 kHz, 10 mA, VIN 1.8 V", "at least 40", "extracted blocks"),
    ("quiescent", "Quiescent current at 100 uA, 10 samples", "at most 80", "extracted blocks"),
    ("whole", "Whole circuit, VOUT error after trim at 1 mA", "at most 1", "extracted blocks"),
    ("regulation", "Line and load regulation", "at most 1", "extracted blocks"),
    ("startup", "Start-up settling from VIN at 1.7 V, 10 us, 50 us and 1 ms ramps", "at most 100", "extracted blocks"),
    ("startup_overshoot", "Start-up overshoot, worst ramp", "at most 150", "extracted blocks"),
    ("bias_restart", "Bias restart after power-down, VIN steady", "at most 5", "schematic"),
    ("bias_after_ramp", "Bias settling after a 10 us VIN ramp, VIN 1.7 V and 1.98 V", "at most 5", "schematic"),
    ("wakeup", "Wake-up from power-down to within 1 %, 100 uA and 10 mA, VIN 1.7 V and 1.98 V", "at most 20",
     "extracted blocks"),
    ("wakeup_overshoot", "Wake-up overshoot", "at most 150", "extracted blocks"),
    ("wakeup_supply", "Peak VIN current while waking", "at most 30", "extracted blocks"),
    ("pd_current", "Power-down current, no load", "at most 1", "extracted blocks"),
    ("pd_current_hot", "Power-down current at ff, 85 C, VIN 1.98 V", "at most 40", "extracted blocks"),
    ("pd_vout", "VOUT in power-down", "at most 50", "extracted blocks"),
    ("pd_discharge", "VOUT below 150 mV after PD rises, no load", "at most 20", "extracted blocks"),
    ("pd_recovery", "Regulation after a 200 ns PD pulse and 100 kHz PD toggling", "at most 20", "extracted blocks"),
    ("ea_gain", "Error amplifier DC gain at 10 mA", "at least 1500", "extracted blocks"),
    ("ea_pair_margin", "Amplifier pair above saturation, 100 uA, VREF nominal and 4 % low", "at least 50",
     "amplifier schematic"),
    ("ea_output_margin", "Amplifier output side above saturation, 100 uA", "at least 0", "amplifier schematic"),
    ("gain_margin", "Loop gain margin, 100 uA to 10 mA", "at least 10", "extracted blocks"),
    ("short_current", "VIN current held in a 1 ohm short, VIN 1.7 V and 1.98 V", "at most 40", "extracted blocks"),
    ("limit_headroom", "Load with VOUT within 5 % on a ramp, VIN 1.7 V and 1.98 V", "at least 15", "extracted blocks"),
    ("limit_trip", "Current limit trip with VOUT 5 % low", "at least 20", "extracted blocks"),
    ("pg_wake", "PGOOD rise after VOUT passes 92 % on a wake-up, VIN 1.7 V and 1.98 V", "at most 2",
     "extracted blocks"),
    ("pg_current", "Power-good block's VIN current", "at most 1.5", "schematic"),
    ("model_undershoot", "Model undershoot against the transistors'", "at most 20", "model and extracted blocks"),
    ("model_short", "Model held short current against the transistors'", "at most 20", "model and extracted blocks"),
    ("model_enhancer", "Model undershoot without the enhancer over with it", "at least 1.2", "model"),
    ("logic_bench", "Trim logic testbench around the model, failed checks", "at most 0", "RTL and model"),
    ("logic_reset", "Trim logic outputs unknown in reset", "at most 0", "RTL"),
    ("flow_routing", "Trim logic routing violations, OpenROAD on sky130hd", "at most 0", "routed trim logic"),
    ("flow_setup", "Trim logic setup slack, slow and fast, 5 % derate", "at least 0", "routed trim logic"),
    ("flow_hold", "Trim logic hold slack, slow and fast, 5 % derate", "at least 0", "routed trim logic"),
]

# where each bench's figures come from
SOURCE = ("drawn core, pass device and divider as their capacitance extractions, with the other blocks "
          "as schematics and the trim logic as the flow's routed netlist of the PDK's cells")
ENHANCER_ROWS = ("m10_rest", "m8_rest", "enhancer_pulldown_margin", "enhancer_pullup_margin",
                 "enhancer_pulldown_mismatch", "enhancer_pullup_mismatch")
# rows whose benches hold no part of the core
SCHEMATIC_ROWS = ("bias_restart", "bias_restart_cold", "bias_after_ramp", "bias_ea", "bias_sre", "startup_branch",
                  "comparator_offset", "pg_current", "pg_deglitch", "refdiv_tap")
# rows whose benches hold one drawn block alone
BLOCK_ROWS = {"pass_drive": "extracted pass device", "divider_switch": "extracted divider"}
# rows of the model, the logic and the flow, whose source is their own
OWN_SOURCES = {row: source for row, _, _, source in ROWS
               if row.startswith(("model_", "logic_", "flow_", "trim_mismatch", "untrimmed"))}
# the amplifier's headroom bench probes the amplifier's and enhancer's schematics
AMPLIFIER_ROWS = ("ea_pair_margin", "ea_output_margin", "ea_tail_headroom", "ea_bias_margin")
AMPLIFIER_SOURCE = "amplifier and enhancer schematics (DC figures, which a capacitance-only extraction leaves unchanged)"
ENHANCER_SOURCE = "enhancer schematic (DC figures, which a capacitance-only extraction leaves unchanged)"


def read_run():
    """Figures of the last sign-off run, and a digest of the inputs it read."""
    values_path = RUN / "spec" / "values.csv"
    report_path = RUN / "report.json"
    if not values_path.exists() or not report_path.exists():
        sys.exit(f"no sign-off run in {RUN}: run 'signoff run signoff/babreg.toml' first")
    report = json.loads(report_path.read_text())
    inputs = report.get("inputs")
    if not inputs:
        sys.exit(f"{report_path} lists no inputs")
    digest = hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()[:12]
    figures = {}
    with values_path.open() as handle:
        for record in csv.DictReader(handle):
            figures.setdefault(record["row"], []).append(record)
    return figures, digest, report.get("verdict", "unknown")


def worst_at(records, corner, bound):
    """Worst value of a row's records at one corner, by the direction of its limit."""
    picked = [float(r["value"]) for r in records if r["where"].split()[0].rstrip(",") == corner]
    if not picked:
        return None
    if bound == "reported" or not bound.startswith("at least"):
        return max(picked)
    return min(picked)


def corner_table(figures, corners, caption):
    """Markdown table of the main rows, worst value at each corner."""
    lines = [caption, "", "| Row | Limit | " + " | ".join(corners) + " | Unit | Source |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row, label, bound, source in ROWS:
        records = figures.get(row, [])
        unit = records[0]["unit"] if records else ""
        shown = []
        for corner in corners:
            value = worst_at(records, corner, bound)
            shown.append("not run" if value is None else f"{value:.4g}")
        lines.append(f"| {label} | {bound} | " + " | ".join(shown) + f" | {unit} | {source} |")
    return lines


def power_down_table(figures, caption):
    """Markdown table of the power-down rows at each corner and end of VIN."""
    places = [("tt", "1.7"), ("tt", "1.98"), ("ss", "1.7"), ("ss", "1.98"), ("ff", "1.7"), ("ff", "1.98")]
    lines = [caption, "", "| Figure | " + " | ".join(f"{corner}, {vdd} V" for corner, vdd in places) + " | Unit |",
             "|---|" + "---|" * len(places) + "---|"]
    for row, label, unit in PD_ROWS:
        records = figures.get(row, [])
        if row == "pd_current":
            records = figures.get("pd_current_corners", [])
        shown = []
        for corner, vdd in places:
            picked = [float(r["value"]) for r in records
                      if r["where"].split()[0] == corner and f"vdd={vdd}" in r["where"]]
            shown.append(f"{max(picked):.4g}" if picked else "not run")
        lines.append(f"| {label} | " + " | ".join(shown) + f" | {unit} |")
    return lines


def protection_tables(figures, caption):
    """Markdown tables of the current limit's and power-good's rows, at each corner and VIN."""
    places = [("tt", "1.7"), ("tt", "1.98"), ("ss", "1.7"), ("ss", "1.98"), ("ff", "1.7"), ("ff", "1.98")]
    lines = [caption, "", "| Figure | Limit | " + " | ".join(f"{corner}, {vdd} V" for corner, vdd in places) + " | Unit |",
             "|---|---|" + "---|" * len(places) + "---|"]
    for row, label, bound, unit in PROTECTION_ROWS:
        records = figures.get(row, [])
        shown = []
        for corner, vdd in places:
            picked = [float(r["value"]) for r in records
                      if r["where"].split()[0] == corner and f"vdd={vdd}" in r["where"]]
            worst = min if bound.startswith("at least") else max
            shown.append(f"{worst(picked):.4g}" if picked else "not run")
        lines.append(f"| {label} | {bound} | " + " | ".join(shown) + f" | {unit} |")
    corners = ("tt", "ss", "ff")
    lines += ["", "| Figure | Limit | " + " | ".join(corners) + " | Unit |",
              "|---|---|" + "---|" * len(corners) + "---|"]
    for row, label, bound, unit in PROTECTION_CORNER_ROWS:
        shown = []
        for corner in corners:
            value = worst_at(figures.get(row, []), corner, bound)
            shown.append("not run" if value is None else f"{value:.4g}")
        lines.append(f"| {label} | {bound} | " + " | ".join(shown) + f" | {unit} |")
    return lines


def run_seconds(folder):
    """Seconds from the first to the last file written in a run folder."""
    deck, log = folder / "run.sp", folder / "run.log"
    if deck.exists() and log.exists():
        return log.stat().st_mtime - deck.stat().st_mtime
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if times else 0.0


def time_table():
    """Markdown table of each bench's summed run time, in the rows and under the faults."""
    benches = {}
    for stage, spec in [("rows", RUN / "spec")] + [(f"fault {path.name}", path / "run" / "spec")
                                                  for path in sorted((RUN / "faults").glob("*"))]:
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            runs = [folder for folder in bench.iterdir() if folder.is_dir()]
            if runs:
                entry = benches.setdefault((bench.name, stage), [0, 0.0])
                entry[0] += len(runs)
                entry[1] += sum(run_seconds(folder) for folder in runs)
    if not benches:
        sys.exit(f"no run folders under {RUN / 'spec'}")
    lines = ["| Bench | Stage | Runs | Run time | Unit |", "|---|---|---|---|---|"]
    for (bench, stage), (count, seconds) in sorted(benches.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {stage} | {count} | {seconds:.0f} | s |")
    total = sum(seconds for _, seconds in benches.values())
    lines.append(f"| all | | {sum(count for count, _ in benches.values())} | {total:.0f} | s |")
    return lines


def fill(path, lines, start=START, end=END):
    """Replace the marked region of a document with generated lines."""
    text = path.read_text()
    if start not in text or end not in text:
        sys.exit(f"{path} has no {start} and {end} markers")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + start + "\n" + "\n".join(lines) + "\n" + end + tail)


def main():
    print("reading the sign-off run", flush=True)
    figures, digest, verdict = read_run()
    run_name = f"signoff run signoff/babreg.toml, inputs {digest}"

    print("writing the typical table into README.md", flush=True)
    fill(README, corner_table(
        figures, ("tt",),
        f"Typical corner (tt, 27 C), {SOURCE}, with junction areas. Run: {run_name}. Written by doc/results.py."))

    print("writing the corner table into doc/datasheet.md", flush=True)
    fill(DATASHEET, corner_table(
        figures, ("tt", "ss", "ff"),
        f"Worst value at each corner, {SOURCE}. Run: {run_name}. Written by doc/results.py."))

    print("writing the power-down table into doc/datasheet.md", flush=True)
    fill(DATASHEET, power_down_table(
        figures, f"Worst value at each corner and VIN, {SOURCE}. Run: {run_name}. Written by doc/results.py."),
        PD_START, PD_END)

    print("writing the current-limit and power-good tables into doc/datasheet.md", flush=True)
    fill(DATASHEET, protection_tables(
        figures, f"Worst value at each corner and VIN, {SOURCE}. Run: {run_name}. Written by doc/results.py."),
        PROTECTION_START, PROTECTION_END)

    print("writing doc/results.md", flush=True)
    out = [
        "# Results at every corner",
        "",
        f"Generated by doc/results.py from {run_name}. Unless the source column says otherwise, a figure is from the {SOURCE}.",
        "",
        "| Row | Where | Value | Unit | Source |",
        "|---|---|---|---|---|",
    ]
    for row, records in figures.items():
        for record in records:
            netlist = record.get("netlist")
            if row in OWN_SOURCES:
                source = OWN_SOURCES[row]
            elif row in ENHANCER_ROWS:
                source = ENHANCER_SOURCE
            elif row in AMPLIFIER_ROWS:
                source = AMPLIFIER_SOURCE
            elif row in SCHEMATIC_ROWS:
                source = "schematic"
            elif row in BLOCK_ROWS:
                source = BLOCK_ROWS[row]
            elif netlist in ("layout", "configured"):
                source = "extracted blocks"
            elif netlist == "schematic":
                source = "extracted blocks, other blocks schematic"
            else:
                sys.exit(f"row {row} gives no netlist in the run")
            out.append(f"| {row} | {record['where']} | {float(record['value']):.4g} | {record['unit']} | {source} |")
    out += [
        "",
        "## Run time of each bench",
        "",
        f"Summed over the run folders of {run_name}, from each deck's start to its log's last line. "
        "Every run is one single-threaded ngspice process, and CI runs one per core, so a deck's run time is close "
        "to its CPU time. The command benches model_step and flow run several processes at once, so theirs is wall time. "
        "Builds, the measurement tests and the drawn core's own sign-off are not in the table; the README gives the "
        "CPU time of a whole CI run.",
        "",
    ] + time_table()
    RESULTS.write_text("\n".join(out) + "\n")
    print(f"done, verdict of that run: {verdict}")


if __name__ == "__main__":
    main()
