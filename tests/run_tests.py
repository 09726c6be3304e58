#!/usr/bin/env python3
# babreg measurement tests

import contextlib
import importlib.util
import io
import math
import os
import re
import subprocess
import sys
import tempfile
from importlib.machinery import SourceFileLoader
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# the kit's ngspice set-up, without which BSIM mishandles nf
KIT_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

BOLTZMANN = 1.380649e-23
RAIL_FARAD = 4 * 2e-15 * (111.65 + 0.15) ** 2


# process, resistor and capacitor corner, temperature and supply of each sign-off corner
CORNERS = {
    "tt": ("tt", "nom", "nom", 27, 1.8),
    "ss": ("ss", "high", "high", -20, 1.7),
    "ff": ("ff", "low", "low", 85, 1.98),
}


def corner_header(corner):
    process, res, cap, temp, _ = CORNERS[corner]
    continuous = MODELS / "continuous"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous / name}.spice")

    # the rescap files spell the nominal corner "typical"
    rescap = f"res_{res}__cap_{cap}".replace("nom", "typical")
    lines += [
        f".include {MODELS / 'corners' / f'{process}.spice'}",
        f".include {MODELS / 'corners' / process / 'specialized_cells.spice'}",
        f".include {MODELS / 'rescap' / f'{rescap}.spice'}",
        f".include {MODELS / 'rescap' / f'{rescap}__lin.spice'}",
        f".include {CELLS}",
        f".temp {temp}",
    ]
    return "\n".join(lines)


def typical_header():
    return corner_header("tt")


def run_bench(bench, fixture, params):
    """Run a deck, its macro replaced by a fixture if one is named; return the printed figures."""
    text = (ROOT / bench).read_text()
    title, body = text.split("\n", 1)
    if fixture:
        body = re.sub(r"^\.include cells/\S+$", f".include {CASES / fixture}", body, count=1, flags=re.M)
    body = body.replace("$ROOT", str(ROOT))
    values = {"vdd": 1.8, "vref": 0.9, "vtarget": 1.5, **params}
    param_lines = "\n".join(f".param {key}={value}" for key, value in values.items())
    head, tail = body.rsplit(".end", 1)
    deck = f"{title}\n{typical_header()}\n{param_lines}\n{head}.end{tail}"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck)
        (Path(folder) / ".spiceinit").write_text(KIT_INIT)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return figures


def loop_figures(tank_henry=None):
    """Worst phase margin, last crossover, crossing count and gain margin of the test loop."""
    def loop(frequency):
        s = 2j * math.pi * frequency
        gate = 1 / (1 / 1e6 + s * 10e-12)
        if tank_henry:
            gate += 1 / (1 / 30e3 + 1 / (s * tank_henry) + s * 1e-12)
        load = 1 / (1 / 1e3 + 1 / 10e3)
        drive = load / (1 + s * load * RAIL_FARAD)
        return 0.5 * 100e-6 * gate * 10e-3 * drive

    points = [10 * 10 ** (k / 20000) for k in range(160001)]
    gains, phases, unwrapped = [], [], 0.0
    for frequency in points:
        value = loop(frequency)
        angle = math.degrees(math.atan2(value.imag, value.real))
        if phases:
            while angle - phases[-1] > 180:
                angle -= 360
            while angle - phases[-1] < -180:
                angle += 360
        phases.append(angle)
        gains.append(20 * math.log10(abs(value)))
    margins, unity = [], None
    for k in range(1, len(points)):
        if gains[k - 1] * gains[k] <= 0 and gains[k - 1] != gains[k]:
            margins.append(180 + phases[k])
            unity = points[k]
    gain_margin = -gains[-1]
    for k in range(len(points)):
        if phases[k] <= -180:
            gain_margin = -gains[k]
            break
    return min(margins), unity, len(margins), gain_margin


def tank_henry(resonance):
    return 1 / ((2 * math.pi * resonance) ** 2 * 1e-12)


def resistor_noise():
    resistance = 10e3
    corner = 1 / (2 * math.pi * resistance * RAIL_FARAD)
    density = 4 * BOLTZMANN * 300.15 * resistance
    power = density * corner * (math.atan(1e5 / corner) - math.atan(10 / corner))
    return 1e6 * math.sqrt(power)


TWO_POLE = loop_figures()
TANK_LATE = loop_figures(tank_henry(10e6))
TANK_EARLY = loop_figures(tank_henry(20e6))

# deck, fixture, parameters, expected figures as (value, tolerance), or None
# for a figure that a broken run must not print, or (name of another figure,
# relative tolerance)
CASES_TABLE = [
    ("benches/load_step.sp", "step_known.spice", {},
     {"undershoot_mv": (200, 1), "overshoot_mv": (110, 1), "settle_spread_mv": (0, 0.5)}),
    ("benches/load_step.sp", "step_ringing_heavy.spice", {}, {"settle_spread_mv": (20, 0.5)}),
    ("benches/load_step.sp", "step_ringing_light.spice", {}, {"settle_spread_mv": (30, 0.5)}),
    ("benches/load_step.sp", "macro_missing.spice", {},
     {"undershoot_mv": None, "overshoot_mv": None, "settle_spread_mv": None}),
    ("benches/loop.sp", "loop_known.spice", {"iload": "1m"},
     {"pm_deg": (TWO_POLE[0], 1), "unity_hz": (TWO_POLE[1], 0.03 * TWO_POLE[1]), "crossings": (1, 0),
      "gain_margin_db": (TWO_POLE[3], 0.5)}),
    ("benches/loop.sp", "loop_tank.spice", {"iload": "1m", "tank_l": tank_henry(10e6)},
     {"pm_deg": (TANK_LATE[0], 1), "unity_hz": (TANK_LATE[1], 0.03 * TANK_LATE[1]), "crossings": (3, 0),
      "gain_margin_db": (TANK_LATE[3], 0.5)}),
    ("benches/loop.sp", "loop_tank.spice", {"iload": "1m", "tank_l": tank_henry(20e6)},
     {"pm_deg": (TANK_EARLY[0], 1), "unity_hz": (TANK_EARLY[1], 0.03 * TANK_EARLY[1]), "crossings": (3, 0)}),
    ("benches/loop.sp", "loop_no_gain.spice", {"iload": "1m"}, {"pm_deg": None}),
    ("benches/noise.sp", "noise_resistor.spice", {}, {"vn_uvrms": (resistor_noise(), 0.02 * resistor_noise())}),
    ("benches/psrr.sp", "psrr_divider.spice", {}, {"psrr_db": (40.0, 0.1)}),
    ("benches/regulation.sp", "regulation_load.spice", {}, {"deviation_pct": (3.3445, 0.01)}),
    ("benches/regulation.sp", "regulation_line.spice", {}, {"deviation_pct": (6.0320, 0.01)}),
    ("benches/iq.sp", "iq_resistor.spice", {}, {"iq_ua": (50.0, 0.2)}),
    ("benches/startup.sp", "startup_fast_worse.spice", {},
     {"settle_us": (30, 0.3), "fast_settle_us": (30, 0.3), "medium_settle_us": (12, 0.3),
      "slow_settle_us": (20, 0.3), "startup_overshoot_mv": (50, 0.5), "startup_bias_low_ua": (4.0, 0.01)}),
    ("benches/startup.sp", "startup_slow_worse.spice", {},
     {"settle_us": (40, 0.3), "fast_settle_us": (10, 0.3), "medium_settle_us": (5, 0.3),
      "startup_overshoot_mv": (60, 0.5), "startup_bias_low_ua": (0, 0.01)}),
    ("benches/startup.sp", "startup_wrong_level.spice", {},
     {"settle_us": (256.11, 0.3), "startup_overshoot_mv": (0, 0.5)}),
    ("benches/trim.sp", "trim_high.spice", {"ref_error": 0.04},
     {"vout_error_pct": (0.6, 0.01), "untrimmed_error_pct": (4.0, 0.01), "trim_code": (-5, 0),
      "done_us": (62, 0.1), "expected_code": (10, 0), "code_error": (15, 0)}),
    ("benches/trim.sp", "trim_low.spice", {"ref_error": -0.04},
     {"vout_error_pct": (0.6, 0.01), "untrimmed_error_pct": (4.0, 0.01), "trim_code": (6, 0),
      "done_us": (70, 0.1), "expected_code": (-11, 0), "code_error": (17, 0)}),
    ("benches/whole.sp", "trim_high.spice", {},
     {"vout_error_pct": (0.6, 0.01), "done_us": (2, 0.1), "trim_code": (-5, 0), "expected_code": (-11, 0),
      "code_error": (6, 0)}),
    ("benches/comparator.sp", "comparator_plus2.spice", {}, {"offset_mv": (2.0, 0.1)}),
    ("benches/comparator.sp", "comparator_minus3.spice", {}, {"offset_mv": (-3.0, 0.1)}),
    ("benches/comparator.sp", "comparator_stuck.spice", {}, {"offset_mv": None}),
    ("benches/sre.sp", "sre_known.spice", {},
     {"pulldown_margin_mv": (30, 1), "pullup_margin_mv": (25, 1)}),
    ("benches/sre.sp", "sre_stuck.spice", {}, {"pulldown_margin_mv": None, "pullup_margin_mv": None}),
    ("benches/divider.sp", "divider_paths_a.spice", {},
     {"path_a_kohm": (6.0, 0.01), "path_b_kohm": (3.0, 0.01), "path_kohm": (6.0, 0.01)}),
    ("benches/divider.sp", "divider_paths_b.spice", {},
     {"path_a_kohm": (2.0, 0.01), "path_b_kohm": (8.0, 0.01), "path_kohm": (8.0, 0.01)}),
    ("benches/divider.sp", "divider_no_tap.spice", {}, {"path_kohm": None}),
    ("benches/divider_ratio.sp", "divider_ratios_off.spice", {}, {"ratio_error": (2e-3, 1e-6)}),
    ("benches/divider_ratio.sp", "divider_ratios_low.spice", {}, {"ratio_error": (3e-3, 1e-6)}),
    ("benches/divider_ratio.sp", "macro_missing.spice", {}, {"ratio_error": None}),
    ("benches/pass.sp", "pass_known.spice", {}, {"drive_ma": (10.0, 0.01)}),
    ("benches/pass.sp", "macro_missing.spice", {}, {"drive_ma": None}),
    ("benches/core_gain.sp", "core_gain_known.spice", {}, {"ea_gain": (2000.0, 1.0)}),
    ("benches/core_gain.sp", "macro_missing.spice", {}, {"ea_gain": None}),
    ("benches/ea_swing.sp", "ea_swing_known.spice", {}, {"gate_headroom_v": (0.3, 0.001), "gate_low_v": (0.25, 0.001)}),
    ("benches/ea_swing.sp", "macro_missing.spice", {}, {"gate_headroom_v": None, "gate_low_v": None}),
    ("tests/cases/finger_scaling.sp", None, {}, {"nfet_ratio": (4.0, 0.01), "pass_ratio": (200.0, 0.2)}),
    ("tests/cases/poly_noise.sp", None, {}, {"poly_noise_uvrms": ("thermal_noise_uvrms", 0.02)}),
    ("benches/whole.sp", "macro_missing.spice", {}, {"vout_error_pct": None}),
    ("benches/wakeup.sp", "wakeup_rc.spice", {},
     {"wakeup_us": (4.6, 0.05), "wakeup_heavy_us": (4.6, 0.05), "wakeup_overshoot_mv": (0, 0.5),
      "wakeup_supply_ma": (9.9, 0.1)}),
    ("benches/wakeup.sp", "macro_missing.spice", {}, {"wakeup_us": None}),
    ("benches/wakeup.sp", "rail_held_down.spice", {}, {"wakeup_us": (60, 0)}),
    ("benches/power_down.sp", "power_down_known.spice", {},
     {"pd_current_ua": (2.0, 0.01), "pd_vout_mv": (30, 0.1), "pd_discharge_us": (2.51, 0.02),
      "pd_pulse_recovery_us": (2.88, 0.03), "pd_recovery_us": (4.58, 0.03), "pd_ramp_rail_mv": (30, 0.1)}),
    ("benches/power_down.sp", "macro_missing.spice", {}, {"pd_current_ua": None, "pd_recovery_us": None}),
]


# flow reader: folder, expected figures or None where the reader must fail
FLOW_CASES = [
    ("clean", {"route_violations": 0, "setup_slack_ns": 1496.1544, "hold_slack_ns": 0.0661}),
    ("slow_setup_fast_hold", {"route_violations": 2, "setup_slack_ns": -1.25, "hold_slack_ns": -0.05}),
    ("fast_setup_slow_hold", {"route_violations": 0, "setup_slack_ns": 2.5, "hold_slack_ns": -0.03}),
    ("counts_disagree", None),
    ("routing_unfinished", None),
    ("fast_missing", None),
    ("slack_garbled", None),
]


def flow_case(name, expected):
    """Run flow/results.py on a made-up run folder; return the problems found."""
    folder = CASES / "flow" / name
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "results.py"), str(folder),
                             "sky130hd/babreg_trim/base"], capture_output=True, text=True)
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    if expected is None:
        return [] if result.returncode != 0 and not figures else [f"read a broken run: {figures}"]
    if result.returncode != 0:
        return [f"failed: {result.stdout}{result.stderr}".strip()]
    return [f"{key} = {figures.get(key)}, expected {value}" for key, value in expected.items()
            if key not in figures or abs(figures[key] - value) > 1e-6]


def netlist_run(name, folder, order=None):
    """Convert tests/cases/netlist_NAME.v into a folder; return the result and the file written."""
    output = Path(folder) / f"{name}.spice"
    command = [sys.executable, "flow/netlist.py", f"tests/cases/netlist_{name}.v", str(output), "--cells", str(CELLS)]
    if order:
        command += ["--order", f"tests/cases/{order}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result, output


def netlist_case():
    with tempfile.TemporaryDirectory() as folder:
        result, output = netlist_run("two_cells", folder)
        if result.returncode != 0:
            return [f"failed: {result.stdout}{result.stderr}".strip()]
        written = output.read_text().splitlines()
    expected = (CASES / "netlist_two_cells.spice").read_text().splitlines()

    # the kit's definitions of the two cells follow the subcircuit
    problems = []
    end = next((number for number, line in enumerate(written) if line.startswith(".ends netlist_two_cells")), None)
    if end is None:
        return ["no .ends of the subcircuit"]
    appended = [line.split()[1] for line in written[end + 1:] if line.lower().startswith(".subckt")]
    if appended != ["sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__nand3_1"]:
        problems.append(f"appended definitions {appended}, expected dfrbp_1 and nand3_1")
    written = written[:end + 1]

    # compare line by line, the project path taken out of the first line
    if written and written[0].startswith("* Generated by"):
        written[0] = written[0].replace(str(ROOT) + "/", "")
    for number, (line, answer) in enumerate(zip(written, expected), 1):
        if line != answer:
            problems.append(f"line {number} is {line!r}, expected {answer!r}")
    if len(written) != len(expected):
        problems.append(f"{len(written)} lines, expected {len(expected)}")
    return problems


def netlist_order_case():
    with tempfile.TemporaryDirectory() as folder:
        result, output = netlist_run("two_cells", folder, "netlist_order.sv")
        if result.returncode != 0:
            return [f"failed: {result.stdout}{result.stderr}".strip()]
        ports = output.read_text().splitlines()[1]
    expected = ".subckt netlist_two_cells VIN VSS data1 data0 clk rst_n q"
    return [] if ports == expected else [f"port line {ports!r}, expected {expected!r}"]


def netlist_order_refused_case():
    with tempfile.TemporaryDirectory() as folder:
        result, output = netlist_run("two_cells", folder, "netlist_order_wrong.sv")
        written = output.exists()
    if result.returncode == 0:
        return ["converted with ports that differ from the RTL"]
    problems = [] if "differ from" in result.stderr else [f"message: {result.stderr.strip()}"]
    return problems + (["wrote a netlist"] if written else [])


# netlists the converter must refuse, and a word its message must hold
NETLIST_REFUSED = [
    ("no_cell", "sky130_fd_sc_hd__nokit_1"),
    ("no_pin", "no pin Z"),
    ("open_input", "pin A is left open"),
]


def netlist_refused_case(name, word):
    with tempfile.TemporaryDirectory() as folder:
        result, output = netlist_run(name, folder)
        written = output.exists()
    if result.returncode == 0:
        return ["converted without an error"]
    problems = [] if word in result.stderr else [f"message without {word!r}: {result.stderr.strip()}"]
    return problems + (["wrote a netlist"] if written else [])


def reduce_case():
    """Fold and couple tests/cases/reduce_magic.spice and compare with the expected netlist."""
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "reduce_cell.spice"
        result = subprocess.run([sys.executable, "layout/reduce.py", "reduce_cell", "tests/cases/reduce_cell.spice",
                                 "tests/cases/reduce_magic.spice", str(output), "--keep", "VOUT", "VIN", "VSS"],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            return [f"failed: {result.stdout}{result.stderr}".strip()]
        written = output.read_text().splitlines()
    expected = (CASES / "reduce_expected.spice").read_text().splitlines()
    problems = [f"line {number} is {line!r}, expected {answer!r}"
                for number, (line, answer) in enumerate(zip(written, expected), 1) if line != answer]
    if len(written) != len(expected):
        problems.append(f"{len(written)} lines, expected {len(expected)}")
    return problems


def reduce_refused_case():
    """A line that the script cannot read must stop it."""
    with tempfile.TemporaryDirectory() as folder:
        broken = Path(folder) / "broken.spice"
        broken.write_text((CASES / "reduce_magic.spice").read_text() + "L0 VOUT VIN 1n\n")
        output = Path(folder) / "reduce_cell.spice"
        result = subprocess.run([sys.executable, "layout/reduce.py", "reduce_cell", "tests/cases/reduce_cell.spice",
                                 str(broken), str(output)], cwd=ROOT, capture_output=True, text=True)
        written = output.exists()
    if result.returncode == 0:
        return ["reduced a netlist with an unknown element"]
    problems = [] if "unparsed line" in result.stderr else [f"message: {result.stderr.strip()}"]
    return problems + (["wrote a netlist"] if written else [])


def load_bench(name):
    """Load a command bench, which has no .py suffix, as a module."""
    loader = SourceFileLoader(name, str(ROOT / "benches" / name))
    spec = importlib.util.spec_from_loader(name, loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


def quiet_call(function, *args):
    """Call a bench function with its messages held back; return its result and whether it stopped."""
    messages = io.StringIO()
    with contextlib.redirect_stdout(messages), contextlib.redirect_stderr(messages):
        try:
            return function(*args), False
        except SystemExit as stop:
            return None, stop.code not in (0, None)


def enhancer_outputs_case():
    model_step = load_bench("model_step")
    text = (CASES / "enhancer_outputs.spice").read_text()
    problems = []

    # remove exactly X7 and X8 with their continuation lines
    expected = re.sub(r"^X[78] .*\n(\+.*\n)*", "", text, flags=re.M)
    stripped, removed = model_step.without_enhancer_outputs(text)
    if stripped != expected:
        problems.append("stripped netlist differs from the fixture without X7 and X8")
    names = [(name, gate, "nfet" in model) for name, gate, model in removed]
    if names != [("X7", "a_700_10#", True), ("X8", "a_800_10#", False)]:
        problems.append(f"removed {removed}, expected X7 and X8")

    # accept the fixture and report both gate nets
    result, stopped = quiet_call(model_step.enhancer_outputs_removed, text)
    if stopped or result[2] != ("a_700_10#", "a_800_10#"):
        problems.append(f"fixture refused or gates wrong: {result}")

    # stop without both outputs, then without the PMOS output
    without_pmos = re.sub(r"^X8 .*\n(\+.*\n)*", "", text, flags=re.M)
    for label, netlist in (("no outputs", expected), ("no PMOS output", without_pmos)):
        if not quiet_call(model_step.enhancer_outputs_removed, netlist)[1]:
            problems.append(f"{label}: the bench went on")
    return problems


def trim_tables(at_codes, at_nominal, codes):
    """Tables at 1.2 V except the found code and the nominal code, given as errors from 1.5 V."""
    tables = []
    for k in range(3):
        table = [1.2] * 32
        table[15] = 1.5 * (1 + at_nominal[k])
        table[codes[k]] = 1.5 * (1 + at_codes[k])
        tables.append(table)
    return tables


def worst_errors_case():
    trim_model = load_bench("trim_model")
    codes = [26, 14, 5]
    problems = []

    # place the worst trimmed error at the first reference below the target and
    # the worst untrimmed at the last below it, then the other way round above it
    for at_codes, at_nominal, answer in (
            ((-0.003, 0.001, 0.002), (0.01, 0.0, -0.04), (0.3, 4.0)),
            ((0.001, -0.002, 0.004), (0.05, -0.003, -0.04), (0.4, 5.0))):
        found = trim_model.worst_errors(trim_tables(at_codes, at_nominal, codes), codes, 1.5)
        if any(abs(value - expected) > 1e-9 for value, expected in zip(found, answer)):
            problems.append(f"worst errors {found}, expected {answer}")
    return problems


def search_tables():
    """VOUT of each code at the three reference errors, a 0.375 % step about code 15."""
    return [[1.5 * (1 + error) * (1 - 0.00375 * (15 - code)) for code in range(32)]
            for error in (-0.04, 0.0, 0.04)]


# comparator offset and the codes it must find, the highest code whose VOUT is
# at or below 1.5 V x 1.001875 plus the offset. At the nominal reference a
# sign error in the offset swaps 14 and 16.
SEARCH_CASES = [(0.0, [26, 15, 5]), (0.005, [27, 16, 6]), (-0.005, [25, 14, 4])]


def search_case(offset, expected):
    trim_model = load_bench("trim_model")
    env = {"SIGNOFF_VDD": 1.7, "SIGNOFF_VREF": 0.9, "SIGNOFF_VTARGET": 1.5}
    with tempfile.TemporaryDirectory() as folder:
        codes, stopped = quiet_call(trim_model.search_bench, Path(folder), env, search_tables(), offset)
    if stopped or codes != expected:
        return [f"found {codes}, expected {expected}"]
    return []


def search_garbled_case():
    trim_model = load_bench("trim_model")
    env = {"SIGNOFF_VDD": 1.7, "SIGNOFF_VREF": 0.9, "SIGNOFF_VTARGET": 1.5}
    problems = []

    # shorten one table, then put a NaN at the first code the search tries
    short = search_tables()
    short[1] = short[1][:31]
    garbled = search_tables()
    garbled[2][16] = float("nan")
    for label, tables in (("31 entries", short), ("NaN", garbled)):
        with tempfile.TemporaryDirectory() as folder:
            codes, stopped = quiet_call(trim_model.search_bench, Path(folder), env, tables, 0.0)
        if not stopped:
            problems.append(f"{label}: returned {codes}")
    return problems


def sample_log(tables, offset_mv):
    """ngspice log of one trim_model sample, with the lines it prints around the figures."""
    lines = ["Circuit: babreg trim_model sample", " Reference value :  9.90000e-05", "No. of Data Rows : 3120"]
    for k, table in enumerate(tables):
        lines += [f"vout_{k}_{code:<14d}=  {vout:.6e}" for code, vout in enumerate(table)]
    lines += [f"offset_v            =  {offset_mv / 1000:.6e}", f"offset_mv = {offset_mv}",
              "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def sample_results_case():
    trim_model = load_bench("trim_model")
    tables = search_tables()
    problems = []

    # read the three tables and the offset back from the log
    found, stopped = quiet_call(trim_model.sample_results, trim_model.figures(sample_log(tables, 0.875)))
    if stopped:
        problems.append("a complete log was refused")
    else:
        worst = max(abs(a - b) for table, read in zip(tables, found[0]) for a, b in zip(table, read))
        if len(found[0]) != 3 or worst > 1e-6 or abs(found[1] - 0.000875) > 1e-12:
            problems.append(f"read {found}, worst VOUT error {worst}")

    # stop without one VOUT, with a garbled VOUT, or with the offset nan or missing
    log = sample_log(tables, 0.875)
    broken = {"no VOUT": re.sub(r"^vout_2_31 .*\n", "", log, flags=re.M),
              "garbled VOUT": re.sub(r"^(vout_1_7 +=  )\S+", r"\g<1>1.49x", log, flags=re.M),
              "offset nan": log.replace("offset_mv = 0.875", "offset_mv = nan"),
              "no offset": log.replace("offset_mv = 0.875\n", "")}
    for label, text in broken.items():
        if not quiet_call(trim_model.sample_results, trim_model.figures(text))[1]:
            problems.append(f"{label}: the bench went on")
    return problems


def sweep_schedule_case():
    trim_model = load_bench("trim_model")
    slots = trim_model.sweep_schedule()
    problems = []

    # every code once at each reference, back to back, code 0 held longest
    if [(reference, code) for reference, _, _, code in slots] != [(r, c) for r in range(3) for c in range(32)]:
        problems.append("codes out of order")
    if any(abs(slots[k][1] - slots[k - 1][2]) > 1e-15 for k in range(1, len(slots))):
        problems.append("gap or overlap between slots")
    lengths = [round((end - begin) * 1e9) for _, begin, end, _ in slots]
    if lengths != [2000] + [1000] * 31 + ([8000] + [1000] * 31) * 2:
        problems.append(f"slot lengths {sorted(set(lengths))} ns")

    # keep the comparator search inside the first sweep
    if 1e-6 * (trim_model.SEARCH_STEPS + 1) > slots[31][2]:
        problems.append("the comparator search outlasts the first sweep")
    return problems


def model_figures_case():
    model_step = load_bench("model_step")
    problems = []

    # read figures among the simulator's lines
    log = ("VCD info: dumping is off\n"
           "model_light_v = 1.499870\n"
           "model_undershoot_mv = 140.3000\n"
           "model_undershoot_without_mv = 201.9000\n"
           "model_step_tb.sv:40: $finish called at 12000000 (1ps)\n")
    values = model_step.figures(log)
    for key, answer in (("model_undershoot_mv", 140.3), ("model_undershoot_without_mv", 201.9),
                        ("model_light_v", 1.49987)):
        found, stopped = quiet_call(model_step.need, values, key, "model")
        if stopped or abs(found - answer) > 1e-9:
            problems.append(f"{key} = {found}, expected {answer}")

    # print a figure as nan, as inf, garbled, or leave it out
    for label, broken in (("nan", log.replace("140.3000", "nan")),
                          ("inf", log.replace("140.3000", "inf")),
                          ("garbled", log.replace("140.3000", "140.3x")),
                          ("missing", log.replace("model_undershoot_mv = 140.3000\n", ""))):
        if not quiet_call(model_step.need, model_step.figures(broken), "model_undershoot_mv", "model")[1]:
            problems.append(f"{label}: the bench went on")
    return problems


# measurement code inside the command benches, label and test
BENCH_CASES = [
    ("model_step enhancer outputs with tests/cases/enhancer_outputs.spice", enhancer_outputs_case),
    ("model_step figures of the model run", model_figures_case),
    ("trim_model worst errors over the references", worst_errors_case),
] + [(f"trim_model search with the comparator offset at {1000 * offset:g} mV",
      lambda offset=offset, expected=expected: search_case(offset, expected))
     for offset, expected in SEARCH_CASES] + [
    ("trim_model search on a garbled table", search_garbled_case),
    ("trim_model figures of the sample run", sample_results_case),
    ("trim_model schedule of the code sweeps", sweep_schedule_case),
]


def bench_problems(bench, fixture, params, expected):
    """Run a bench with its fixture and compare its figures with the expected ones."""
    figures = run_bench(bench, fixture, params)
    problems = []
    for name, answer in expected.items():
        if answer is None:
            if name in figures:
                problems.append(f"{name} = {figures[name]:.6g} printed from a broken run")
        elif name not in figures:
            problems.append(f"{name} missing")
        elif isinstance(answer[0], str):
            other = figures.get(answer[0])
            if other is None or abs(figures[name] - other) > answer[1] * abs(other):
                problems.append(f"{name} = {figures[name]:.6g}, expected {answer[0]} = {other}")
        elif abs(figures[name] - answer[0]) > answer[1]:
            problems.append(f"{name} = {figures[name]:.6g}, expected {answer[0]:.6g} +- {answer[1]:.3g}")
    return problems


def guarded(test):
    """Problems of a test function, with an unexpected exception as one of them."""
    try:
        return test()
    except Exception as error:
        return [f"{type(error).__name__}: {error}"]


def main():
    # every test as a label and a function that returns its problems
    tests = [(f"flow/results.py with tests/cases/flow/{name}", lambda name=name, expected=expected: flow_case(name, expected))
             for name, expected in FLOW_CASES]
    tests += [(label, lambda test=test: guarded(test)) for label, test in BENCH_CASES]
    tests.append(("flow/netlist.py with tests/cases/netlist_two_cells.v", lambda: guarded(netlist_case)))
    tests.append(("flow/netlist.py orders the ports as tests/cases/netlist_order.sv",
                  lambda: guarded(netlist_order_case)))
    tests.append(("flow/netlist.py refuses the ports of tests/cases/netlist_order_wrong.sv",
                  lambda: guarded(netlist_order_refused_case)))
    tests += [(f"flow/netlist.py refuses tests/cases/netlist_{name}.v",
               lambda name=name, word=word: guarded(lambda: netlist_refused_case(name, word)))
              for name, word in NETLIST_REFUSED]
    tests.append(("layout/reduce.py with tests/cases/reduce_magic.spice", lambda: guarded(reduce_case)))
    tests.append(("layout/reduce.py refuses an element it cannot read", lambda: guarded(reduce_refused_case)))
    tests += [(f"{bench} with {fixture}" if fixture else bench,
               lambda case=(bench, fixture, params, expected): bench_problems(*case))
              for bench, fixture, params, expected in CASES_TABLE]

    passed = failed = 0
    for label, test in tests:
        print(f"running {label}", flush=True)
        problems = test()
        if problems:
            failed += 1
            print(f"  FAIL {label}: " + "; ".join(problems), flush=True)
        else:
            passed += 1
            print(f"  pass {label}", flush=True)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
