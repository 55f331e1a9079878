import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kouzin import netlist, output, spice
from kouzin.characterise import deck_text, read, report
from kouzin.kits import kit as find_kit, kits
from kouzin.spice import SpiceError

root = Path(__file__).resolve().parent.parent

PROCESS_ORDER = ("tt", "ss", "ff", "sf", "fs")
REFERENCE_PROCESS = "tt"
REFERENCE_CELSIUS = 27.0
HEADROOM_PROCESS = "ss"

# aims of the bias cell over every combination
GM_SPREAD_MOST = 1.3
CURRENT_MOST_A = 4e-3
HEADROOM_LEAST_V = 0.05

WORKERS = 4
WORKERS_MOST = 16

INPUT = "xm1"
REFERENCE = "xmn1"
FIGURES = ("vds", "vdsat", "id", "gm")
TRANSISTOR_MODELS = {model for kit in kits.values() for model in (kit.nmos, kit.pmos, kit.mirror_pmos)}

# the start-up devices are switches, on or off, so their headroom is not judged
STARTUP_PREFIX = "xms"

# each block's passive corners from low to high resistance, and its models' names of the figures
blocks = {"sky130": {"name": "lna_sky130", "board": root / "benches" / "sky130" / "board.spice",
                     "prefix": "m", "passives": ("low", "typ", "high"),
                     "figures": {"vds": "vds", "vdsat": "vdsat", "id": "id", "gm": "gm"}},
          "sg13g2": {"name": "lna_sg13g2", "board": root / "benches" / "sg13g2" / "board.spice",
                     "prefix": "n", "passives": ("bcs", "typ", "wcs"),
                     "figures": {"vds": "vds", "vdsat": "vdss", "id": "ids", "gm": "gm"}}}


class InputError(ValueError):
    pass


# block and grid

def block(kit_name):
    if kit_name not in blocks:
        raise InputError(f"no block of {kit_name} to characterise; blocks: {', '.join(sorted(blocks))}")
    return blocks[kit_name]


def transistors(text):
    """Every transistor of the resolved block as (instance, model), in netlist order."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = words[5].lower()
        if model in TRANSISTOR_MODELS:
            found.append((words[0].lower(), model))
    names = [name for name, _ in found]
    for needed in (INPUT, REFERENCE):
        if needed not in names:
            raise InputError(f"the block has no transistor {needed.upper()}")
    return found


def ordered(processes):
    return sorted(processes, key=lambda name: (PROCESS_ORDER.index(name) if name in PROCESS_ORDER
                                               else len(PROCESS_ORDER), name))


def combinations(kit, processes=None):
    """Process, res, supply and temperature of every point: the corners' processes and supplies with the
    nominal supply, every passive corner, and the temperatures of the specification's rows."""
    corners = kit.corners()
    locked = {corner[1] for corner in corners}
    processes = ordered(set(processes) if processes else locked)
    missing = sorted(locked - set(processes))
    if missing:
        raise InputError(f"the processes leave out the locked corners' {', '.join(missing)}")
    supplies = sorted({float(corner[2]) for corner in corners} | {float(kit.supply)})
    temperatures = [float(value) for value in kit.temperatures()]
    if not temperatures:
        raise InputError(f"{kit.limits} names no temperature")
    return [(process, res, vdd, temperature) for process in processes for res in block(kit.name)["passives"]
            for vdd in supplies for temperature in temperatures]


# one operating point

def probe(prefix, instance, model, figure):
    return f"@{prefix}.xdut.{instance}.{prefix}{model}[{figure}]"


def control(kit_name, devices):
    found = block(kit_name)
    lines = ["op", *report("idd", "-i(vsupply)")]
    for instance, model in devices:
        for figure in FIGURES:
            lines += report(f"{figure}_{instance}", probe(found["prefix"], instance, model, found["figures"][figure]))
    return lines


def bench(kit_name, circuit, sizes_path, vdd):
    """The block on the rf bench's supply and source wires, at DC, where the dc blocks leave RFIN and
    RFOUT to the block's own resistors."""
    found = block(kit_name)
    return [f".include {Path(sizes_path).resolve()}", f".include {found['board']}", circuit.strip(),
            f"vsupply vdd 0 dc {vdd:g}", "xsupply vdd_die vss_die vdd board_supply", "xls ls 0 board_ls",
            f"xdut rfin ls rfout vdd_die vss_die {found['name']}"]


def read_point(printed, devices):
    """The supply current and every transistor's figures from one run's output."""
    names = ["idd"] + [f"{figure}_{instance}" for instance, _ in devices for figure in FIGURES]
    found = read(printed, names)
    point = {"idd_a": found["idd"],
             "devices": {instance: {f"{figure}_{unit}": found[f"{figure}_{instance}"]
                                    for figure, unit in zip(FIGURES, ("v", "v", "a", "s"))}
                         for instance, _ in devices}}
    point["m1_gm_s"] = point["devices"][INPUT]["gm_s"]
    point["m1_id_a"] = point["devices"][INPUT]["id_a"]
    point["reference_a"] = point["devices"][REFERENCE]["id_a"]
    for name in ("idd_a", "m1_gm_s", "m1_id_a", "reference_a"):
        if not point[name] > 0:
            raise SpiceError(f"{name} of {point[name]!r} is not positive")
    return point


def run_point(kit, circuit, sizes_path, devices, combination, folder, cap=None):
    """One operating point; cap follows res unless given, because the kit pairs a low or high res only
    with a low or high cap and cap leaves DC alone."""
    process, res, vdd, temperature = combination
    cap = res if cap is None else cap
    name = f"{process}_{res}_{vdd:g}_{temperature:g}" + ("" if cap == res else f"_cap_{cap}")
    title = f"operating point of {block(kit.name)['name']} at {process}, res {res}, {vdd:g} V, {temperature:g} C"
    deck = deck_text(title, kit, process, temperature, bench(kit.name, circuit, sizes_path, vdd),
                     control(kit.name, devices), res, cap)
    try:
        point = read_point(spice.run(deck, Path(folder) / name, kit.name), devices)
    except SpiceError as error:
        raise SpiceError(f"{name}: {error}") from None
    return {"process": process, "res": res, "cap": cap, "vdd_v": vdd, "temperature_c": temperature, **point}


# picking and judging

def values(points, key):
    if not points:
        raise ValueError("no points to pick from")
    found = []
    for point in points:
        value = point.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{label(point)} has no usable {key}: {value!r}")
        found.append(value)
    return found


def greatest(points, key):
    found = values(points, key)
    return points[found.index(max(found))]


def least(points, key):
    found = values(points, key)
    return points[found.index(min(found))]


def spread(points, key):
    found = values(points, key)
    if not min(found) > 0:
        raise ValueError(f"the least {key} of {min(found)!r} is not positive")
    return max(found) / min(found)


def label(point):
    return (f"{point.get('process')}, res {point.get('res')}, {point.get('vdd_v', math.nan):g} V, "
            f"{point.get('temperature_c', math.nan):g} C")


def same(point, process, res, vdd, temperature):
    return (point["process"] == process and point["res"] == res
            and math.isclose(point["vdd_v"], vdd) and math.isclose(point["temperature_c"], temperature))


def locked_points(points, corners, temperatures):
    found = []
    for name, process, vdd, _, res, _ in corners:
        for temperature in temperatures:
            match = [point for point in points if same(point, process, res, float(vdd), float(temperature))]
            if len(match) != 1:
                raise ValueError(f"the locked corner {name} at {temperature:g} C is not one point of the grid")
            found.append({**match[0], "corner": name})
    return found


def headroom(points, devices, process, vdd, temperature):
    """|vds| less |vdsat| of every judged transistor, the least over the passives at one process,
    supply and temperature, and the least over every point."""
    judged = [instance for instance, _ in devices if not instance.startswith(STARTUP_PREFIX)]
    chosen = [point for point in points if point["process"] == process
              and math.isclose(point["vdd_v"], vdd) and math.isclose(point["temperature_c"], temperature)]
    if not chosen:
        raise ValueError(f"no point at {process}, {vdd:g} V, {temperature:g} C")

    def margins(instance, among):
        rows = []
        for point in among:
            figures = point["devices"][instance]
            vds, vdsat = abs(figures["vds_v"]), abs(figures["vdsat_v"])
            rows.append({"res": point["res"], "process": point["process"], "vdd_v": point["vdd_v"],
                         "temperature_c": point["temperature_c"], "vds_v": vds, "vdsat_v": vdsat,
                         "margin_v": vds - vdsat})
        return min(rows, key=lambda row: row["margin_v"])

    return {"process": process, "vdd_v": vdd, "temperature_c": temperature,
            "at": {instance: margins(instance, chosen) for instance in judged},
            "anywhere": {instance: margins(instance, points) for instance in judged}}


def corner_name(point, supplies):
    suffix = "_lv" if math.isclose(point["vdd_v"], min(supplies)) else (
        "_hv" if math.isclose(point["vdd_v"], max(supplies)) else "")
    return f"{point['process']}{suffix}_res_{point['res']}"


def corner_entry(point, supplies):
    """A [[corner]] for the project's configuration; the rows' own temperatures replace its temp."""
    return "\n".join(["[[corner]]", f'name = "{corner_name(point, supplies)}"',
                      f'process = "{point["process"]}"', f"vdd = {point['vdd_v']:g}",
                      f"temp = {REFERENCE_CELSIUS:g}", f'res = "{point["res"]}"', f'cap = "{point["cap"]}"'])


def judge(points, kit, devices):
    corners = kit.corners()
    temperatures = kit.temperatures()
    supplies = sorted({point["vdd_v"] for point in points})
    typical = [point for point in points
               if same(point, REFERENCE_PROCESS, "typ", float(kit.supply), REFERENCE_CELSIUS)]
    if len(typical) != 1:
        raise ValueError(f"expected one {REFERENCE_PROCESS} point at {kit.supply:g} V and {REFERENCE_CELSIUS:g} C")
    typical = typical[0]
    for point in points:
        point["idd_ratio"] = point["idd_a"] / typical["idd_a"]

    locked = locked_points(points, corners, temperatures)
    worst_current, least_gm = greatest(points, "idd_a"), least(points, "m1_gm_s")
    locked_current, locked_gm = greatest(locked, "idd_a"), least(locked, "m1_gm_s")
    current_outside = worst_current["idd_a"] > locked_current["idd_a"]
    gm_outside = least_gm["m1_gm_s"] < locked_gm["m1_gm_s"]
    proposed = []
    if current_outside:
        proposed.append(corner_entry(worst_current, supplies))
    if gm_outside and not (current_outside and corner_name(least_gm, supplies) == corner_name(worst_current, supplies)):
        proposed.append(corner_entry(least_gm, supplies))

    slowest = HEADROOM_PROCESS if any(point["process"] == HEADROOM_PROCESS for point in points) else REFERENCE_PROCESS
    room = headroom(points, devices, slowest, min(supplies), min(point["temperature_c"] for point in points))
    least_room = min(room["anywhere"].values(), key=lambda row: row["margin_v"])
    gm_spread, current_spread = spread(points, "m1_gm_s"), spread(points, "idd_a")
    misses = []
    if not gm_spread <= GM_SPREAD_MOST:
        misses.append(f"gm of M1 spreads {gm_spread:.3f} times, more than {GM_SPREAD_MOST:g}")
    if not worst_current["idd_a"] <= CURRENT_MOST_A:
        misses.append(f"the supply current reaches {worst_current['idd_a'] * 1e3:.3f} mA, "
                      f"more than {CURRENT_MOST_A * 1e3:g} mA")
    for instance, row in room["anywhere"].items():
        if not row["margin_v"] >= HEADROOM_LEAST_V:
            misses.append(f"{instance[1:].upper()} has {row['margin_v'] * 1e3:.0f} mV over vdsat at "
                          f"{label(row)}, less than {HEADROOM_LEAST_V * 1e3:g} mV")
    return {"typical": typical, "worst_current": worst_current, "least_gm": least_gm,
            "gm_spread": gm_spread, "current_spread": current_spread,
            "locked_worst_current": locked_current, "locked_least_gm": locked_gm,
            "current_outside_locked": current_outside, "gm_outside_locked": gm_outside,
            "proposed_corners": proposed, "headroom": room, "least_headroom": least_room, "misses": misses}


# whole grid

def check_workers(workers):
    if isinstance(workers, bool) or not isinstance(workers, int) or not 1 <= workers <= WORKERS_MOST:
        raise InputError(f"workers must be a whole number from 1 to {WORKERS_MOST}, not {workers!r}")
    return workers


def characterise(kit_name, sizes_path=None, raw_path=None, folder=None, workers=WORKERS, processes=None):
    kit = find_kit(kit_name)
    found = block(kit.name)
    sizes_path = Path(sizes_path) if sizes_path else root / "sizes" / f"{kit.name}.spice"
    raw_path = Path(raw_path) if raw_path else root / "build" / "netlist" / f"{found['name']}.raw.spice"
    folder = Path(folder) if folder else root / "build" / "kouzin" / kit.name / "bias"
    check_workers(workers)
    if not raw_path.is_file():
        raise InputError(f"the netlist {raw_path} is missing (make netlist writes it)")
    if not found["board"].is_file():
        raise InputError(f"the board model {found['board']} is missing")
    try:
        circuit = netlist.resolve(sizes_path, raw_path)
    except netlist.NetlistError as error:
        raise InputError(str(error)) from None
    devices = transistors(circuit)
    grid = combinations(kit, processes)
    for process in sorted({combination[0] for combination in grid}):
        kit.models(process)

    with ThreadPoolExecutor(workers) as pool:
        points = list(pool.map(lambda combination: run_point(kit, circuit, sizes_path, devices, combination,
                                                             folder), grid))
    result = {"kit": kit.name, "block": found["name"], "sizes": str(sizes_path), "netlist": str(raw_path),
              "points": points}
    result.update(judge(points, kit, devices))
    return result


# printing

def table(points):
    lines = [f"{'process':7} {'res':4} {'vdd_v':>5} {'temp_c':>6} {'idd_ma':>7} {'ratio':>6} "
             f"{'m1_id_ma':>8} {'m1_gm_ms':>8} {'ref_ua':>7}"]
    for point in points:
        lines.append(f"{point['process']:7} {point['res']:4} {point['vdd_v']:5.2f} {point['temperature_c']:6g} "
                     f"{point['idd_a'] * 1e3:7.3f} {point['idd_ratio']:6.3f} {point['m1_id_a'] * 1e3:8.3f} "
                     f"{point['m1_gm_s'] * 1e3:8.2f} {point['reference_a'] * 1e6:7.2f}")
    return lines


def text(result):
    lines = table(result["points"])
    worst, gm, typical = result["worst_current"], result["least_gm"], result["typical"]
    locked_current, locked_gm = result["locked_worst_current"], result["locked_least_gm"]
    lines += ["",
              f"typical: {label(typical)}, {typical['idd_a'] * 1e3:.3f} mA, gm of M1 {typical['m1_gm_s'] * 1e3:.2f} mS",
              f"greatest supply current: {worst['idd_a'] * 1e3:.3f} mA ({worst['idd_ratio']:.3f} times typical) "
              f"at {label(worst)}",
              f"least gm of M1: {gm['m1_gm_s'] * 1e3:.2f} mS at {label(gm)}",
              f"spread over {len(result['points'])} points: gm of M1 {result['gm_spread']:.3f} times, "
              f"supply current {result['current_spread']:.3f} times",
              f"locked corners: greatest current {locked_current['idd_a'] * 1e3:.3f} mA at "
              f"{locked_current['corner']}, {locked_current['temperature_c']:g} C, least gm "
              f"{locked_gm['m1_gm_s'] * 1e3:.2f} mS at {locked_gm['corner']}, {locked_gm['temperature_c']:g} C",
              f"greatest current outside the locked corners: {'yes' if result['current_outside_locked'] else 'no'}, "
              f"least gm outside: {'yes' if result['gm_outside_locked'] else 'no'}"]
    room = result["headroom"]
    lines += ["", f"headroom at {room['process']}, {room['vdd_v']:g} V, {room['temperature_c']:g} C, "
              f"least over the passives, and least over every point",
              f"{'device':7} {'res':4} {'vds_v':>6} {'vdsat_v':>7} {'margin_v':>8}   {'least_v':>7}  where"]
    for instance, row in room["at"].items():
        anywhere = room["anywhere"][instance]
        lines.append(f"{instance[1:].upper():7} {row['res']:4} {row['vds_v']:6.3f} {row['vdsat_v']:7.3f} "
                     f"{row['margin_v']:8.3f}   {anywhere['margin_v']:7.3f}  {label(anywhere)}")
    for entry in result["proposed_corners"]:
        lines += ["", "proposed corner, whose rows run at every temperature of the specification:", entry]
    lines.append("")
    if result["misses"]:
        lines += [f"miss: {miss}" for miss in result["misses"]]
    else:
        lines.append(f"aims met: gm spread at most {GM_SPREAD_MOST:g}, at most {CURRENT_MOST_A * 1e3:g} mA, "
                     f"{HEADROOM_LEAST_V * 1e3:g} mV over vdsat")
    return "\n".join(lines)


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"error: {message}\n")


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None


def main(argv=None):
    parser = Parser(prog="python -m kouzin.bias",
                    description="the block's bias cell and M1 at every combination of process, passives, "
                                "supply and temperature",
                    epilog=f"It exits 1 when the gm of M1 spreads more than {GM_SPREAD_MOST:g} times, the supply "
                           f"current passes {CURRENT_MOST_A * 1e3:g} mA or a transistor outside the start-up path "
                           f"has less than {HEADROOM_LEAST_V * 1e3:g} mV over vdsat.")
    parser.add_argument("kit", metavar="KIT", help=", ".join(sorted(blocks)))
    parser.add_argument("--sizes", metavar="FILE", type=Path, help="sizes file (default: sizes/KIT.spice)")
    parser.add_argument("--netlist", metavar="FILE", type=Path,
                        help="xschem netlist of the block (default: build/netlist/lna_KIT.raw.spice)")
    parser.add_argument("--folder", metavar="FOLDER", type=Path, help="where the runs go")
    parser.add_argument("--json", metavar="FILE", type=Path, help="write the result to FILE as JSON")
    parser.add_argument("--workers", metavar="N", type=whole, default=WORKERS,
                        help=f"ngspice runs at once (default {WORKERS})")
    parser.add_argument("--processes", metavar="LIST",
                        help="process corners, comma separated (default: the locked corners' own)")
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else list(argv))
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    if arguments.json is not None:
        problem = output.unwritable(arguments.json)
        if problem:
            print(f"error: cannot write {arguments.json}: {problem}", file=sys.stderr)
            return 1
    processes = None
    if arguments.processes is not None:
        processes = [name.strip() for name in arguments.processes.split(",")]
        if not all(processes):
            print(f"error: an empty name in --processes {arguments.processes!r}", file=sys.stderr)
            return 1

    try:
        result = characterise(arguments.kit, arguments.sizes, arguments.netlist, arguments.folder,
                              arguments.workers, processes)
        printed = text(result)
    except OSError as error:
        print(f"error: {output.reason(error, error.filename or '')}", file=sys.stderr)
        return 1
    except (SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(printed)

    if arguments.json is not None:
        if not output.saved_json(arguments.json, result):
            return 1
    return 1 if result["misses"] else 0


if __name__ == "__main__":
    sys.exit(main())
