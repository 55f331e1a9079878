import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WiringError(ValueError):
    pass


@dataclass
class Netlist:
    resistors: list
    devices: list


def net(node):
    """Magic names the pieces of a net NET__piece; the net is the part before."""
    return node.split("__")[0]


def read(path, wired=True):
    """Resistors and subcircuit instances of a flat extracted netlist; wired asks for wiring resistance."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no extracted netlist at {path}")
    resistors, devices = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Rr":
            if len(fields) < 4:
                raise WiringError(f"line {number}: a resistor needs two nodes and a value: {line!r}")
            try:
                ohm = float(fields[3])
            except ValueError as bad:
                raise WiringError(f"line {number}: not a resistance: {fields[3]!r}") from bad
            if not (np.isfinite(ohm) and ohm > 0):
                raise WiringError(f"line {number}: resistance {ohm!r} is not a positive number")
            resistors.append((fields[1], fields[2], ohm))
        elif fields[0][0] in "Xx":
            devices.append(fields)
    if wired and not resistors:
        raise WiringError(f"{path} holds no resistor; was it extracted with parasitics = \"rc\"?")
    return Netlist(resistors, devices)


def resistance(netlist, sources, sinks):
    """Resistance between the source nodes taken together and the sink nodes taken together."""
    sources, sinks = set(sources), set(sinks)
    if not sources or not sinks:
        raise WiringError("a path needs at least one source and one sink node")
    if sources & sinks:
        raise WiringError(f"nodes on both ends of the path: {sorted(sources & sinks)}")
    wired = {node for a, b, _ in netlist.resistors for node in (a, b)}
    loose = sorted((sources | sinks) - wired)
    if loose:
        raise WiringError(f"nodes on no resistor: {loose}")

    # each end is one node
    merged = {node: "source" for node in sources} | {node: "sink" for node in sinks}
    edges = [(merged.get(a, a), merged.get(b, b), 1 / ohm) for a, b, ohm in netlist.resistors]
    edges = [(a, b, g) for a, b, g in edges if a != b]

    # the part of the wiring that the ends reach
    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    for end in ("source", "sink"):
        if end not in neighbours:
            raise WiringError(f"no resistor reaches the {end} nodes")
    reached, frontier = {"source"}, ["source"]
    while frontier:
        for other in neighbours[frontier.pop()] - reached:
            reached.add(other)
            frontier.append(other)
    if "sink" not in reached:
        raise WiringError("the source and sink nodes are not joined by the wiring")

    # nodal solve with the sink grounded and 1 A into the source
    inner = sorted(reached - {"sink"})
    index = {node: position for position, node in enumerate(inner)}
    matrix = np.zeros((len(inner), len(inner)))
    for a, b, conductance in edges:
        if a not in reached:
            continue
        for node, other in ((a, b), (b, a)):
            if node in index:
                matrix[index[node], index[node]] += conductance
                if other in index:
                    matrix[index[node], index[other]] -= conductance
    current = np.zeros(len(inner))
    current[index["source"]] = 1.0
    return float(np.linalg.solve(matrix, current)[index["source"]])


# the SG13G2 devices that Magic writes by their own names
SG13G2_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rhigh", "rsil",
                 "dantenna", "dpantenna"}


def model(device):
    found = [field for field in device[1:] if "=" not in field
             and (field.startswith("sky130_fd_pr__") or field in SG13G2_MODELS)]
    if len(found) != 1:
        raise WiringError(f"no kit model in {' '.join(device)!r}")
    return found[0]


def is_mim(name):
    return "cap_mim" in name or name == "cap_cmim"


def terminals(netlist, kind, gate_net, terminal_net, drain_net=None):
    """Source or drain nodes on terminal_net of every transistor of kind with its gate on gate_net.
    Magic may swap drain and source of a finger, so both are looked at."""
    found = []
    for device in netlist.devices:
        if kind not in model(device) or net(device[2]) != gate_net:
            continue
        ends = (device[1], device[3])
        if drain_net is not None and drain_net not in {net(end) for end in ends}:
            continue
        found += [end for end in ends if net(end) == terminal_net]
    if not found:
        raise WiringError(f"no {kind} with its gate on {gate_net} has a terminal on {terminal_net}")
    return found


def resistor_ends(netlist, body, end_net):
    found = [end for device in netlist.devices if body in model(device)
             for end in device[1:3] if net(end) == end_net]
    if not found:
        raise WiringError(f"no {body} has an end on {end_net}")
    return found


def port(netlist, name):
    if not any(name in (a, b) for a, b, _ in netlist.resistors):
        raise WiringError(f"the port node {name} is on no resistor")
    return [name]


def coupling_plate(netlist):
    found = [device[1] for device in netlist.devices
             if is_mim(model(device)) and net(device[1]) == "gate" and net(device[2]) == "RFIN"]
    if len(found) != 1:
        raise WiringError(f"expected one MiM from gate to RFIN, found {len(found)}")
    return found


def lna_paths(netlist):
    """The paths of lna_sky130 that carry signal or bias current, each as a function giving ohm."""
    nfet, pfet = "nfet_01v8", "pfet_01v8_lvt"

    def gates():
        return [device[2] for device in netlist.devices if nfet in model(device) and net(device[2]) == "gate"]

    def rb_ends():
        return [end for device in netlist.devices if "res_high_po" in model(device)
                and "nr" in {net(end) for end in device[1:3]} for end in device[1:3] if net(end) == "VSS"]

    return {
        "CC top plate to M1 gates": lambda: resistance(netlist, coupling_plate(netlist), gates()),
        "LS pin to M1 sources": lambda: resistance(netlist, port(netlist, "LS"),
                                                   terminals(netlist, nfet, "gate", "LS")),
        "RL to M2 drains": lambda: resistance(netlist, resistor_ends(netlist, "res_high_po_5p73", "RFOUT"),
                                              terminals(netlist, nfet, "vcas", "RFOUT", "cas")),
        "VSS pin to MR source": lambda: resistance(netlist, port(netlist, "VSS"),
                                                   terminals(netlist, nfet, "vbn", "VSS")),
        "VSS pin to MN1 sources": lambda: resistance(netlist, port(netlist, "VSS"),
                                                     terminals(netlist, nfet, "ncore", "VSS", "ncore")),
        "VSS pin to RB": lambda: resistance(netlist, port(netlist, "VSS"), rb_ends()),
        "VDD pin to RL": lambda: resistance(netlist, port(netlist, "VDD"),
                                            resistor_ends(netlist, "res_high_po_5p73", "VDD")),
        "VDD pin to the mirror sources": lambda: resistance(netlist, port(netlist, "VDD"),
                                                            terminals(netlist, pfet, "vbp", "VDD")),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m kouzin.wiring EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    try:
        paths = lna_paths(read(argv[0]))
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = 0
    for name, path in paths.items():
        try:
            print(f"{name:32} {path():8.3f} ohm")
        except (WiringError, np.linalg.LinAlgError) as error:
            print(f"{name:32} error: {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
