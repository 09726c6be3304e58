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

ROWS = [
    ("undershoot", "Undershoot, 100 uA to 10 mA in 0.5 us, VIN 1.7 V", "at most 250"),
    ("overshoot", "Overshoot, 10 mA to 100 uA in 0.5 us", "at most 250"),
    ("phase_margin", "Phase margin at 100 uA, 1 mA, 10 mA", "at least 45"),
    ("noise", "Output noise, 10 Hz to 100 kHz, 1 mA", "at most 80"),
    ("trim_accuracy", "VOUT error after trim, reference -4 % and +4 %", "at most 1"),
    ("comparator_offset", "Comparator offset sigma, 30 samples", "at most 2.5"),
    ("psrr", "PSRR at 1 kHz, 10 mA, VIN 1.8 V", "at least 40"),
    ("quiescent", "Quiescent current at 100 uA, 10 samples", "at most 80"),
    ("whole", "Whole circuit, VOUT error after trim at 1 mA", "at most 1"),
    ("regulation", "Line and load regulation", "at most 1"),
    ("startup", "Start-up settling from VIN at 1.7 V, 10 us, 50 us and 1 ms ramps", "at most 100"),
    ("startup_overshoot", "Start-up overshoot, worst ramp", "at most 150"),
    ("bias_restart", "Bias restart from zero current, VIN steady", "at most 20"),
    ("ea_gain", "Error amplifier DC gain at 10 mA", "at least 1500"),
    ("gain_margin", "Loop gain margin, 100 uA to 10 mA", "at least 10"),
]

# where each bench's figures come from
SOURCE = "extracted core (capacitance only) with the other blocks as schematics"
ENHANCER_ROWS = ("m10_rest", "m8_rest", "enhancer_pulldown_margin", "enhancer_pullup_margin",
                 "enhancer_pulldown_mismatch", "enhancer_pullup_mismatch")
# rows whose benches hold no part of the core
SCHEMATIC_ROWS = ("bias_restart", "bias_restart_cold", "bias_ea", "bias_sre", "startup_branch", "pass_drive",
                  "divider_switch", "comparator_offset")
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
    return min(picked) if bound.startswith("at least") else max(picked)


def corner_table(figures, corners, caption):
    """Markdown table of the main rows, worst value at each corner."""
    lines = [caption, "", "| Row | Limit | " + " | ".join(corners) + " | Unit |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row, label, bound in ROWS:
        records = figures.get(row, [])
        unit = records[0]["unit"] if records else ""
        shown = []
        for corner in corners:
            value = worst_at(records, corner, bound)
            shown.append("not run" if value is None else f"{value:.4g}")
        lines.append(f"| {label} | {bound} | " + " | ".join(shown) + f" | {unit} |")
    return lines


def fill(path, lines):
    """Replace the marked region of a document with generated lines."""
    text = path.read_text()
    if START not in text or END not in text:
        sys.exit(f"{path} has no results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    path.write_text(head + START + "\n" + "\n".join(lines) + "\n" + END + tail)


def main():
    print("reading the sign-off run", flush=True)
    figures, digest, verdict = read_run()
    run_name = f"signoff run signoff/babreg.toml, inputs {digest}"

    print("writing the typical table into README.md", flush=True)
    fill(README, corner_table(
        figures, ("tt",),
        f"Typical corner (tt, 27 C), {SOURCE}, junction areas and estimated wire loads. Run: {run_name}. Written by doc/results.py."))

    print("writing the corner table into doc/datasheet.md", flush=True)
    fill(DATASHEET, corner_table(
        figures, ("tt", "ss", "ff"),
        f"Worst value at each corner, {SOURCE}. Run: {run_name}. Written by doc/results.py."))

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
            if row in ENHANCER_ROWS:
                source = ENHANCER_SOURCE
            elif row in SCHEMATIC_ROWS:
                source = "schematic"
            elif netlist in ("layout", "configured"):
                source = "extracted core"
            elif netlist == "schematic":
                source = "extracted core, other blocks schematic"
            else:
                sys.exit(f"row {row} gives no netlist in the run")
            out.append(f"| {row} | {record['where']} | {float(record['value']):.4g} | {record['unit']} | {source} |")
    RESULTS.write_text("\n".join(out) + "\n")
    print(f"done, verdict of that run: {verdict}")


if __name__ == "__main__":
    main()
