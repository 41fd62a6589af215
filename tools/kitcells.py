#!/usr/bin/env python3
"""Extract named standard cells from the ASAP7 kit's SPICE netlist for ngspice.

    python3 tools/kitcells.py OUT.sp CELL [CELL ...] [--kit FILE]

The kit's cell netlist (default $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp) holds each cell as
layout-extracted devices plus the parasitic subcircuits (PM_<cell>%<net>) that it instantiates.
This writes each named cell with every subcircuit it depends on, and makes them readable by
ngspice with the BSIM-CMG OSDI model:
  - device lines M... become N... (ngspice gives OSDI devices the letter N);
  - W= is dropped from them (a FinFET's width is its fin count, nfin=);
  - the extractor's $X=/$Y=/$layer=... annotations are removed.
Continuation lines are joined first. A cell that is not in the kit, or a subcircuit that a cell
uses and the kit does not define, is an error (exit status 1). Only the named cells are written,
as the kit defines them; nothing is resized or rescaled.
"""
import os
import re
import sys


def logical_lines(path):
    """The file's lines with '+' continuations joined, comments and blank lines dropped."""
    out = []
    with open(path, encoding="utf-8", errors="replace") as fh:
        for raw in fh:
            line = raw.rstrip("\n")
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not out:
                    raise ValueError(f"{path}: continuation before any line")
                out[-1] += " " + stripped[1:].strip()
            else:
                out.append(stripped)
    return out


def strip_annotations(line):
    """Drop the extractor's '$name=value' fields and anything after a ' $' comment."""
    return re.split(r"\s\$", line, maxsplit=1)[0].rstrip()


def read_subckts(path):
    """Map of upper-case subcircuit name -> (name, list of body lines with .subckt and .ends)."""
    subckts = {}
    current = None
    for line in logical_lines(path):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise ValueError(f"{path}: .subckt {line.split()[1]} inside {current[0]}")
            current = (line.split()[1], [line])
        elif word == ".ends":
            if current is None:
                raise ValueError(f"{path}: .ends outside a subcircuit")
            current[1].append(".ends")
            subckts[current[0].upper()] = current
            current = None
        elif current is not None:
            current[1].append(line)
    if current is not None:
        raise ValueError(f"{path}: {current[0]} has no .ends")
    return subckts


def instance_master(line):
    """The subcircuit an X line instantiates: its last token that is not a parameter."""
    tokens = [t for t in line.split()[1:] if "=" not in t]
    if not tokens:
        raise ValueError(f"instance without a subcircuit name: {line}")
    return tokens[-1]


def convert(line):
    """One body line made readable by ngspice with OSDI devices."""
    line = strip_annotations(line)
    first = line[:1].upper()
    if first == "M":
        tokens = line.split()
        tokens[0] = "N" + tokens[0]
        tokens = [t for t in tokens if not t.upper().startswith("W=")]
        line = " ".join(tokens)
    return line


def extract(kit, cells):
    subckts = read_subckts(kit)
    order, seen = [], set()

    def visit(name, used_by):
        key = name.upper()
        if key in seen:
            return
        if key not in subckts:
            where = f" (used by {used_by})" if used_by else ""
            raise KeyError(f"{name} is not in {kit}{where}")
        seen.add(key)
        for body in subckts[key][1][1:-1]:
            if body[:1].upper() == "X":
                visit(instance_master(strip_annotations(body)), subckts[key][0])
        order.append(key)       # dependencies first

    for cell in cells:
        visit(cell, None)
    lines = []
    for key in order:
        name, body = subckts[key]
        lines.append(f"* {name}")
        lines.extend(convert(b) for b in body)
        lines.append("")
    return lines


def main(argv):
    args = list(argv[1:])
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "netlist",
                       "asap7sc7p5t_28_R.sp")
    if "--kit" in args:
        i = args.index("--kit")
        if i + 1 >= len(args):
            print("kitcells.py: --kit needs a file", file=sys.stderr)
            return 1
        kit = args[i + 1]
        del args[i:i + 2]
    if len(args) < 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 1
    out, cells = args[0], args[1:]
    try:
        lines = extract(kit, cells)
    except (OSError, ValueError, KeyError) as err:
        print(f"kitcells.py: {err}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w", encoding="utf-8") as fh:
        fh.write(f"* Generated by tools/kitcells.py from {os.path.basename(kit)}: "
                 f"{', '.join(cells)}\n")
        fh.write("* M devices renamed N for ngspice's OSDI BSIM-CMG; W= and extractor annotations "
                 "dropped.\n\n")
        fh.write("\n".join(lines))
        fh.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
