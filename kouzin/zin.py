import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from kouzin import characterise, network, output, sizes, spice
from kouzin.kits import kit as find_kit
from kouzin.spice import SpiceError

root = Path(__file__).resolve().parent.parent
TOLERANCE = 0.10
LEAST_POINTS = 5
_point = re.compile(r"^zin_point\b(.*)$", re.M)


class ZinError(ValueError):
    pass


def bench_path(kit_name):
    return root / "benches" / find_kit(kit_name).name / "zin.sp"


def bench_deck(kit_name, hidden=0.0):
    """The zin bench with its includes made absolute and the hidden diode capacitance filled in."""
    path = bench_path(kit_name)
    if not path.is_file():
        raise ZinError(f"the zin bench is missing: {path}")
    text = path.read_text()
    text, count = re.subn(r"(?m)^\.param cp_hidden=0$", f".param cp_hidden={hidden!r}", text)
    if count != 1:
        raise ZinError(f"{path} has no line '.param cp_hidden=0'")
    return re.sub(r"(?m)^\.include (?![/$])(\S+)", lambda match: f".include {root / match.group(1)}", text)


def diode_pair(diodes, stage, step):
    """C and G of the RFIN diode pair from the per-area and per-perimeter figures at one frequency."""
    area, perimeter = stage["esd_area"] * 1e-12, stage["esd_perimeter"] * 1e-6
    capacitance = sum(diodes[kind]["c_f_per_m2"][step] * area + diodes[kind]["c_f_per_m"][step] * perimeter
                      for kind in ("n", "p"))
    conductance = sum(diodes[kind]["g_s_per_m2"][step] * area + diodes[kind]["g_s_per_m"][step] * perimeter
                      for kind in ("n", "p"))
    return capacitance, conductance


def hidden_capacitance(diodes, stage, frequency):
    """Capacitance of the drawn diodes at 1 MHz that their models no longer show at the frequency."""
    low = diode_pair(diodes, stage, diodes["frequencies_hz"].index(characterise.DIODE_LOW_HZ))[0]
    high = diode_pair(diodes, stage, diodes["frequencies_hz"].index(frequency))[0]
    return max(low - high, 0.0)


def read_bench(output):
    """Operating point of M1 and the Re and Im of Zin against the Cex side, one sweep for each added Cp."""
    op = spice.values(output, ["m1_gm", "m1_vgs", "m1_vds", "m1_id", "m2_vgs", "m2_vds"])
    sweeps = {}
    for line in _point.findall(output):
        fields = line.split()
        if len(fields) != 4:
            raise ZinError(f"cannot read zin_point line {line.strip()!r}")
        try:
            added, side, real, imaginary = (sizes.number(field) for field in fields)
        except sizes.SizesError as bad:
            raise ZinError(f"cannot read zin_point line {line.strip()!r}") from bad
        if not all(map(math.isfinite, (added, side, real, imaginary))):
            raise ZinError(f"zin_point line is not finite: {line.strip()!r}")
        sweep = sweeps.setdefault(added, {})
        if side in sweep:
            raise ZinError(f"side {side:g} um appears twice in the sweep with {added:g} F added")
        sweep[side] = complex(real, imaginary)
    if len(sweeps) != 2:
        raise ZinError(f"expected two sweeps (as drawn and with Cp added), found {len(sweeps)}")
    for added, sweep in sweeps.items():
        if len(sweep) < LEAST_POINTS:
            raise ZinError(f"the sweep with {added:g} F added has {len(sweep)} points, fewer than {LEAST_POINTS}")
    return op, {added: dict(sorted(sweep.items())) for added, sweep in sorted(sweeps.items())}


def drawn_values(path, names, whole_file=True):
    """The named .param values of a sizes file (or of a deck's .param lines), each finite and positive."""
    path = Path(path)
    try:
        values = sizes.read(path) if whole_file else sizes.parameters(path.read_text(), str(path))
    except OSError as error:
        raise ZinError(f"cannot read {path}: {error.strerror}") from error

    # the expression reader lets arithmetic faults and wrong calls through as they are
    except (ValueError, ArithmeticError, TypeError, RecursionError) as error:
        message = str(error) or type(error).__name__
        raise ZinError(message if str(path) in message else f"{path}: {message}") from error
    for name in names:
        if name not in values:
            raise ZinError(f"{path} sets no {name}")
        try:
            value = float(values[name])
        except (OverflowError, TypeError, ValueError):
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise ZinError(f"{path}: {name} is not a finite positive number")
    return values


def drawn_stage(kit_name):
    """Sizes of the input stage that the zin bench simulates, in um and nH: the block's, from its sizes file."""
    return sized_stage(kit_name)


def sized_stage(kit_name):
    """Sizes of the block's input stage from sizes/KIT.spice, in um and nH; the diodes are given by area and
    perimeter on SKY130 and as a width by length rectangle on SG13G2."""
    kit = find_kit(kit_name)
    board = drawn_values(root / "benches" / kit.name / "board.spice", ("wire_ohm_per_mm", "wire_nh_per_mm"),
                         whole_file=False)
    diodes = ("esd_area", "esd_perim") if kit.name == "sky130" else ("esd_w", "esd_l")
    values = drawn_values(root / "sizes" / f"{kit.name}.spice",
                          ("m1_nf", "m1_wf", "m2_nf", "m2_wf", "rg_w", "rg_l", "rp_w", "rp_l", "cc_w", "cc_l",
                           *diodes, "ls_nh"))
    if kit.name == "sky130":
        area, perimeter = values["esd_area"], values["esd_perim"]
    else:
        area, perimeter = values["esd_w"] * values["esd_l"], 2 * (values["esd_w"] + values["esd_l"])
    return {"m1_width": values["m1_nf"] * values["m1_wf"], "m1_fingers": values["m1_nf"],
            "m2_width": values["m2_nf"] * values["m2_wf"], "m2_fingers": values["m2_nf"],
            "rg": (values["rg_w"], values["rg_l"]), "rp": (values["rp_w"], values["rp_l"]),
            "cc_side": (values["cc_w"], values["cc_l"]), "esd_area": area, "esd_perimeter": perimeter,
            "ls_diodes": True, "ls_nh": values["ls_nh"],
            "ls_loss": board["wire_ohm_per_mm"] / (board["wire_nh_per_mm"] * 1e-9)}


def _small_signal(kit_name, cards, value, folder, title):
    """One ac run at the kit's frequency of parts from a driven node to ground, a figure each."""
    kit = find_kit(kit_name)
    omega = 2 * math.pi * kit.frequency
    bench, control = [], [f"ac lin 1 {kit.frequency:g} {kit.frequency:g}"]
    for index, card in enumerate(cards):
        bench += [f"v{index} top{index} 0 dc 0 ac 1", card(f"part{index}", f"top{index}")]
        control += characterise.report(f"value_{index}", value(f"-i(v{index})", omega))
    deck = characterise.deck_text(title, kit, "tt", 27, bench, control)
    output = spice.run(deck, Path(folder) / title.split()[0], kit.name)
    found = characterise.read(output, [f"value_{index}" for index in range(len(cards))])
    return [found[f"value_{index}"] for index in range(len(cards))]


def mim_capacitance(kit_name, sides, folder):
    """Capacitance of each MiM (width, length in um) at the kit's frequency, from the kit model."""
    kit = find_kit(kit_name)
    cards = [lambda name, node, w=width, l=length: kit.mim(name, node, "0", w, l) for width, length in sides]
    return _small_signal(kit.name, cards, lambda current, omega: f"imag({current}) / {omega!r}", folder,
                         "mim capacitance")


def resistance(kit_name, drawn, folder):
    """Resistance of each high-resistance poly resistor (width, length in um) at the kit's frequency."""
    kit = find_kit(kit_name)
    cards = [lambda name, node, w=width, l=length: kit.resistor(name, node, "0", "0", w, l)
             for width, length in drawn]
    return _small_signal(kit.name, cards, lambda current, omega: f"real(1 / {current})", folder,
                         "resistors at the frequency")


def prediction(kit_name, op, stage, diodes, folder):
    """The exact network of kouzin for the bench's stage, built from characterisation runs."""
    kit = find_kit(kit_name)
    folder = Path(folder)

    # input device at its own bias, and the cascode at its own for the drain node
    first = characterise.operating_points(kit.name, folder / "m1", [op["m1_vgs"]], vds=op["m1_vds"],
                                          fingers=int(round(stage["m1_fingers"])))
    second = characterise.operating_points(kit.name, folder / "m2", [op["m2_vgs"]], vds=op["m2_vds"],
                                           fingers=int(round(stage["m2_fingers"])))
    width, cascode = stage["m1_width"] * 1e-6, stage["m2_width"] * 1e-6
    gm = first["gm_s_per_m"][0] * width
    cgs = first["cgs_f_per_m"][0] * width
    cgd = first["cgd_f_per_m"][0] * width
    cgb = first["cgb_f_per_m"][0] * width
    gds = first["gds_s_per_m"][0] * width
    drain_c = (first["cdd_f_per_m"][0] - first["cgd_f_per_m"][0]) * width + second["css_f_per_m"][0] * cascode
    drain_g = second["gss_s_per_m"][0] * cascode
    omega = 2 * math.pi * kit.frequency

    # the pad is sized with the diodes' low-frequency capacitance, which the bench restores
    pair_c = diode_pair(diodes, stage, diodes["frequencies_hz"].index(characterise.DIODE_LOW_HZ))[0]
    pair_g = diode_pair(diodes, stage, diodes["frequencies_hz"].index(kit.frequency))[1]
    cc = mim_capacitance(kit.name, [stage["cc_side"]], folder)[0]
    rg, rp = resistance(kit.name, [stage["rg"], stage["rp"]], folder)

    # cgb goes to ground at the gate; cgd stays between gate and drain
    return {"frequency": kit.frequency, "gm": gm, "cgs": cgs, "cgd": cgd, "cgb": cgb, "gds": gds,
            "cp": pair_c, "gp": max(pair_g, 0.0) + 1 / rp, "cs": pair_c if stage["ls_diodes"] else 0.0,
            "gs": max(pair_g, 0.0) if stage["ls_diodes"] else 0.0,
            "cc": cc, "gate_g": 1 / rg, "drain_y": complex(drain_g, omega * drain_c),
            "ls": stage["ls_nh"] * 1e-9, "ls_loss": stage["ls_loss"]}


def predicted_curve(figures, cp_added, cex_values):
    """kouzin's exact Re(Zin) and the paper's Eq. 10 at each Cex, with cp_added at RFIN."""
    model = network.Network(figures["frequency"], figures["gm"], figures["cgs"], figures["cp"] + cp_added,
                            gp=figures["gp"], cgd=figures["cgd"], gds=figures["gds"],
                            ls_loss=figures["ls_loss"], cs=figures["cs"], gs=figures["gs"], cc=figures["cc"],
                            cgb=figures["cgb"], gate_g=figures["gate_g"], drain_y=figures["drain_y"])
    exact = np.asarray(network.exact_real_part(model, figures["ls"], np.asarray(cex_values)))
    paper = network.paper_real_part_against_cex(figures["frequency"], figures["gm"], figures["cgs"],
                                                np.asarray(cex_values), figures["ls"],
                                                figures["cp"] + cp_added)
    return model, exact, np.asarray(paper.value)


def bench_peak(cex_values, real_parts):
    """Cex at the greatest Re(Zin) of a sweep, refined by a parabola through its neighbours."""
    cex, _, index = network.greatest(cex_values, real_parts)
    order = np.argsort(cex_values)
    position = int(np.where(order == index)[0][0])
    if position in (0, len(order) - 1):
        return cex, False
    x = np.asarray(cex_values)[order[position - 1:position + 2]]
    y = np.asarray(real_parts)[order[position - 1:position + 2]]
    curvature, slope, _ = np.polyfit(x, y, 2)
    if curvature >= 0:
        return cex, True
    return float(-slope / (2 * curvature)), True


def worst_error(errors, tolerance=TOLERANCE):
    """Index of the largest relative error and whether it lies past the tolerance."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ZinError("the errors are empty or not finite")
    index = int(np.argmax(np.abs(errors)))
    return index, bool(abs(errors[index]) > tolerance)


def compare(kit_name, folder, tolerance=TOLERANCE):
    """Run the zin bench and kouzin's prediction, and hold the curve and the peak to tolerance."""
    folder = Path(folder)
    kit = find_kit(kit_name)
    stage = drawn_stage(kit.name)
    diodes = characterise.diode_admittance(kit.name, folder / "diodes")
    hidden = hidden_capacitance(diodes, stage, kit.frequency)
    output = spice.run(bench_deck(kit.name, hidden), folder / "bench", kit.name)
    op, sweeps = read_bench(output)
    figures = prediction(kit.name, op, stage, diodes, folder)
    figures["hidden"] = hidden
    rows, misses = [], []
    for added, sweep in sweeps.items():
        sides = list(sweep)
        cex_values = mim_capacitance(kit_name, [(side, side) for side in sides], folder / f"cex_{added:g}")
        measured = np.array([value.real for value in sweep.values()])
        model, exact, paper = predicted_curve(figures, added, cex_values)
        error = (exact - measured) / measured
        paper_error = (paper - measured) / measured
        worst, past = worst_error(error, tolerance)
        if past:
            misses.append(f"with {added * 1e15:g} fF added, Re(Zin) at side {sides[worst]:g} um is "
                          f"{exact[worst]:.2f} ohm against the bench's {measured[worst]:.2f} ohm")
        peak, interior = bench_peak(cex_values, measured)
        peak_row = None
        if interior:
            predicted = network.exact_peak(model, figures["ls"]).cex
            peak_error = (predicted - peak) / peak
            peak_row = (peak, predicted, peak_error)
            if abs(peak_error) > tolerance:
                misses.append(f"with {added * 1e15:g} fF added, the peak lies at Cex {predicted * 1e15:.1f} fF "
                              f"against the bench's {peak * 1e15:.1f} fF")
        rows.append({"added": added, "sides": sides, "cex": cex_values, "bench": measured, "exact": exact,
                     "paper": paper, "error": error, "paper_error": paper_error, "peak": peak_row})
    return {"kit": kit_name, "op": op, "figures": figures, "rows": rows, "misses": misses,
            "tolerance": tolerance}


def report(result):
    kit, figures = result["kit"], result["figures"]
    lines = [f"zin bench of {kit} against kouzin's exact network, tolerance {result['tolerance']:.0%}",
             f"M1: gm {figures['gm'] * 1e3:.2f} mS, Cgs {figures['cgs'] * 1e15:.1f} fF, "
             f"Cgd {figures['cgd'] * 1e15:.1f} fF, Cgb {figures['cgb'] * 1e15:.1f} fF, gds {figures['gds'] * 1e3:.2f} mS "
             f"(bench op: gm {result['op']['m1_gm'] * 1e3:.2f} mS, id {result['op']['m1_id'] * 1e3:.2f} mA)",
             f"RFIN: Cp {figures['cp'] * 1e15:.1f} fF (the bench adds {figures['hidden'] * 1e15:.1f} fF "
             f"that the diode models hide), Gp {figures['gp'] * 1e6:.1f} uS, "
             f"CC {figures['cc'] * 1e15:.0f} fF, source node {figures['cs'] * 1e15:.1f} fF, "
             f"Ls {figures['ls'] * 1e9:g} nH"]
    for row in result["rows"]:
        lines += ["", f"Cp added at RFIN: {row['added'] * 1e15:g} fF",
                  "side_um cex_ff bench_ohm exact_ohm exact_error eq10_ohm eq10_error"]
        for index, side in enumerate(row["sides"]):
            lines.append(f"{side:g} {row['cex'][index] * 1e15:.1f} {row['bench'][index]:.2f} "
                         f"{row['exact'][index]:.2f} {row['error'][index]:+.1%} "
                         f"{row['paper'][index]:.2f} {row['paper_error'][index]:+.1%}")
        if row["peak"]:
            bench, predicted, error = row["peak"]
            lines.append(f"peak: bench Cex {bench * 1e15:.1f} fF, exact {predicted * 1e15:.1f} fF ({error:+.1%})")
        else:
            lines.append("peak: none inside the sweep")
    lines.append("")
    lines += [f"miss: {miss}" for miss in result["misses"]] or ["agrees within the tolerance"]
    return "\n".join(lines)


def json_result(result):
    """The comparison as plain numbers, with units in the keys."""
    figures, op = result["figures"], result["op"]
    sweeps = []
    for row in result["rows"]:
        points = [{"side_um": float(side), "cex_f": float(row["cex"][index]), "bench_ohm": float(row["bench"][index]),
                   "exact_ohm": float(row["exact"][index]), "exact_error": float(row["error"][index]),
                   "eq10_ohm": float(row["paper"][index]), "eq10_error": float(row["paper_error"][index])}
                  for index, side in enumerate(row["sides"])]
        peak = None
        if row["peak"]:
            bench, predicted, error = row["peak"]
            peak = {"bench_cex_f": float(bench), "exact_cex_f": float(predicted), "error": float(error)}
        sweeps.append({"cp_added_f": float(row["added"]), "points": points, "peak": peak})
    return {"kit": result["kit"], "frequency_hz": figures["frequency"], "tolerance": result["tolerance"],
            "bench_op": {"m1_gm_s": op["m1_gm"], "m1_vgs_v": op["m1_vgs"], "m1_vds_v": op["m1_vds"],
                         "m1_id_a": op["m1_id"], "m2_vgs_v": op["m2_vgs"], "m2_vds_v": op["m2_vds"]},
            "m1": {"gm_s": figures["gm"], "cgs_f": figures["cgs"], "cgd_f": figures["cgd"], "cgb_f": figures["cgb"],
                   "gds_s": figures["gds"]},
            "network": {"cp_f": figures["cp"], "hidden_cp_f": figures["hidden"], "gp_s": figures["gp"],
                        "cc_f": figures["cc"], "source_c_f": figures["cs"], "gate_g_s": figures["gate_g"],
                        "drain_g_s": figures["drain_y"].real, "drain_b_s": figures["drain_y"].imag,
                        "ls_h": figures["ls"], "ls_loss_ohm_per_h": figures["ls_loss"]},
            "sweeps": sweeps, "misses": list(result["misses"]), "agrees": not result["misses"]}


def fault(error):
    """One line for an OSError, naming the file where it has one."""
    if error.filename is None:
        return str(error)
    return f"{error.filename}: {error.strerror or error}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kouzin.zin",
                                     description="the zin bench of a kit against kouzin's exact network")
    parser.add_argument("kit", metavar="KIT", help="sky130 or sg13g2")
    parser.add_argument("folder", metavar="FOLDER", type=Path, help="where the runs go")
    parser.add_argument("--json", metavar="FILE", type=Path, help="write the comparison to FILE as JSON")
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else list(argv))
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    # a JSON file that cannot be written is refused before any run
    if arguments.json is not None:
        problem = output.unwritable(arguments.json)
        if problem:
            print(f"error: cannot write {arguments.json}: {problem}", file=sys.stderr)
            return 1

    try:
        result = compare(arguments.kit, arguments.folder)
        text = report(result)
    except OSError as error:
        print(f"error: {fault(error)}", file=sys.stderr)
        return 1
    except (SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)

    if arguments.json is not None:
        if not output.saved_json(arguments.json, json_result(result)):
            return 1
    return 1 if result["misses"] else 0


if __name__ == "__main__":
    sys.exit(main())
