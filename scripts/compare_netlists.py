"""Check that a redrawn schematic still netlists to the circuit it had before."""

import argparse
import re
import sys
from pathlib import Path

TOKEN = re.compile(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)|\S+""")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        # xschem writes the port directions as a comment
        if not line or (line.startswith("*") and not line.upper().startswith("*.PININFO")):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(path):
    """The cells of a netlist: name -> (ports, devices, other dot lines)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines = logical_lines(path.read_text())
    if not lines:
        raise NetlistError(f"{path}: empty netlist")

    cells = {}
    cell = None
    for line in lines:
        tokens = TOKEN.findall(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if cell is not None or len(tokens) < 2:
                raise NetlistError(f"{path}: unexpected {line!r}")
            cell = tokens[1]
            if cell in cells:
                raise NetlistError(f"{path}: cell {cell} defined twice")
            cells[cell] = (tokens[2:], {}, [])
        elif keyword == ".ends":
            if cell is None:
                raise NetlistError(f"{path}: .ends outside a cell")
            cell = None
        elif cell is None:
            raise NetlistError(f"{path}: line outside a cell: {line!r}")
        elif keyword.startswith(".") or keyword == "*.pininfo":
            cells[cell][2].append(" ".join(tokens))
        else:
            name, device = parse_device(tokens, path, line)
            if name in cells[cell][1]:
                raise NetlistError(f"{path}: {cell} has two devices named {name}")
            cells[cell][1][name] = device
    if cell is not None:
        raise NetlistError(f"{path}: cell {cell} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no cell")
    return cells


def parse_device(tokens, path, line):
    """Instance name -> (nets, model, parameters). Nets run up to the model, the last token before the first parameter."""
    positional = []
    for token in tokens:
        if "=" in token:
            break
        positional.append(token)
    parameters = tokens[len(positional):]
    if len(positional) < 3 or any("=" not in token for token in parameters):
        raise NetlistError(f"{path}: can't read device line {line!r}")
    return positional[0], (positional[1:-1], positional[-1], parameters)


def compare_cell(cell, reference, new, keep):
    """Differences between two versions of a cell, and the nets that were renamed."""
    ports, devices, others = reference
    new_ports, new_devices, new_others = new
    problems = []
    if ports != new_ports:
        problems.append(f"{cell}: ports {' '.join(ports)} became {' '.join(new_ports)}")
    if sorted(others) != sorted(new_others):
        problems.append(f"{cell}: control lines differ")
    for name in sorted(set(devices) - set(new_devices)):
        problems.append(f"{cell}: {name} is missing")
    for name in sorted(set(new_devices) - set(devices)):
        problems.append(f"{cell}: {name} is new")

    # Devices keep their names, so nets are matched pin by pin. Only an internal net that nothing
    # outside the cell names may take a new name, and only one to one.
    fixed = set(ports) | set(keep)
    forward, backward = {}, {}
    for name in sorted(set(devices) & set(new_devices)):
        nets, model, parameters = devices[name]
        new_nets, new_model, new_parameters = new_devices[name]
        if model != new_model:
            problems.append(f"{cell}: {name} model {model} became {new_model}")
        if sorted(parameters) != sorted(new_parameters):
            changed = sorted(set(parameters) ^ set(new_parameters)) or ["a repeated one"]
            problems.append(f"{cell}: {name} parameters differ: {', '.join(changed)}")
        if len(nets) != len(new_nets):
            problems.append(f"{cell}: {name} has {len(new_nets)} pins, not {len(nets)}")
            continue
        for pin, (net, new_net) in enumerate(zip(nets, new_nets), 1):
            if net != new_net and (net in fixed or new_net in fixed):
                problems.append(f"{cell}: {name} pin {pin} moved from {net} to {new_net}")
            elif forward.setdefault(net, new_net) != new_net or backward.setdefault(new_net, net) != net:
                problems.append(f"{cell}: {name} pin {pin} on {new_net} joins or splits net {net}")
    renamed = {net: new_net for net, new_net in forward.items() if net != new_net}
    return problems, renamed


def compare_files(reference_path, new_path, keep):
    reference, new = parse(reference_path), parse(new_path)
    problems = []
    renamed = {}
    for cell in sorted(set(reference) - set(new)):
        problems.append(f"cell {cell} is missing")
    for cell in sorted(set(new) - set(reference)):
        problems.append(f"cell {cell} is new")
    for cell in sorted(set(reference) & set(new)):
        cell_problems, cell_renamed = compare_cell(cell, reference[cell], new[cell], keep)
        problems += cell_problems
        renamed.update({f"{cell}.{net}": new_net for net, new_net in cell_renamed.items()})
    return problems, renamed


def pairs(reference, new):
    reference, new = Path(reference), Path(new)
    if reference.is_dir():
        files = sorted(reference.glob("*.spice"))
        if not files:
            raise NetlistError(f"{reference}: no *.spice files")
        return [(path, new / path.name) for path in files]
    return [(reference, new)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="netlist, or folder of *.spice, from before the change")
    parser.add_argument("new", help="netlist, or folder, from after it")
    parser.add_argument("--keep", nargs="*", default=[], help="nets that must keep their names")
    args = parser.parse_args(argv)

    failed = False
    try:
        for reference, new in pairs(args.reference, args.new):
            problems, renamed = compare_files(reference, new, args.keep)
            for old, name in sorted(renamed.items()):
                print(f"{new.name}: net {old} is now {name}")
            for problem in problems:
                print(f"{new.name}: {problem}")
            print(f"{new.name}: {'DIFFERENT' if problems else 'same circuit'}")
            failed |= bool(problems)
    except NetlistError as error:
        print(f"compare_netlists: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
