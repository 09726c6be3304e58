#!/usr/bin/env python3
# babreg extraction for simulation

import argparse
import os
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
PLAIN = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def farads(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def ports_of(schematic, cell):
    """Return the port list of CELL in a SPICE file, continuation lines joined."""
    text = open(schematic).read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    sys.exit("ERROR: no subcircuit %s in %s" % (cell, schematic))


def parameters(fields, line):
    values = []
    for item in fields:
        if "=" not in item:
            sys.exit("ERROR: unparsed device parameter %r in: %s" % (item, line))
        key, value = item.split("=", 1)
        values.append((key.lower(), value))
    return values


def string_ratios(devices, bottom, top):
    """Return each node's share of the voltage on a resistor network from BOTTOM to TOP.

    Each resistor counts as its length plus 1.25 um for its heads and contacts,
    near enough for the reduction's factors. Nodes are solved by elimination in
    the order reached from BOTTOM, which keeps a string's matrix banded, and
    nodes that reach neither end are left out."""
    links = {}
    for nets, model, values in devices:
        if "res_" not in model or nets[0] == nets[1]:
            continue
        conductance = 1.0 / (float(dict(values)["l"]) + 1.25)
        for here, there in ((nets[0], nets[1]), (nets[1], nets[0])):
            row = links.setdefault(here, {})
            row[there] = row.get(there, 0.0) + conductance

    # order the inner nodes as they are reached from either end
    order, seen, queue = [], {bottom, top}, [bottom, top]
    while queue:
        node = queue.pop(0)
        for other in links.get(node, {}):
            if other not in seen:
                seen.add(other)
                order.append(other)
                queue.append(other)

    # eliminate, then substitute back
    matrix = {node: {} for node in order}
    drive = {node: 0.0 for node in order}
    for node in order:
        for other, conductance in links[node].items():
            matrix[node][node] = matrix[node].get(node, 0.0) + conductance
            if other == top:
                drive[node] += conductance
            elif other != bottom:
                matrix[node][other] = matrix[node].get(other, 0.0) - conductance
    done = set()
    for node in order:
        pivot = matrix[node][node]
        done.add(node)
        for other in [name for name in matrix[node] if name not in done]:
            factor = matrix[other][node] / pivot
            for column, value in matrix[node].items():
                if column not in done:
                    matrix[other][column] = matrix[other].get(column, 0.0) - factor * value
            drive[other] -= factor * drive[node]
    ratios = {}
    for node in reversed(order):
        total = drive[node] - sum(value * ratios[column] for column, value in matrix[node].items()
                                  if column != node and column in ratios)
        ratios[node] = total / matrix[node][node]
    return ratios


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("schematic")
    parser.add_argument("magic", help="Magic's flat extraction, one device per finger")
    parser.add_argument("output")
    parser.add_argument("--substrate", default="VSS", help="net that Magic's VSUBS joins")
    parser.add_argument("--keep", nargs="*",
                        help="nets whose coupling is kept as it is; see the reduction below for the others")
    parser.add_argument("--top", default="VOUT", help="top of the resistor string whose nodes follow it")
    args = parser.parse_args()

    ports = ports_of(args.schematic, args.cell)
    names = {"VSUBS": args.substrate, "0": args.substrate}
    for port in ports:
        names[port] = port
    keep = None if args.keep is None else {name.upper() for name in args.keep}

    # keep labelled names, so that benches can probe them, and number the rest
    def net(name):
        if name not in names:
            names[name] = name if PLAIN.match(name) and not name.startswith("n_") else "n_%d" % len(names)
        return names[name]

    print("reading %s" % args.magic)
    folded = {}
    others = []
    raw_couplings = []
    couplings = {}
    total = 0.0
    for raw in open(args.magic):
        line = raw.split("**")[0].split(" $")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith((".subckt", ".ends", ".end", ".option")):
            continue
        fields = line.split()
        if fields[0][0] in "Xx":
            models = [k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
            if not models:
                sys.exit("ERROR: no model in: %s" % line)
            at = models[0]
            nets = [net(name) for name in fields[1:at]]
            model = fields[at]
            values = parameters(fields[at + 1:], line)
            if re.match(r"sky130_fd_pr__[np]fet_", model) and len(nets) == 4:
                # fold identical fingers in parallel, either way round
                value = dict(values)
                drain, gate, source, body = nets
                ends = sorted([(drain, value.get("ad", "0"), value.get("pd", "0")),
                               (source, value.get("as", "0"), value.get("ps", "0"))])
                key = (model, value["w"], value["l"], gate, body, tuple(ends))
                folded[key] = folded.get(key, 0) + 1
            else:
                others.append((nets, model, values))
            continue
        if fields[0][0] in "Cc" and len(fields) == 4:
            value = farads(fields[3])
            total += value
            raw_couplings.append((net(fields[1]), net(fields[2]), value))
            continue
        sys.exit("ERROR: unparsed line in %s: %s" % (args.magic, line))

    def add(first, second, value):
        pair = tuple(sorted((first, second)))
        if pair[0] != pair[1] and value > 0.0:
            couplings[pair] = couplings.get(pair, 0.0) + value

    # reduce the coupling between nets that need not be kept
    # The string's nodes move in proportion to the top, so a capacitor between
    # two of them at ratios k1 < k2 is exactly a capacitor C (k2 - k1) / (1 - k1)
    # from the lower node to the top and C (k2 - k1) / k2 from the upper node to
    # the substrate. Transistor gates (the code lines) hold still, so their
    # coupling goes to the substrate at both ends. Coupling between other nets,
    # such as a switch tree's inner nodes, is kept.
    ratios = string_ratios(others, args.substrate, args.top) if keep is not None else {}
    still = {gate for _, _, _, gate, _, _ in folded} - set(names[port] for port in ports if port.upper() in (keep or ()))
    for first, second, value in raw_couplings:
        if keep is None or first.upper() in keep or second.upper() in keep:
            add(first, second, value)
        elif first in ratios and second in ratios:
            (low, k_low), (high, k_high) = sorted(((first, ratios[first]), (second, ratios[second])),
                                                  key=lambda item: item[1])
            if k_high > k_low:
                add(low, args.top, value * (k_high - k_low) / (1.0 - k_low))
                add(high, args.substrate, value * (k_high - k_low) / k_high)
        elif first in still or second in still:
            add(first, args.substrate, value)
            add(second, args.substrate, value)
        else:
            add(first, second, value)

    # write the devices, each group of identical fingers as one device with m
    # The kit's mult sizes the group's mismatch to its whole area.
    out = ["* %s, extracted by Magic with capacitance only" % args.cell,
           "* generated by layout/reduce.py from %s" % os.path.basename(args.magic),
           ".subckt %s %s" % (args.cell, " ".join(ports))]
    index = 0
    fingers = 0
    for key, count in folded.items():
        model, width, length, gate, body, ends = key
        (drain, drain_area, drain_perimeter), (source, source_area, source_perimeter) = ends
        line = ("X%d %s %s %s %s %s w=%s l=%s ad=%s as=%s pd=%s ps=%s"
                % (index, drain, gate, source, body, model, width, length,
                   drain_area, source_area, drain_perimeter, source_perimeter))
        if count > 1:
            line += " m=%d mult=%d" % (count, count)
        out.append(line)
        index += 1
        fingers += count
    for nets, model, values in others:
        out.append("X%d %s %s %s" % (index, " ".join(nets), model,
                                     " ".join("%s=%s" % item for item in values)))
        index += 1
    for number, ((first, second), value) in enumerate(couplings.items()):
        out.append("C%d %s %s %.6g" % (number, first, second, value))
    out += [".ends %s" % args.cell, ""]
    with open(args.output, "w") as handle:
        handle.write("\n".join(out))
    print("wrote %s: %d transistor fingers as %d devices, %d other devices, %d capacitors, %.1f fF in all"
          % (args.output, fingers, len(folded), len(others), len(couplings), total * 1e15))


if __name__ == "__main__":
    main()
