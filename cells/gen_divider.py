#!/usr/bin/env python3
# babreg divider generator

import os
import sys

TOTAL_OHMS = 150e3
CODES = 32
STEP = 0.00375
NOMINAL_CODE = 15
RATIO_A = 0.5
BANK_B_GAIN = 1.2

# res_high_po model constants, as the kit's combined models give them
SHEET_HEAD = 345.8312
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0
# Lengths sit on a 10 nm grid because Magic's extraction writes res_high_po
# lengths to 0.01 um, and a unit drawn at 1.375 um would simulate as 1.38 um.
GRID = 0.01
MIN_LENGTH = 0.5
KIT_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# process corners as (body sheet ohm, head scale, poly width bias um, temperature C)
# The poly bias is the kit's sw_polycd of +-5.5 nm, which its model applies as 2e6
# times the value in metres to the body width.
CORNERS = {
    "tt": (325.0, 1.0, 0.0, 27.0),
    "ss": (370.0, 1.125, 0.011, -20.0),
    "ff": (277.0, 0.875, -0.011, 85.0),
}
TEMPERATURES = (-20.0, 27.0, 85.0)

# Heads carry no temperature coefficient, so a tap ratio drifts by up to about
# 6e-4 at the far end of the temperature range. Allow a quarter of a trim step.
RATIO_TOLERANCE = 1e-3

# string geometry
# Every resistor is 2.85 um wide and near 300 ohm, so heads make up about the same
# share of every segment and the ratios hold when head and body move apart over
# corners and temperature. The shortest tap step (201 ohm) sits just above the
# kit's minimum length at this width.
WIDTH = 2.85
UNIT_TARGET = 300.0

# switch sizes
# both banks: lvt transmission gates, bank A's taps at 0.75 V, bank B's at 0.9 V
SWITCH_W = 8.0
SWITCH_L = 0.35
DIFF_EXT = 0.29


def ratio_a(code):
    return RATIO_A / (1.0 - STEP * (NOMINAL_CODE - code))


def ratio_b(code):
    return BANK_B_GAIN * ratio_a(code)


def effective_width(width, corner="tt"):
    bias = CORNERS[corner][2]
    return width - 0.001 + bias - 0.0672 * max(0.69 - width, 0.0)


def head_ohms(width, corner="tt"):
    return SHEET_HEAD * CORNERS[corner][1] / (effective_width(width, corner) + 0.1558)


def body_sheet(corner="tt", temp=None):
    sheet, _, _, corner_temp = CORNERS[corner]
    dt = (corner_temp if temp is None else temp) - TNOM
    return sheet * (1.0 + TC1 * dt + TC2 * dt * dt)


def resistor_ohms(width, length, corner="tt", temp=None):
    return (head_ohms(width, corner)
            + body_sheet(corner, temp) * (length + 0.247) / effective_width(width, corner))


def length_for(width, ohms):
    if width not in KIT_WIDTHS:
        sys.exit("ERROR: w=%g is not a res_high_po width of the kit" % width)
    body = ohms - head_ohms(width)
    length = body * effective_width(width) / body_sheet() - 0.247
    length = round(length / GRID) * GRID
    if length < MIN_LENGTH:
        sys.exit("ERROR: segment of %.1f ohm needs l=%.3f at w=%g, below the kit's %.2f um"
                 % (ohms, length, width, MIN_LENGTH))
    return length


def plan_string():
    """Return the segments from VSS upwards as (top node, width, length, count).

    Each segment aims at the remaining distance to its tap's target, so rounding
    to the grid does not accumulate along the string."""
    taps = [("TA%d" % d, ratio_a(d)) for d in range(CODES - 1, -1, -1)]
    taps += [("TB%d" % d, ratio_b(d)) for d in range(CODES - 1, -1, -1)]
    taps.append(("VOUT", 1.0))
    segments = []
    built = 0.0
    for node, ratio in taps:
        ohms = ratio * TOTAL_OHMS - built
        if ohms > 4 * UNIT_TARGET:
            count = int(round(ohms / UNIT_TARGET))
            length = length_for(WIDTH, ohms / count)
            run = (count - 1) * resistor_ohms(WIDTH, length)
            segments.append((None, WIDTH, length, count - 1))
            ohms -= run
            built += run
        length = length_for(WIDTH, ohms)
        segments.append((node, WIDTH, length, 1))
        built += resistor_ohms(WIDTH, length)
    return segments


def check_ratios(segments, corner="tt", temp=None):
    """Recompute the tap ratios of the rounded string and return its total and worst error."""
    cumulative = {}
    total = 0.0
    for node, width, length, count in segments:
        total += count * resistor_ohms(width, length, corner, temp)
        if node:
            cumulative[node] = total
    worst = 0.0
    for d in range(CODES):
        for bank, target in (("TA", ratio_a(d)), ("TB", ratio_b(d))):
            error = cumulative["%s%d" % (bank, d)] / total / target - 1.0
            worst = max(worst, abs(error))
    return total, worst


def mos(name, drain, gate, source, body, model, width, length):
    area = width * DIFF_EXT
    perimeter = 2 * (width + DIFF_EXT)
    return ("%s %s %s %s %s sky130_fd_pr__%s w=%g l=%g ad=%.3g as=%.3g pd=%.3g ps=%.3g"
            % (name, drain, gate, source, body, model, width, length, area, area,
               perimeter, perimeter))


def tree(bank, output, switch):
    """Binary tree with D0 at the taps and D4 at the output."""
    lines = []
    level_nodes = ["T%s%d" % (bank, d) for d in range(CODES)]
    for bit in range(5):
        count = len(level_nodes) // 2
        if bit == 4:
            next_nodes = [output]
        else:
            next_nodes = ["%s_L%d_%d" % (bank, bit + 1, j) for j in range(count)]
        for j in range(count):
            low, high = level_nodes[2 * j], level_nodes[2 * j + 1]
            lines += switch("%d_%d_0" % (bit, j), low, next_nodes[j], bit, False)
            lines += switch("%d_%d_1" % (bit, j), high, next_nodes[j], bit, True)
        level_nodes = next_nodes
    return lines


def transmission_gate(prefix, note_n, note_p):
    """Switch of one bank: an lvt NMOS and PMOS pair, each with its sizing note."""
    def switch(name, tap, node, bit, select_high):
        gate_n = "D%d" % bit if select_high else "DB%d" % bit
        gate_p = "DB%d" % bit if select_high else "D%d" % bit
        return [mos("XM%sN%s" % (prefix, name), tap, gate_n, node, "VSS", "nfet_01v8_lvt", SWITCH_W, SWITCH_L)
                + " $ " + note_n,
                mos("XM%sP%s" % (prefix, name), tap, gate_p, node, "VIN", "pfet_01v8_lvt", SWITCH_W, SWITCH_L)
                + " $ " + note_p]
    return switch


switch_a = transmission_gate("A", "lvt, a standard device is nearly off at 0.78 V, ss, cold",
                             "as bank B, the taps at 0.75 V sit near bank B's 0.9 V")
switch_b = transmission_gate("B", "lvt, standard devices are off at 0.9 V cold",
                             "with its partner 1.5 kohm at ss, cold")


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(here, "babreg_divider.spice")
    script = os.path.basename(__file__)

    print("planning the string")
    segments = plan_string()

    print("checking the tap ratios at every corner")
    failures = []
    for corner in CORNERS:
        for temp in TEMPERATURES:
            total, worst = check_ratios(segments, corner, temp)
            print("  %s, %+.0f C: string %.1f ohm, worst tap ratio error %.2e"
                  % (corner, temp, total, worst))
            if worst > RATIO_TOLERANCE:
                failures.append("%s at %+.0f C" % (corner, temp))
    if failures:
        sys.exit("ERROR: tap ratios off by more than %.1e at %s, netlist not written"
                 % (RATIO_TOLERANCE, ", ".join(failures)))

    out = ["* babreg feedback divider",
           "* generated by %s, edit the script and not this file" % script,
           "",
           ".subckt babreg_divider VIN VSS VOUT VFB VFB1 D4 D3 D2 D1 D0",
           "",
           "* code complements"]
    for bit in range(5):
        out.append("XINV%d D%d VSS VSS VIN VIN DB%d sky130_fd_sc_hd__inv_1 $ drives static gates only"
                   % (bit, bit, bit))

    print("writing %d string segments" % len(segments))
    out += ["", "* string from VSS to VOUT"]
    below = "VSS"
    index = 0
    after_run = False
    for node, width, length, count in segments:
        for k in range(count):
            top = node if node and k == count - 1 else "S%d" % (index + 1)
            line = "XR%d %s %s VSS sky130_fd_pr__res_high_po w=%g l=%g" % (index, below, top, width, length)
            if node and after_run:
                line += " $ last unit trims the segment to its tap"
            elif node:
                line += " $ tap step, wide so the body clears the head"
            else:
                line += " $ 300 ohm unit, head share as in a tap step"
            out.append(line)
            below = top
            index += 1
        after_run = node is None

    print("writing the switch trees")
    out += ["", "* bank A tree to VFB"]
    out += tree("A", "VFB", switch_a)
    out += ["", "* bank B tree to VFB1"]
    out += tree("B", "VFB1", switch_b)
    out += ["", ".ends babreg_divider", ""]

    with open(target, "w") as handle:
        handle.write("\n".join(out))
    print("wrote %s" % target)


if __name__ == "__main__":
    main()
