import argparse
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

from kouzin import kits, wiring
from kouzin.spice import SpiceError

root = Path(__file__).resolve().parent.parent
TOLERANCE = 0.15
EXTRACTED_PATH = "CC top plate to M1 gates"

# a finger fed from both ends behaves as R_f / 12 with its poly distributed, and as R_f / 4 with the gate
# terminal at mid-channel, where Magic puts it
CHANNELS = {"distributed": 12, "lumped": 4}
PARTS = ("met4 stripes", "via stacks", "met1 straps", "risers", "mcon", "poly contacts", "poly stubs", "channel poly")


class GateError(ValueError):
    pass


def number(value, what, whole=False):
    """A positive finite number from the drawn record, or a whole count of at least one."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise GateError(f"{what} is {value!r}, not a positive number")
    if whole and value != int(value):
        raise GateError(f"{what} is {value!r}, not a whole count")
    return value


def place(value, what):
    """A finite coordinate along the straps."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GateError(f"{what} is {value!r}, not a number")
    return value


def field(table, key, what):
    if not isinstance(table, dict) or key not in table:
        raise GateError(f"the drawn record has no {what}")
    return table[key]


def sheet(kit, layer):
    if layer not in kit.sheet_ohm:
        raise GateError(f"{kit.name} has no sheet resistance for {layer!r}")
    return kit.sheet_ohm[layer]


def cut_ohm(kit, cut, count):
    """An array of count cuts, each of the kit's resistance for one cut, in parallel."""
    if cut not in kit.cut_ohm:
        raise GateError(f"{kit.name} has no resistance for a {cut!r} cut")
    return kit.cut_ohm[cut] / number(count, f"the count of {cut} cuts", whole=True)


def wire_ohm(kit, layers, length, width):
    """A wire of length by width in the given layers side by side."""
    conductance = sum(1 / sheet(kit, layer) for layer in layers)
    return number(length, "a wire length") / number(width, "a wire width") / conductance


def channel_ohm(kit, width, length, channel):
    """One finger's gate poly over the channel, seen from both ends together."""
    if channel not in CHANNELS:
        raise GateError(f"unknown channel model {channel!r}; known: {', '.join(CHANNELS)}")
    finger = sheet(kit, "poly") * number(width, "the finger width") / number(length, "the finger length")
    return finger / CHANNELS[channel]


def network(record, kit, channel):
    """Resistors (node, node, ohm, part) from Cc's top plate ('plate') to all gates ('gates') as drawn."""
    fingers = field(record, "fingers", "fingers")
    count = int(number(field(fingers, "count", "finger count"), "the finger count", whole=True))
    # each end of a finger goes to the gate node through twice what both ends together see
    end_ohm = 2 * channel_ohm(kit, field(fingers, "width", "finger width"), field(fingers, "length", "finger length"),
                              channel)
    rows = field(record, "rows", "rows")
    if not isinstance(rows, dict) or not rows:
        raise GateError("the drawn record has no gate row")
    edges, along = [], {name: set() for name in rows}

    # stripes and via stacks
    feeds = field(record, "feeds", "feeds")
    if not isinstance(feeds, list) or not feeds:
        raise GateError("the drawn record has no feed from the plate")
    for index, feed in enumerate(feeds):
        row, x = field(feed, "row", "row of a feed"), place(field(feed, "x", "x of a feed"), "x of a feed")
        if row not in rows:
            raise GateError(f"feed {index} lands on no row {row!r}")
        stripe = field(feed, "stripe", "stripe of a feed")
        edges.append(("plate", ("stripe", index), wire_ohm(kit, [field(stripe, "layer", "stripe layer")],
                                                           field(stripe, "length", "stripe length"),
                                                           field(stripe, "width", "stripe width")), "met4 stripes"))
        cuts = field(feed, "cuts", "cuts of a feed")
        if not isinstance(cuts, dict) or not cuts:
            raise GateError(f"feed {index} has no cuts")
        stack = sum(cut_ohm(kit, cut, cut_count) for cut, cut_count in cuts.items())
        edges.append((("stripe", index), (row, x), stack, "via stacks"))
        along[row].add(x)

    # risers between the rows
    for riser in field(record, "risers", "risers"):
        x = place(field(riser, "x", "x of a riser"), "x of a riser")
        ends = list(rows)
        if len(ends) != 2:
            raise GateError("risers join two rows")
        edges.append(((ends[0], x), (ends[1], x), wire_ohm(kit, field(riser, "layers", "riser layers"),
                                                            field(riser, "length", "riser length"),
                                                            field(riser, "width", "riser width")), "risers"))
        for name in ends:
            along[name].add(x)

    # pieces, their cuts and the poly down to each finger
    for name, row in rows.items():
        stub = field(row, "stub", f"stub of the {name} row")
        stub_ohm = wire_ohm(kit, [field(stub, "layer", "stub layer")], field(stub, "length", "stub length"),
                            field(stub, "width", "stub width"))
        drop = field(row, "drop", f"drop of the {name} row")
        reached = []
        for index, piece in enumerate(field(row, "pieces", f"pieces of the {name} row")):
            x = place(field(piece, "x", "x of a piece"), "x of a piece")
            metal, local, poly = ((name, "piece", index, layer) for layer in ("met1", "li", "poly"))
            width = field(piece, "width", "piece width")
            edges.append(((name, x), metal, wire_ohm(kit, ["met1"], drop, width), "met1 straps"))
            if "mcon" in kit.cut_ohm:
                edges.append((metal, local, cut_ohm(kit, "mcon", field(piece, "mcon", "mcon count")), "mcon"))
            else:
                local = metal
            edges.append((local, poly, cut_ohm(kit, "licon_poly", field(piece, "licon", "licon count")),
                          "poly contacts"))
            for finger in field(piece, "fingers", "fingers of a piece"):
                if isinstance(finger, bool) or not isinstance(finger, int) or not 0 <= finger < count:
                    raise GateError(f"piece {index} of the {name} row names finger {finger!r} of {count}")
                edges.append((poly, (name, "end", finger), stub_ohm, "poly stubs"))
                edges.append(((name, "end", finger), "gates", end_ohm, "channel poly"))
                reached.append(finger)
            along[name].add(x)
        if sorted(reached) != list(range(count)):
            missing = sorted(set(range(count)) - set(reached))
            raise GateError(f"the {name} row reaches fingers {missing} not at all, or some twice")

    # the straps between what lands on them
    for name, row in rows.items():
        strap = field(row, "strap", f"strap of the {name} row")
        low, high = (place(field(strap, end, f"{end} of the {name} strap"), f"{end} of the {name} strap")
                     for end in ("x0", "x1"))
        points = sorted(along[name])
        if points[0] < low or points[-1] > high:
            raise GateError(f"something lands off the {name} strap, which runs from {low} to {high}")
        layer, width = field(strap, "layer", "strap layer"), field(strap, "width", "strap width")
        for left, right in zip(points, points[1:]):
            edges.append(((name, left), (name, right), wire_ohm(kit, [layer], right - left, width), "met1 straps"))
    return edges


def solve(edges, source="plate", sink="gates"):
    """Resistance from source to sink, and the share of each part in it: with 1 A through, each resistor
    dissipates I^2 R, and these add up to the resistance."""
    nodes = sorted({node for a, b, _, _ in edges for node in (a, b)} - {sink}, key=repr)
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm, _ in edges:
        for node, other in ((a, b), (b, a)):
            if node in index:
                matrix[index[node], index[node]] += 1 / ohm
                if other in index:
                    matrix[index[node], index[other]] -= 1 / ohm
    current = np.zeros(len(nodes))
    current[index[source]] = 1.0
    try:
        voltage = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError as error:
        raise GateError("the drawn path does not join the plate to every finger") from error
    level = {node: voltage[position] for node, position in index.items()} | {sink: 0.0}
    shares = dict.fromkeys(PARTS, 0.0)
    for a, b, ohm, part in edges:
        shares[part] += (level[a] - level[b]) ** 2 / ohm
    return float(level[source]), shares


def gate_ohm(record, kit, channel):
    return solve(network(record, kit, channel))


def drawn(kit_name, sizes_path=None):
    """The drawn gate path of lna_KIT, from layout/lna.py as it draws the block."""
    script = root / "layout" / "lna.py"
    sizes_path = Path(sizes_path) if sizes_path else root / "sizes" / f"{kit_name}.spice"
    try:
        specification = importlib.util.spec_from_file_location("lna", script)
        layout = importlib.util.module_from_spec(specification)
        specification.loader.exec_module(layout)
    except ImportError as error:
        raise GateError(f"cannot load {script}: {error}") from None
    if kit_name not in layout.kits():
        raise GateError(f"layout/ draws no kit {kit_name!r}; it draws {', '.join(layout.kits())}")
    try:
        return layout.gate_record(kit_name, sizes_path)
    except (ValueError, RuntimeError) as error:
        raise GateError(f"cannot draw lna_{kit_name} from {sizes_path}: {error}") from None


def extracted_ohm(path):
    """kouzin.wiring's figure for the path from Cc's top plate to M1's gates."""
    try:
        return wiring.lna_paths(wiring.read(path))[EXTRACTED_PATH]()
    except (wiring.WiringError, np.linalg.LinAlgError) as error:
        raise GateError(f"{path}: {error}") from None


def table_kit(kit_name):
    try:
        kit = kits.kit(kit_name)
    except SpiceError as error:
        raise GateError(str(error)) from None
    if not kit.sheet_ohm or not kit.cut_ohm:
        raise GateError(f"kouzin holds no sheet and cut resistances for {kit_name}")
    return kit


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"gate: error: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = Parser(prog="python -m kouzin.gate", description="M1's gate resistance from the drawing of lna_KIT, "
                    "and against an extraction with wiring resistance.")
    parser.add_argument("kit", metavar="KIT")
    parser.add_argument("extracted", metavar="EXTRACTED", nargs="?", help="netlist extracted with parasitics = \"rc\"")
    parser.add_argument("--sizes", help="sizes file (default: sizes/KIT.spice)")
    options = parser.parse_args(argv)
    try:
        kit = table_kit(options.kit)
        extracted = extracted_ohm(options.extracted) if options.extracted else None
        record = drawn(options.kit, options.sizes)
        results = {channel: gate_ohm(record, kit, channel) for channel in CHANNELS}
    except GateError as error:
        print(f"gate: error: {error}", file=sys.stderr)
        return 1

    fingers = record["fingers"]
    one = {channel: channel_ohm(kit, fingers["width"], fingers["length"], channel) for channel in CHANNELS}
    print(f"M1 of lna_{kit.name}: {fingers['count']} fingers of {fingers['width']:g} by {fingers['length']:g} um, "
          f"{len(record['feeds'])} feeds from CC, poly {sheet(kit, 'poly'):g} ohm/sq")
    print(f"one finger: R_f {12 * one['distributed']:.1f} ohm, R_f/12 {one['distributed']:.1f} ohm distributed, "
          f"R_f/4 {one['lumped']:.1f} ohm lumped")
    print(f"{'part':16} {'distributed_ohm':>15} {'lumped_ohm':>10}")
    for part in PARTS:
        print(f"{part:16} {results['distributed'][1][part]:15.3f} {results['lumped'][1][part]:10.3f}")
    distributed, lumped = results["distributed"][0], results["lumped"][0]
    print(f"{'total':16} {distributed:15.3f} {lumped:10.3f}")
    if extracted is None:
        return 0
    off = lumped / extracted - 1
    print(f"extracted, {EXTRACTED_PATH}: {extracted:.3f} ohm")
    print(f"lumped total against extracted: {100 * off:+.1f}% (tolerance {100 * TOLERANCE:.0f}%)")
    print(f"extracted less distributed: {extracted - distributed:.3f} ohm")
    if abs(off) > TOLERANCE:
        print(f"gate: the lumped total misses the extracted figure by more than {100 * TOLERANCE:.0f}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
