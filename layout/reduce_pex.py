#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout/reduce_pex.py   simulated core netlist from Magic's extraction
# ---------------------------------------------------------------------------

import collections
import re
import sys

SMALL  = 0.1e-15       # F, coupling capacitors below this go to ground
GROUND = "VSS"
UNITS  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"reduce_pex.py: can't read the value {text!r}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def reduce(lines):
    header, devices, capacitors, floating = [], [], collections.Counter(), set()

    # read
    for line in lines:
        fields = line.split()
        if not fields or line.startswith("*") or fields[0].lower().startswith((".subckt", ".ends")):
            header.append(line)
        elif fields[0].startswith("Rfloat"):
            floating.add(fields[1])
        elif fields[0][0] in "Cc":
            capacitors[tuple(fields[1:3])] += number(fields[3])
        elif fields[0][0] in "Xx":
            devices.append(fields)
        else:
            raise SystemExit(f"reduce_pex.py: unexpected line {line!r}")

    # Magic leaves every resistor body as a net of its own, held by 1e15
    # ohm, which stiffens the transient. The bodies of bias resistors carry
    # no RF, so their capacitance is taken to ground.
    grounded = collections.Counter()
    for (one, other), value in capacitors.items():
        one = GROUND if one in floating else one
        other = GROUND if other in floating else other
        if one == other:
            continue
        if GROUND not in (one, other) and value < SMALL:
            grounded[(one, GROUND)] += value
            grounded[(other, GROUND)] += value
        else:
            grounded[tuple(sorted((one, other)))] += value

    # MOS fingers on one gate and one pair of nets become one device
    merged, others = collections.OrderedDict(), []
    for fields in devices:
        model = next((field for field in fields if "nmos" in field or "pmos" in field), None)
        if model is None:
            others.append(" ".join(fields))
            continue
        at = fields.index(model)
        drain, gate, source, bulk = fields[1:at]
        values = parameters(fields[at + 1:])
        key = (model, gate, frozenset((drain, source)), bulk, values["l"])
        merged.setdefault(key, []).append((fields[0], drain, source, values))
    for (model, gate, _, bulk, length), fingers in merged.items():
        name, drain, source, first = fingers[0]
        total = {key: sum(number(finger[3][key]) for finger in fingers)
                 for key in ("w", "ad", "as", "pd", "ps")}
        area, perimeter = (total["ad"] + total["as"]) / 2, (total["pd"] + total["ps"]) / 2
        extra = " ".join(f"{key}={value}" for key, value in first.items()
                         if key not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        others.append(f"{name} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} "
                      f"l={length} ng={len(fingers)} ad={area:.6g} as={area:.6g} "
                      f"pd={perimeter:.6g} ps={perimeter:.6g} {extra}".rstrip())

    # write
    ends = [line for line in header if line.lower().startswith(".ends")]
    body = [line for line in header if line not in ends]
    body.append("* reduced by layout/reduce_pex.py from the netlist of signoff extract")
    body += others
    body += [f"Cw{index} {one} {other} {value:.6g}"
             for index, ((one, other), value) in enumerate(sorted(grounded.items()))]
    return body + ends


def main(paths):
    if len(paths) != 1:
        raise SystemExit("usage: reduce_pex.py build/extracted/ilft_core.spice")
    with open(paths[0]) as netlist:
        lines = [line.rstrip("\n") for line in netlist]
    sys.stdout.write("\n".join(reduce(lines)) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
