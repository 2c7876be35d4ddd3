"""Turn Magic's flat extraction of mira_core into the netlist that the testbenches simulate.

Magic cannot drop shorted dummies, and the flattened cell has no port list. Its
conservative merge also writes parallel units whose terminals are all shared as
one instance with M, and the kit draws dl and dw mismatch once an instance, so
such a device is split back into the schematic's instances.
"""
import string
import sys

CELL = "mira_core"
FLOAT_OHMS = "1e15"
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
SIZE_TOLERANCE = 1e-3


def logical_lines(path):
    lines = []
    with open(path) as stream:
        for raw in stream:
            text = raw.strip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:].strip()
            elif text:
                lines.append(text)
    return lines


def schematic_cell(path):
    """Ports and kit device instances of CELL: (name, nodes, model, parameters) each."""
    ports = None
    instances = []
    for text in logical_lines(path):
        words = text.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if words[1] == CELL:
                ports = words[2:]
            continue
        if ports is None:
            continue
        if words[0].lower() == ".ends":
            return ports, instances
        if words[0][0].lower() == "x":
            nodes, model, parameters = split_instance(words)
            instances.append((words[0], nodes, model, parameters))
    sys.exit(f"{path}: no .subckt {CELL} with its .ends")


def split_instance(words):
    first = next((k for k, word in enumerate(words) if "=" in word), len(words))
    parameters = {}
    for word in words[first:]:
        key, _, text = word.partition("=")
        parameters[key.lower()] = text
    return words[1:first - 1], words[first - 1], parameters


def value(text):
    number = text.rstrip(string.ascii_letters)
    suffix = text[len(number):].lower()
    if suffix and suffix[0] not in UNITS:
        raise ValueError(text)
    return float(number) * (UNITS[suffix[0]] if suffix else 1.0)


def close(a, b):
    return abs(a - b) <= SIZE_TOLERANCE * max(abs(a), abs(b))


def same_terminals(model, a, b):
    if list(a) == list(b):
        return True
    # drain and source are interchangeable
    if model.endswith(("nmos", "pmos")) and len(a) == 4 and len(b) == 4:
        return [a[2], a[1], a[0], a[3]] == list(b)
    return False


def schematic_units(nodes, model, parameters, instances):
    """Schematic instances that a merged device with these terminals and finger size covers."""
    width = value(parameters["w"])
    length = value(parameters["l"])
    units = []
    for name, unit_nodes, unit_model, unit_parameters in instances:
        if unit_model != model or not same_terminals(model, nodes, unit_nodes):
            continue
        fingers = int(unit_parameters.get("ng", "1"))
        if close(value(unit_parameters["l"]), length) and close(value(unit_parameters["w"]) / fingers, width):
            units.append((name, fingers))
    return units


def split_merged(words, instances, source):
    """The device line as one line for each schematic instance its merge covers."""
    nodes, model, parameters = split_instance(words)
    key = next((word.partition("=")[0] for word in words if word.partition("=")[0].lower() == "m"), None)
    if key is None:
        return [words]
    try:
        count = int(parameters["m"])
        units = schematic_units(nodes, model, parameters, instances)
    except (KeyError, ValueError):
        sys.exit(f"{source}: unreadable size of a merged device: {' '.join(words)}")
    if count < 1:
        sys.exit(f"{source}: unreadable size of a merged device: {' '.join(words)}")
    if len(units) < 2:
        return [words]
    names = " ".join(name for name, _ in units)
    if len({fingers for _, fingers in units}) != 1:
        sys.exit(f"{source}: {words[0]} covers {names}, which differ in fingers")
    if count % len(units):
        sys.exit(f"{source}: {words[0]} with M={count} does not divide evenly into {names}")
    share = count // len(units)
    lines = []
    for k in range(len(units)):
        line = [f"{words[0]}_{k + 1}"] + words[1:]
        lines.append([f"{key}={share}" if word.partition("=")[0] == key else word for word in line])
    return lines


def convert(extracted, schematic, out):
    ports, instances = schematic_cell(schematic)
    devices = []
    capacitors = []
    dummies = 0
    cells = 0
    merged = 0
    for text in logical_lines(extracted):
        words = text.split("$")[0].split()
        kind = words[0][0].lower()
        if kind == "*" or words[0].lower() in (".ends", ".end"):
            continue
        if words[0].lower() == ".subckt":
            cells += 1
            continue
        if kind == "x":
            first = next((k for k, word in enumerate(words) if "=" in word), len(words))
            nodes, model = words[1:first - 1], words[first - 1]
            if len(nodes) < 2:
                sys.exit(f"{extracted}: device with fewer than two terminals: {text}")
            if len(set(nodes)) == 1:
                dummies += 1
                continue
            # the kit's pre-layout overlap and fringe estimates would count the extracted wiring twice
            if model.startswith("sg13_") and model.endswith(("nmos", "pmos")):
                words.append("pre_layout=0")
            split = split_merged(words, instances, extracted)
            if len(split) > 1:
                merged += 1
            devices.extend((nodes, line) for line in split)
        elif kind == "c" and len(words) == 4:
            try:
                farad = value(words[3])
            except ValueError:
                sys.exit(f"{extracted}: unreadable capacitance: {text}")
            capacitors.append((words[1:3], words, farad))
        else:
            sys.exit(f"{extracted}: unexpected line: {text}")

    if cells != 1:
        sys.exit(f"{extracted}: expected one subcircuit, found {cells}")
    if not devices or not capacitors:
        sys.exit(f"{extracted}: {len(devices)} devices and {len(capacitors)} capacitors, extraction incomplete")

    terminals = {node for nodes, _ in devices for node in nodes}
    missing = [port for port in ports if port not in terminals]
    if missing:
        sys.exit(f"{extracted}: ports on no device: {' '.join(missing)}")

    # a net with capacitors only (the resistor body) needs a dc path for the operating point
    floating = sorted({node for nodes, _, _ in capacitors for node in nodes} - terminals)

    # ngspice leaves a net whose name holds '#' out of its listing of the initial solution
    # and out of wrnodev, so Magic's own names of unnamed nets (a_X_Y#, w_X_Y#) lose the '#',
    # and the search testbenches can take node sets of every net of the core
    nets = terminals | {node for nodes, _, _ in capacitors for node in nodes}
    names = {node: node[:-1] if node.endswith("#") else node for node in nets}
    if len(set(names.values())) != len(names) or any("#" in name for name in names.values()):
        sys.exit(f"{extracted}: a net named by Magic clashes with another net once its '#' is dropped")

    def renamed(words, count):
        return [words[0]] + [names[node] for node in words[1:1 + count]] + words[1 + count:]

    total = sum(farad for _, _, farad in capacitors)
    with open(out, "w") as stream:
        stream.write(f"* {CELL}, generated by layout/extnetlist.py from Magic's extraction in layout/extract.tcl, do not edit\n")
        stream.write(f".subckt {CELL} {' '.join(ports)}\n")
        for nodes, words in devices:
            stream.write(" ".join(renamed(words, len(nodes))) + "\n")
        for _, words, _ in capacitors:
            stream.write(" ".join(renamed(words, 2)) + "\n")
        for index, node in enumerate(floating):
            stream.write(f"Rfloat{index} {names[node]} avss {FLOAT_OHMS}\n")
        stream.write(f".ends {CELL}\n")
    print(f"{out}: {len(devices)} devices, {merged} merged devices split into the schematic's units, "
          f"{dummies} shorted dummies left out, "
          f"{len(capacitors)} capacitors of {total * 1e15:.1f} fF, {len(floating)} floating nets")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: extnetlist.py EXTRACTED SCHEMATIC OUT")
    convert(*sys.argv[1:])
