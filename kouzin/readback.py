import argparse
import hashlib
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kouzin import characterise, cli, network, output, spice, wiring, zin
from kouzin.kits import kit as find_kit
from kouzin.spice import SpiceError

root = Path(__file__).resolve().parent.parent
COMMAND = "kouzin readback"

# Magic's resistance extraction joins the pieces of a net through kilohms at most, and adds
# resistors of megohms to 1e15 ohm that join nothing at the frequency
WIRING_LIMIT_OHM = 1e6

PADS = ("RFIN", "LS")
SUPPLIES = ("VSS", "VDD")


class ReadbackError(ValueError):
    pass


# reading the extraction

@dataclass
class Extraction:
    path: Path
    name: str
    ports: list
    resistors: list
    capacitors: list
    devices: list
    digest: str

    def wiring(self):
        return wiring.Netlist(self.resistors, self.devices)


def read(path, wired=True):
    """Ports, resistors, capacitors and devices of a flat extraction, with wiring resistance where wired."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"no extracted netlist at {path}")
    try:
        data = path.read_bytes()
        text = data.decode("utf-8")
    except UnicodeDecodeError:
        raise ReadbackError(f"{path} is not UTF-8 text") from None
    except OSError as error:
        raise ReadbackError(f"cannot read {path}: {error.strerror or error}") from error
    try:
        netlist = wiring.read(path, wired)
    except wiring.WiringError as error:
        raise ReadbackError(str(error) if str(path) in str(error) else f"{path}: {error}") from None

    name, ports, capacitors = None, None, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if name is not None:
                raise ReadbackError(f"{where}: a second .subckt; the extraction must be flat")
            if len(fields) < 3:
                raise ReadbackError(f"{where}: a .subckt line without ports")
            name, ports = fields[1], fields[2:]
        elif head in (".ends", ".end"):
            continue
        elif head[0] == "c":
            capacitors.append(_capacitor(fields, where))
        elif head[0] not in "rx":
            raise ReadbackError(f"{where}: cannot read {line.strip()!r}")
    if name is None:
        raise ReadbackError(f"{path} has no .subckt line")
    missing = [port for port in (*PADS, *SUPPLIES) if port not in ports]
    if missing:
        raise ReadbackError(f"{path}: the subcircuit {name} has no port {', '.join(missing)}")
    if not capacitors:
        raise ReadbackError(f"{path} holds no capacitor; was it extracted with parasitics = \"rc\"?")
    return Extraction(path, name, ports, netlist.resistors, capacitors, netlist.devices,
                      hashlib.sha256(data).hexdigest())


def _capacitor(fields, where):
    if len(fields) != 4:
        raise ReadbackError(f"{where}: a capacitor needs two nodes and a value: {' '.join(fields)!r}")
    try:
        farad = float(fields[3])
    except ValueError:
        raise ReadbackError(f"{where}: not a capacitance: {fields[3]!r}") from None
    if not (math.isfinite(farad) and farad > 0):
        raise ReadbackError(f"{where}: capacitance {farad!r} is not a positive number")
    return fields[0], fields[1], fields[2], farad


def nodes(device):
    """The nodes of a device line, the fields between its name and its model."""
    return device[1:device.index(wiring.model(device))]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
LENGTHS = {"w", "l", "pd", "ps", "perim"}
AREAS = {"ad", "as", "area"}


def parameters(device):
    """The device's parameters, lengths in um and areas in um2: Magic writes SKY130's without a unit and
    SG13G2's in metres with a suffix."""
    found = {}
    for field in device[device.index(wiring.model(device)) + 1:]:
        key, _, value = field.partition("=")
        key = key.lower()
        scale = 1.0
        if value[-1:].lower() in SUFFIXES:
            step = SUFFIXES[value[-1].lower()]
            scale = step * 1e6 if key in LENGTHS else step * 1e12 if key in AREAS else step
            value = value[:-1]
        try:
            found[key] = float(value) * scale
        except ValueError:
            raise ReadbackError(f"{device[0]}: cannot read {field!r}") from None
    return found


# nets through the wiring

def nets(extraction, limit=WIRING_LIMIT_OHM):
    """The net of each node: the nodes joined by resistors under limit ohm are one node, named by the
    part of their names before '__'. Wiring that joins two names, or a piece of a pad net that the
    pad's wiring does not reach, is refused."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, ohm in extraction.resistors:
        if ohm < limit:
            parent[find(a)] = find(b)
    for _, a, b, _ in extraction.capacitors:
        find(a), find(b)
    for device in extraction.devices:
        for node in nodes(device):
            find(node)
    for port in extraction.ports:
        find(port)

    # every group carries one name
    names = {}
    for node in parent:
        names.setdefault(find(node), set()).add(wiring.net(node))
    for found in names.values():
        if len(found) > 1:
            raise ReadbackError(f"the wiring under {limit:g} ohm joins the nets {', '.join(sorted(found))}")

    # every piece of a pad net that carries a part is reached by the pad's wiring
    for pad in PADS:
        home = find(pad)
        loose = sorted(node for node in parent if wiring.net(node) == pad and find(node) != home)
        if loose:
            raise ReadbackError(f"{loose[0]} of {pad} is joined to the {pad} port by no wiring under {limit:g} ohm")
    return {node: next(iter(names[find(node)])) for node in parent}


def mim_ends(extraction, net_of):
    """The nets of the two plates of each MiM."""
    found = []
    for device in extraction.devices:
        if wiring.is_mim(wiring.model(device)):
            ends = [net_of[node] for node in nodes(device)]
            if len(ends) != 2:
                raise ReadbackError(f"MiM {device[0]} has {len(ends)} plates, not 2")
            found.append((device[0], *ends))
    return found


def gate_net(extraction, net_of):
    """The net of CC's other plate: the one MiM with a plate on RFIN."""
    found = [(name, a, b) for name, a, b in mim_ends(extraction, net_of) if "RFIN" in (a, b)]
    if len(found) != 1:
        raise ReadbackError(f"expected one MiM on RFIN (CC), found {len(found)}")
    name, a, b = found[0]
    if a == b:
        raise ReadbackError(f"CC ({name}) has both plates on RFIN")
    return b if a == "RFIN" else a


def ac_grounds(extraction, net_of):
    """VSS, VDD and the nets that a MiM ties to VSS, which are at AC ground at the frequency."""
    found = {"VSS", "VDD"}
    for _, a, b in mim_ends(extraction, net_of):
        if "VSS" in (a, b):
            found |= {a, b}
    return found


@dataclass
class NetCapacitance:
    vss: float
    vdd: float
    bypassed: float
    to: dict

    @property
    def shunt(self):
        return self.vss + self.vdd + self.bypassed


def net_capacitance(extraction, name, net_of, grounds):
    """The wiring capacitance of a net to VSS, to VDD, to the other nets at AC ground, and to each
    other net. Devices are not summed here: the exact network models CC, Cex and M1 itself."""
    vss = vdd = bypassed = 0.0
    to = {}
    for _, a, b, farad in extraction.capacitors:
        ends = (net_of[a], net_of[b])
        if name not in ends or ends == (name, name):
            continue
        far = ends[1] if ends[0] == name else ends[0]
        if far == "VSS":
            vss += farad
        elif far == "VDD":
            vdd += farad
        elif far in grounds:
            bypassed += farad
        else:
            to[far] = to.get(far, 0.0) + farad
    return NetCapacitance(vss, vdd, bypassed, dict(sorted(to.items())))


def wiring_capacitance(extraction, net_of, drain):
    """The wiring capacitance that the exact network takes, and what it leaves out.

    RFIN and LS each take their shunt to AC ground. The gate (CC's other plate) takes its shunt
    into Cgb, its coupling to LS into Cgs, to M1's drain net into Cgd, and to RFIN, which lies
    across CC, into CC. Every other coupling of the three nets is left out, by pair of nets.
    """
    grounds = ac_grounds(extraction, net_of)
    gate = gate_net(extraction, net_of)
    for name in ("RFIN", "LS", gate):
        if name in grounds:
            raise ReadbackError(f"{name} is tied to VSS by a MiM")
    found = {name: net_capacitance(extraction, name, net_of, grounds) for name in ("RFIN", "LS", gate)}
    taken = [{"LS", gate}, {"RFIN", gate}, {gate, drain}]
    left = {}
    for name, capacitance in found.items():
        for far, farad in capacitance.to.items():
            if {name, far} not in taken:
                left[tuple(sorted((name, far)))] = farad
    gate_to = found[gate].to
    return {"RFIN": found["RFIN"], "LS": found["LS"], "gate": found[gate], "gate_net": gate, "drain_net": drain,
            "grounds": sorted(grounds - {"VSS", "VDD"}), "gate_source": gate_to.get("LS", 0.0),
            "gate_drain": gate_to.get(drain, 0.0), "cc_parallel": gate_to.get("RFIN", 0.0),
            "left_out": dict(sorted(left.items()))}


# esd diodes

@dataclass
class Diode:
    name: str
    kind: str
    model: str
    area_um2: float
    perimeter_um: float


def pad_diodes(extraction, pad, kit, net_of):
    """The ESD diodes on a pad: the n diode from VSS (at 0 V with the pad) and the p diode to VDD
    (reverse biased by the supply), each with its extracted area and perimeter."""
    found = []
    for device in extraction.devices:
        model = wiring.model(device)
        if "diode" not in model and model not in (kit.diode_n, kit.diode_p):
            continue
        ends = [net_of[node] for node in nodes(device)]
        if pad not in ends:
            continue
        if len(ends) != 2:
            raise ReadbackError(f"diode {device[0]} has {len(ends)} terminals, not 2")
        if model == kit.diode_n and ends == ["VSS", pad]:
            kind = "n"
        elif model == kit.diode_p and ends == [pad, "VDD"]:
            kind = "p"
        else:
            raise ReadbackError(f"diode {device[0]} ({model}) from {ends[0]} to {ends[1]} is at no bias that "
                                f"the characterisation covers")
        values = parameters(device)
        if "area" not in values and "w" in values and "l" in values:
            values |= {"area": values["w"] * values["l"], "perim": 2 * (values["w"] + values["l"])}
        for key in ("area", "perim"):
            if not (math.isfinite(values.get(key, math.nan)) and values[key] > 0):
                raise ReadbackError(f"diode {device[0]} has no positive {key}")
        found.append(Diode(device[0], kind, model, values["area"], values["perim"]))
    if not found:
        raise ReadbackError(f"no ESD diode on {pad}")
    return found


def diode_figure(diodes, figures, part, frequency):
    """C (part "c", F) or G (part "g", S) of diodes at one frequency of the characterisation, from its
    per-area and per-perimeter figures."""
    unit = {"c": "f", "g": "s"}[part]
    frequencies = figures["frequencies_hz"]
    if frequency not in frequencies:
        raise ReadbackError(f"the diode characterisation has no run at {frequency:g} Hz")
    step = frequencies.index(frequency)
    total = 0.0
    for diode in diodes:
        entry = figures[diode.kind]
        total += (entry[f"{part}_{unit}_per_m2"][step] * diode.area_um2 * 1e-12
                  + entry[f"{part}_{unit}_per_m"][step] * diode.perimeter_um * 1e-6)
    return total


# operating point of the extraction

@dataclass
class Finger:
    name: str
    model: str
    gate: str
    source: str
    drain: str
    width_um: float


def fingers(extraction, net_of, source, gates, kit):
    """The kit's nfets with their gate on one of the nets gates and one end on the net source; Magic may
    write either end first."""
    found = []
    for device in extraction.devices:
        model = wiring.model(device)
        if model != kit.nmos:
            continue
        drain, gate, end = nodes(device)[:3]
        if net_of[gate] not in gates:
            continue
        if net_of[drain] == source:
            drain, end = end, drain
        if net_of[end] != source or net_of[drain] == source:
            continue
        found.append(Finger(device[0], model, gate, end, drain, parameters(device).get("w", math.nan)))
    return found


def input_pair(extraction, net_of, kit):
    """M1, the fingers with their gate on CC's other plate and their source on LS, its drain net,
    and M2, the fingers with their source on that net."""
    gate = gate_net(extraction, net_of)
    first = fingers(extraction, net_of, "LS", {gate}, kit)
    if not first:
        raise ReadbackError(f"no nfet with its gate on {gate} has an end on LS")
    drains = {net_of[finger.drain] for finger in first}
    if len(drains) != 1:
        raise ReadbackError(f"M1's fingers end on {len(drains)} drain nets: {', '.join(sorted(drains))}")
    drain = drains.pop()
    second = fingers(extraction, net_of, drain, set(net_of.values()) - {gate}, kit)
    if not second:
        raise ReadbackError(f"no cascode has its source on {drain}")
    return {"gate": gate, "m1": first, "drain": drain, "m2": second}


def bias_values(voltages, currents, devices):
    """Mean Vgs and Vds of the fingers from their node voltages, and their summed drain current."""
    vgs = [voltages[finger.gate] - voltages[finger.source] for finger in devices]
    vds = [voltages[finger.drain] - voltages[finger.source] for finger in devices]
    return float(np.mean(vgs)), float(np.mean(vds)), float(sum(abs(current) for current in currents))


def operating_point(kit, extraction, pair, folder):
    """M1's and M2's bias in the extraction at tt and 27 C, with RFIN at 0 V and LS through its bondwire."""
    places = {"RFIN": "rfin", "LS": "ls", "RFOUT": "rfout", "VDD": "vdd", "VSS": "0"}
    unknown = [port for port in extraction.ports if port not in places]
    if unknown:
        raise ReadbackError(f"the subcircuit {extraction.name} has a port that the bench does not know: {unknown[0]}")
    bench = [f".include {root / 'sizes' / f'{kit.name}.spice'}",
             f".include {root / 'benches' / kit.name / 'board.spice'}",
             f".include {extraction.path.resolve()}",
             "vrfin rfin 0 dc 0", "xls ls 0 board_ls",
             f"xdut {' '.join(places[port] for port in extraction.ports)} {extraction.name}",
             f"vsupply vdd 0 dc {kit.supply:g}"]
    devices = pair["m1"] + pair["m2"]
    probes = sorted({node for finger in devices for node in (finger.gate, finger.source, finger.drain)})
    labels = {node: f"node_{index}" for index, node in enumerate(probes)}
    control = ["op"]
    # a node that is a port of the extraction is the bench's own net there
    for node, label in labels.items():
        outer = places.get(node)
        probe = "0" if outer == "0" else f"v({outer})" if outer else f"v(xdut.{node.lower()})"
        control += characterise.report(label, probe)
    for index, finger in enumerate(devices):
        probe = f"@{kit.probe_prefix}.xdut.{finger.name.lower()}.{kit.probe_prefix}{finger.model}[{kit.probe_current}]"
        control += characterise.report(f"id_{index}", probe)
    deck = characterise.deck_text(f"operating point of {extraction.name} as extracted", kit, "tt", 27, bench, control)
    found = characterise.read(spice.run(deck, Path(folder) / "operating_point", kit.name),
                              [*labels.values(), *(f"id_{index}" for index in range(len(devices)))])
    voltages = {node: found[label] for node, label in labels.items()}
    currents = [found[f"id_{index}"] for index in range(len(devices))]
    count = len(pair["m1"])
    m1_vgs, m1_vds, m1_id = bias_values(voltages, currents[:count], pair["m1"])
    m2_vgs, m2_vds, m2_id = bias_values(voltages, currents[count:], pair["m2"])
    return {"m1_vgs": m1_vgs, "m1_vds": m1_vds, "m1_id": m1_id, "m1_fingers": count,
            "m1_width_um": sum(finger.width_um for finger in pair["m1"]),
            "m2_vgs": m2_vgs, "m2_vds": m2_vds, "m2_id": m2_id, "m2_fingers": len(pair["m2"]),
            "m2_width_um": sum(finger.width_um for finger in pair["m2"])}


def pad_admittance(kit, extraction, folder):
    """Admittance at RFIN of the extraction at tt and 27 C at the kit's frequency, with the supply ideal and
    through the board's supply bondwires, LS on its bondwire and RFOUT on 50 ohm behind the DC block."""
    places = {"RFIN": "rfin", "LS": "ls", "RFOUT": "rfout", "VDD": "vdd_die", "VSS": "vss_die"}
    unknown = [port for port in extraction.ports if port not in places]
    if unknown:
        raise ReadbackError(f"the subcircuit {extraction.name} has a port that the bench does not know: {unknown[0]}")
    found = {}
    for case, supply in (("ideal", ["vdd_short vdd_die vdd dc 0", "vss_short vss_die 0 dc 0"]),
                         ("supplied", ["xsupply vdd_die vss_die vdd board_supply"])):
        bench = [f".include {root / 'sizes' / f'{kit.name}.spice'}",
                 f".include {root / 'benches' / kit.name / 'board.spice'}",
                 f".include {extraction.path.resolve()}",
                 "iin 0 rfin dc 0 ac 1", "xls ls 0 board_ls", "xblock_out rfout out board_dc_block", "rload out 0 50",
                 f"xdut {' '.join(places[port] for port in extraction.ports)} {extraction.name}",
                 *supply, f"vsupply vdd 0 dc {kit.supply:g}"]
        control = ["op", f"ac lin 1 {kit.frequency:g} {kit.frequency:g}",
                   *characterise.report("y_real", "real(1 / v(rfin))"),
                   *characterise.report("y_imag", "imag(1 / v(rfin))")]
        deck = characterise.deck_text(f"admittance at RFIN of {extraction.name}, supply {case}", kit, "tt", 27,
                                      bench, control)
        values = characterise.read(spice.run(deck, Path(folder) / f"pad_{case}", kit.name), ["y_real", "y_imag"])
        found[case] = complex(values["y_real"], values["y_imag"])
    return found


# re-solve of cex and lg

def nearest(crossings, drawn):
    """(side, value) of the crossing nearest the drawn value, or None when there is none."""
    found = [(abs(value - drawn), side, value) for side, value in crossings.items() if value is not None]
    if not found:
        return None
    _, side, value = min(found)
    return side, value


def square_side(per_area, per_perimeter, capacitance):
    """Side (um) of a square MiM of capacitance (F) from its F per um2 and F per um."""
    a, b = per_area, 4 * per_perimeter
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def solve(model, ls, drawn_cex):
    """Cex for Re(Zpad) = 50 ohm nearest the drawn Cex, and Lg for Im(Zin) = 0, as kouzin match solves them.

    Where no Cex reaches 50 ohm, the Cex of the peak of Re(Zpad) is given with its Lg and a note.
    """
    peak = network.exact_peak(model, ls)

    def height(value):
        return network.exact_real_part(model, ls, value)

    crossings = cli.crossings(height, peak.cex, max(peak.cex, model.cgs))
    chosen = nearest(crossings, drawn_cex)
    found = {"peak": peak, "crossings": crossings, "matched": chosen is not None, "note": None}
    if chosen is None:
        found["side"], found["cex"] = "at", peak.cex
        found["note"] = (f"no Cex brings Re(Zpad) to {network.PORT_OHM:g} ohm: its peak is {peak.real_part:.2f} ohm "
                         f"at Cex {peak.cex * 1e15:.1f} fF, which is given")
    else:
        found["side"], found["cex"] = chosen
    try:
        found["lg"] = network.exact_gate_inductance(model, ls, found["cex"])
    except ValueError as error:
        found["lg"] = None
        found["note"] = "; ".join(filter(None, (found["note"], f"no Lg: {error}")))
    return found


def parasitics_of(extraction, kit, diodes):
    """Wiring capacitance, diodes and wiring resistance of the extraction, without any run but the diodes'."""
    net_of = nets(extraction)
    pair = input_pair(extraction, net_of, kit)
    capacitance = wiring_capacitance(extraction, net_of, pair["drain"])
    pads = {}
    for pad in PADS:
        found = pad_diodes(extraction, pad, kit, net_of)
        pads[pad] = {"diodes": found, "diodes_c": diode_figure(found, diodes, "c", characterise.DIODE_LOW_HZ),
                     "diodes_g": diode_figure(found, diodes, "g", kit.frequency)}
    gate_ohm = source_ohm = None
    if kit.extraction == "rc":
        paths = wiring.lna_paths(extraction.wiring())
        try:
            gate_ohm = paths["CC top plate to M1 gates"]()
            source_ohm = paths["LS pin to M1 sources"]()
        except np.linalg.LinAlgError as error:
            raise ReadbackError(f"the wiring cannot be solved: {error}") from None
    return {"capacitance": capacitance, "pads": pads, "gate_ohm": gate_ohm, "source_ohm": source_ohm,
            "pair": pair}


def readback(kit_name, netlist=None, folder=None):
    """The parasitics of the extracted block and Cex and Lg re-solved with them, SI units unless a key names one."""
    kit = find_kit(kit_name)
    netlist = Path(netlist) if netlist is not None else root / "build" / "extracted" / f"lna_{kit.name}.spice"
    folder = Path(folder) if folder is not None else root / "build" / "kouzin" / kit.name / "readback"
    extraction = read(netlist, wired=kit.extraction == "rc")
    diodes = characterise.diode_admittance(kit.name, folder / "diodes")
    found = parasitics_of(extraction, kit, diodes)
    capacitance, pads = found["capacitance"], found["pads"]

    # the device at the extraction's own bias
    stage = zin.sized_stage(kit.name)
    first = found["pair"]["m1"]
    width = sum(finger.width_um for finger in first)
    if len(first) != stage["m1_fingers"] or not math.isclose(width, stage["m1_width"], rel_tol=1e-9):
        raise ReadbackError(f"the extraction holds {len(first)} fingers of M1, {width:g} um in all, "
                            f"where the sizes give {stage['m1_fingers']:g}, {stage['m1_width']:g} um")
    op = operating_point(kit, extraction, found["pair"], folder)
    pad = pad_admittance(kit, extraction, folder)
    figures = zin.prediction(kit.name, op, stage, diodes, folder)
    values = zin.drawn_values(root / "sizes" / f"{kit.name}.spice", ("cex_w", "cex_l", "lg_nh"))
    board = zin.drawn_values(root / "benches" / kit.name / "board.spice", ("board_q",), whole_file=False)
    cex_w, cex_l = values["cex_w"], values["cex_l"]
    mims = zin.mim_capacitance(kit.name, [(cex_w, cex_l), (2 * cex_w, 2 * cex_l)], folder / "cex")
    per_area, per_perimeter = characterise.area_perimeter_split(
        cex_w * cex_l, 2 * (cex_w + cex_l), mims[0], 4 * cex_w * cex_l, 4 * (cex_w + cex_l), mims[1])
    rp = zin.resistance(kit.name, [stage["rp"]], folder / "rp")[0]

    # the exact network with the parasitics; the gate's coupling to LS joins Cgs, so that Cex is the MiM alone
    model = network.Network(
        kit.frequency, figures["gm"], figures["cgs"] + capacitance["gate_source"],
        capacitance["RFIN"].shunt + pads["RFIN"]["diodes_c"],
        gp=max(pads["RFIN"]["diodes_g"], 0.0) + 1 / rp, cgd=figures["cgd"] + capacitance["gate_drain"],
        gds=figures["gds"], lg_q=board["board_q"], ls_loss=figures["ls_loss"],
        cs=capacitance["LS"].shunt + pads["LS"]["diodes_c"], cc=figures["cc"] + capacitance["cc_parallel"],
        gate_g=figures["gate_g"], cgb=figures["cgb"] + capacitance["gate"].shunt, drain_y=figures["drain_y"],
        gate_resistance=found["gate_ohm"] or 0.0, source_resistance=found["source_ohm"] or 0.0)
    drawn = {"cex_w_um": cex_w, "cex_l_um": cex_l, "cex": mims[0], "lg": values["lg_nh"] * 1e-9}
    drawn["point"] = network.stage_point(model, figures["ls"], drawn["cex"], drawn["lg"])
    drawn_lg = dict(drawn, lg=None)
    try:
        drawn_lg["lg"] = network.exact_gate_inductance(model, figures["ls"], drawn["cex"])
        drawn_lg["point"] = network.stage_point(model, figures["ls"], drawn["cex"], drawn_lg["lg"])
    except ValueError:
        del drawn_lg["point"]
    resolved = solve(model, figures["ls"], drawn["cex"])
    resolved["cex_side_um"] = square_side(per_area, per_perimeter, resolved["cex"]) if resolved["cex"] > 0 else 0.0
    if resolved["lg"] is not None:
        resolved["point"] = network.stage_point(model, figures["ls"], resolved["cex"], resolved["lg"])
    return {"kit": kit.name, "netlist": extraction.path, "sha256": extraction.digest, **found,
            "op": op, "pad": pad, "figures": figures, "rp": rp, "network": model, "ls": figures["ls"], "drawn": drawn,
            "drawn_lg": drawn_lg, "resolved": resolved, "mim_per_area": per_area, "mim_per_perimeter": per_perimeter}


# output

def femto(value):
    return f"{value * 1e15:.2f}"


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def report(result):
    capacitance, pads, op, model = result["capacitance"], result["pads"], result["op"], result["network"]
    gate, drain = capacitance["gate_net"], capacitance["drain_net"]
    grounds = ", ".join(capacitance["grounds"]) or "none"
    lines = [f"readback of lna_{result['kit']} from {shown_path(result['netlist'])}", "",
             f"wiring capacitance to AC ground: VSS, VDD and the nets that a MiM ties to VSS ({grounds})"]
    rows = []
    for name in ("RFIN", "LS", "gate"):
        net = capacitance[name]
        diodes = pads[name]["diodes_c"] if name in pads else None
        rows.append((capacitance["gate_net"] if name == "gate" else name, femto(net.vss), femto(net.vdd),
                     femto(net.bypassed), femto(net.shunt), "-" if diodes is None else femto(diodes),
                     femto(net.shunt + (diodes or 0.0))))
    lines += cli.table(("net", "to_vss_ff", "to_vdd_ff", "to_bypassed_ff", "shunt_ff", "diodes_ff", "total_ff"), rows)
    lines += [f"{gate} also: to LS {femto(capacitance['gate_source'])} fF (into Cgs), to {drain} "
              f"{femto(capacitance['gate_drain'])} fF (into Cgd), across CC {femto(capacitance['cc_parallel'])} fF "
              f"(into CC); its shunt goes into Cgb",
              "left out: " + (", ".join(f"{a} to {b} {value * 1e15:.3g} fF"
                                        for (a, b), value in capacitance["left_out"].items()) or "none")]
    for pad in PADS:
        lines.append(f"{pad} diodes: " + ", ".join(f"{diode.name} {diode.model} {diode.area_um2:g} um2 "
                                                   f"{diode.perimeter_um:g} um" for diode in pads[pad]["diodes"]))
    wires = ("not extracted" if result["gate_ohm"] is None else
             f"CC top plate to M1 gates {result['gate_ohm']:.3f} ohm, LS pin to M1 sources {result['source_ohm']:.3f} ohm")
    lines += ["", f"wiring resistance: {wires}",
              f"M1 as extracted: {op['m1_fingers']} fingers, Vgs {op['m1_vgs']:.4f} V, Vds {op['m1_vds']:.4f} V, "
              f"Id {op['m1_id'] * 1e3:.3f} mA; gm {model.gm * 1e3:.2f} mS",
              f"network: Cgs {femto(model.cgs)} fF, Cgd {femto(model.cgd)} fF, Cgb {femto(model.cgb)} fF, "
              f"Cp {femto(model.cp)} fF, Gp {model.gp * 1e6:.1f} uS, source node {femto(model.cs)} fF, "
              f"CC {femto(model.cc)} fF, Ls {result['ls'] * 1e9:g} nH, Q of Lg {model.lg_q:g}", ""]

    drawn, drawn_lg, resolved = result["drawn"], result["drawn_lg"], result["resolved"]
    lines.append(f"Cex and Lg: drawn, and re-solved with these parasitics for Re(Zpad) = {network.PORT_OHM:g} ohm "
                 f"and Im(Zin) = 0")

    def row(label, side, point):
        fitted = "point" in point
        return (label, side, femto(point["cex"]), f"{point['lg'] * 1e9:.3f}" if point["lg"] else "none",
                f"{point['point'].zpad.real:.2f}" if fitted else "-",
                f"{point['point'].zin.imag:.2f}" if fitted else "-",
                f"{float(network.to_db(point['point'].s11)):.2f}" if fitted else "-")

    sides = f"{drawn['cex_w_um']:g} x {drawn['cex_l_um']:g}"
    side = resolved["cex_side_um"]
    lines += cli.table(("", "cex_um", "cex_ff", "lg_nh", "re_zpad_ohm", "im_zin_ohm", "s11_db"),
                       [row("drawn", sides, drawn), row("drawn Cex, Lg re-solved", sides, drawn_lg),
                        row(f"re-solved, {resolved['side']} the peak", f"{side:.2f} x {side:.2f}", resolved)])
    peak = resolved["peak"]
    lines.append(f"peak of Re(Zpad): {peak.real_part:.2f} ohm at Cex {femto(peak.cex)} fF; a square MiM of the kit "
                 f"holds {result['mim_per_area'] * 1e15:.3f} fF/um2 and {result['mim_per_perimeter'] * 1e15:.4f} fF/um")
    if resolved["note"]:
        lines.append(f"note: {resolved['note']}")
    return "\n".join(lines)


def json_result(result):
    """The readback as plain numbers, SI units named in each key."""
    capacitance, pads, model = result["capacitance"], result["pads"], result["network"]

    def net(name):
        found = capacitance[name]
        return {"vss_f": found.vss, "vdd_f": found.vdd, "bypassed_f": found.bypassed, "shunt_f": found.shunt,
                "to_f": dict(found.to)}

    def point(entry):
        plain = {"cex_f": entry["cex"], "lg_h": entry["lg"]}
        if "point" in entry:
            plain |= {"zpad_ohm": [entry["point"].zpad.real, entry["point"].zpad.imag],
                      "zin_ohm": [entry["point"].zin.real, entry["point"].zin.imag],
                      "s11_db": float(network.to_db(entry["point"].s11))}
        return plain

    resolved = result["resolved"]
    return {"kit": result["kit"], "netlist": shown_path(result["netlist"]), "sha256": result["sha256"],
            "rfin": net("RFIN") | {"diodes_f": pads["RFIN"]["diodes_c"], "diodes_g_s": pads["RFIN"]["diodes_g"]},
            "ls": net("LS") | {"diodes_f": pads["LS"]["diodes_c"], "diodes_g_s": pads["LS"]["diodes_g"]},
            "gate": net("gate") | {"net": capacitance["gate_net"], "to_ls_f": capacitance["gate_source"],
                                   "to_drain_f": capacitance["gate_drain"], "across_cc_f": capacitance["cc_parallel"]},
            "grounds": list(capacitance["grounds"]),
            "left_out": [{"nets": list(pair), "c_f": value} for pair, value in capacitance["left_out"].items()],
            "gate_ohm": result["gate_ohm"], "source_ohm": result["source_ohm"],
            "op": {"m1_vgs_v": result["op"]["m1_vgs"], "m1_vds_v": result["op"]["m1_vds"],
                   "m1_id_a": result["op"]["m1_id"], "m2_vgs_v": result["op"]["m2_vgs"],
                   "m2_vds_v": result["op"]["m2_vds"], "m2_id_a": result["op"]["m2_id"]},
            "network": {"frequency_hz": model.frequency, "gm_s": model.gm, "cgs_f": model.cgs, "cgd_f": model.cgd,
                        "cgb_f": model.cgb, "gds_s": model.gds, "cp_f": model.cp, "gp_s": model.gp, "cs_f": model.cs,
                        "cc_f": model.cc, "gate_g_s": model.gate_g, "ls_h": result["ls"],
                        "ls_loss_ohm_per_h": model.ls_loss, "lg_q": model.lg_q,
                        "gate_resistance_ohm": model.gate_resistance, "source_resistance_ohm": model.source_resistance},
            "drawn": point(result["drawn"]) | {"cex_w_um": result["drawn"]["cex_w_um"],
                                               "cex_l_um": result["drawn"]["cex_l_um"]},
            "drawn_cex_lg_resolved": point(result["drawn_lg"]),
            "resolved": point(resolved) | {"side": resolved["side"], "matched": resolved["matched"],
                                           "cex_side_um": resolved["cex_side_um"], "note": resolved["note"],
                                           "peak_cex_f": resolved["peak"].cex,
                                           "peak_re_ohm": resolved["peak"].real_part}}


def parasitics(result):
    """The figures of sizes/KIT.parasitics, each name with its unit."""
    capacitance, pads = result["capacitance"], result["pads"]
    omega = 2 * math.pi * result["network"].frequency * 1e-15
    return {"rfin_shunt_ff": capacitance["RFIN"].shunt * 1e15, "rfin_diodes_ff": pads["RFIN"]["diodes_c"] * 1e15,
            "ls_shunt_ff": capacitance["LS"].shunt * 1e15, "ls_diodes_ff": pads["LS"]["diodes_c"] * 1e15,
            "gate_shunt_ff": capacitance["gate"].shunt * 1e15, "gate_source_ff": capacitance["gate_source"] * 1e15,
            "gate_drain_ff": capacitance["gate_drain"] * 1e15, "cc_parallel_ff": capacitance["cc_parallel"] * 1e15,
            "gate_ohm": result["gate_ohm"], "source_ohm": result["source_ohm"],
            "gate_fingers": result["op"]["m1_fingers"],
            "rfin_ideal_us": result["pad"]["ideal"].real * 1e6, "rfin_ideal_ff": result["pad"]["ideal"].imag / omega,
            "rfin_supplied_us": result["pad"]["supplied"].real * 1e6,
            "rfin_supplied_ff": result["pad"]["supplied"].imag / omega}


def parasitics_text(result, command):
    values = {name: value for name, value in parasitics(result).items() if value is not None}
    if "gate_ohm" not in values:
        del values["gate_fingers"]
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ReadbackError(f"{name} is {value!r}, and a sizes file holds positive numbers only")
    lines = [f"* {command}, from {shown_path(result['netlist'])} (sha256 {result['sha256'][:16]})"]
    names = list(values)
    for start in range(0, len(names), 2):
        lines.append(".param " + " ".join(f"{name}={values[name]:.6g}" for name in names[start:start + 2]))
    return "\n".join(lines) + "\n"


def parasitics_path(kit_name):
    return root / "sizes" / f"{kit_name}.parasitics"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the parasitics of the extracted block, "
                                     "and Cex and Lg re-solved with them")
    parser.add_argument("kit", metavar="KIT", help="sky130 or sg13g2")
    parser.add_argument("--netlist", type=Path, metavar="FILE",
                        help="the extraction with wiring resistance (build/extracted/lna_KIT.spice)")
    parser.add_argument("--write", action="store_true", help="write the parasitics to sizes/KIT.parasitics")
    parser.add_argument("--folder", type=Path, help="where the runs go (build/kouzin/KIT/readback)")
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else list(argv))
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    try:
        result = readback(arguments.kit, arguments.netlist, arguments.folder)
        text = report(result)
        command = " ".join([COMMAND, result["kit"], *(["--netlist", shown_path(arguments.netlist)]
                                                      if arguments.netlist else []), "--write"])
        written = parasitics_text(result, command) if arguments.write else None
    except OSError as error:
        print(f"error: {zin.fault(error)}", file=sys.stderr)
        return 1
    except (SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)

    if written is not None:
        path = parasitics_path(result["kit"])
        try:
            output.write_text(path, written)
        except OSError as error:
            print(f"error: cannot write {path}: {output.reason(error, path)}", file=sys.stderr)
            return 1
        print(f"parasitics: {shown_path(path)}")
    return 0 if result["resolved"]["matched"] and result["resolved"]["lg"] is not None else 1


if __name__ == "__main__":
    sys.exit(main())
