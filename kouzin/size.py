import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from kouzin import bias, characterise, cli, netlist, network, output, sizes, zin
from kouzin.kits import kit as find_kit
from kouzin.spice import SpiceError

root = Path(__file__).resolve().parent.parent

# margins kept against the rows
S11_MARGIN_DB = 1.0
IDD_MARGIN = 0.1
IDD_LIMIT_A = 5e-3
NF_LIMIT_DB = 4.0

# search grids, drawn parts and the bias cell's first guess, for each kit
# sky130: the op of the zin bench has M1 at 2.49 mA in 40 fingers while MN1 carries 73 uA, and the cell's
# own branches draw 0.24 mA, so a finger takes 0.85 of the reference current and the cell 3.3 times it
# sg13g2: the block's cell at tt and 27 C (python -m kouzin.bias sg13g2), where an M1 finger carries 0.81 of
# MR's current and the cell 3.9 times it; the cold headroom of M1 holds to about 25 uA/um at tt
E12 = (1.0, 1.2, 1.5, 1.8, 2.2, 2.7, 3.3, 3.9, 4.7, 5.6, 6.8, 8.2)
CEX_F = tuple(np.linspace(20e-15, 420e-15, 41))
CEX_SIDES_UM = (2.0, 8.0)
CEX_LEAST_SIDE_UM = 3.0
RB_BISECTION_STEPS = 14
PASSES = 2
SETTINGS = {
    "sky130": {
        "densities_a_per_m": (6.0, 8.0, 10.0, 12.0, 15.0, 18.0, 22.0, 27.0, 33.0, 40.0),
        "fingers": tuple(range(16, 81, 4)),
        "ls_nh": tuple(round(1.0 + 0.1 * step, 1) for step in range(11)),
        "headroom_drop_v": 0.6,
        "rl_width_um": 5.73, "rl_lengths_um": (1.0, 4.0),
        "rb_start_w_um": 1.15, "rb_widths_um": (0.35, 20.0),
        "mirror_ratio": 0.85, "cell_branches": 3.3,
    },
    "sg13g2": {
        "densities_a_per_m": (8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 22.0, 25.0),
        "fingers": tuple(range(16, 121, 4)),
        "ls_nh": tuple(round(1.0 + 0.1 * step, 1) for step in range(11)),
        "headroom_drop_v": 0.35,
        "rl_width_um": 4.0, "rl_lengths_um": (1.0, 4.0),
        "rb_start_w_um": 1.6, "rb_widths_um": (0.5, 20.0),
        "mirror_ratio": 0.81, "cell_branches": 3.9,
    },
}


def settings(kit):
    if kit.name not in SETTINGS:
        raise SizeError(f"kouzin size has no settings for {kit.name}; it sizes {', '.join(sorted(SETTINGS))}")
    return SETTINGS[kit.name]


# sizes that this command chooses, in the order of the file
CHOSEN = ("m1_nf", "m1_wf", "m2_nf", "m2_wf", "cex_w", "cex_l", "rl_w", "rl_l", "rb_w", "lg_nh", "ls_nh")


class SizeError(ValueError):
    pass


def e12_parts(largest_nh):
    """Board inductors of the E12 series from 1 nH up to largest_nh."""
    parts = [value * decade for decade in (1.0, 10.0) for value in E12 if value * decade <= largest_nh + 1e-9]
    if not parts:
        raise SizeError(f"no E12 part up to {largest_nh:g} nH")
    return np.array(parts)


def nearest_part(needed_nh, parts):
    """The part nearest each needed value, NaN where even the largest is short by more than one step."""
    needed = np.asarray(needed_nh, dtype=float)
    index = np.abs(needed[..., None] - parts).argmin(axis=-1)
    chosen = parts[index]
    step = parts[-1] - parts[-2] if len(parts) > 1 else parts[-1]
    return np.where((needed > 0) & (needed <= parts[-1] + step), chosen, np.nan)


def interpolate(sweep, density, width_m):
    """Small-signal figures of a device of width_m at drain current density (A/m), from a per-metre sweep."""
    currents = np.asarray(sweep["id_a_per_m"], dtype=float)
    if not (currents.min() <= density <= currents.max()):
        raise SizeError(f"density {density:g} A/m is outside the sweep at {sweep['process']}, "
                        f"{sweep['temperature_c']:g} C ({currents.min():.4g} to {currents.max():.4g} A/m)")
    order = np.argsort(currents)
    found = {}
    for name in ("gm_s_per_m", "cgs_f_per_m", "cgd_f_per_m", "cgb_f_per_m", "gds_s_per_m", "css_f_per_m",
                 "gss_s_per_m", "cdd_f_per_m", "gmb_s_per_m", "vgs_v"):
        values = np.asarray(sweep[name], dtype=float)[order]
        found[name] = float(np.interp(density, currents[order], values))
    return {"gm": found["gm_s_per_m"] * width_m, "cgs": found["cgs_f_per_m"] * width_m,
            "cgd": found["cgd_f_per_m"] * width_m, "cgb": found["cgb_f_per_m"] * width_m,
            "gds": found["gds_s_per_m"] * width_m, "css": found["css_f_per_m"] * width_m,
            "gss": found["gss_s_per_m"] * width_m, "cdd": found["cdd_f_per_m"] * width_m,
            "gmb": found["gmb_s_per_m"] * width_m, "width": width_m,
            "vgs": found["vgs_v"], "current": density * width_m}


def supply_admittance(parasitics, frequency):
    """What the supply bondwires add at the pad, from the read-back pad admittances with and without them."""
    names = ("rfin_ideal_us", "rfin_ideal_ff", "rfin_supplied_us", "rfin_supplied_ff")
    if not any(name in parasitics for name in names):
        return 0j
    missing = [name for name in names if name not in parasitics]
    if missing:
        raise SizeError(f"the parasitics set {', '.join(sorted(set(names) - set(missing)))} but not {', '.join(missing)}")
    omega = 2 * math.pi * frequency
    return complex((parasitics["rfin_supplied_us"] - parasitics["rfin_ideal_us"]) * 1e-6,
                   omega * (parasitics["rfin_supplied_ff"] - parasitics["rfin_ideal_ff"]) * 1e-15)


def gate_resistance(kit, parasitics, width_m):
    """The read-back gate path scaled to the finger count: the channel poly of the fingers, which rules it,
    stands in parallel."""
    ohm = parasitics.get("gate_ohm", 0.0)
    drawn = parasitics.get("gate_fingers")
    if drawn is None:
        return ohm
    return ohm * drawn / (width_m / (kit.finger_um * 1e-6))


def stage_network(kit, device, parasitics, board, rl, cc, rg, cout=0.0):
    """The exact network at one point, with the extracted wiring; the cascode is M1's twin at the same current."""
    omega = 2 * math.pi * kit.frequency
    femto = lambda name: parasitics.get(name, 0.0) * 1e-15
    cp = femto("rfin_shunt_ff") + femto("rfin_diodes_ff")
    cs = femto("ls_shunt_ff") + femto("ls_diodes_ff")
    # the cascode's own gds feeds the load's voltage back to its source, which divides what it passes on
    load = 1 / (1 / rl + 1 / network.PORT_OHM)
    drain = complex(device["gss"] / (1 + device["gds"] * load),
                    omega * ((device["cdd"] - device["cgd"]) + device["css"]))
    return network.Network(kit.frequency, device["gm"], device["cgs"] + femto("gate_source_ff"), cp,
                           cgd=device["cgd"] + femto("gate_drain_ff"), gds=device["gds"], rl=rl, lg_q=board["q"],
                           ls_loss=board["ls_loss"], cout=cout, cs=cs, cc=cc + femto("cc_parallel_ff"),
                           gate_g=1 / rg, cgb=device["cgb"] + femto("gate_shunt_ff"), drain_y=drain,
                           gate_resistance=gate_resistance(kit, parasitics, device["width"]),
                           source_resistance=parasitics.get("source_ohm", 0.0), gmb=device["gmb"],
                           supply_y=supply_admittance(parasitics, kit.frequency))


def read_board(kit_name):
    """The board figures that kouzin ceiling uses, and the largest Lg part that the board model states."""
    found = cli.board(kit_name)
    values = sizes.parameters(found["path"].read_text(), str(found["path"]))
    most = values.get("board_lg_most_nh")
    if most is None or not (most > 0 and math.isfinite(most)):
        raise SizeError(f"{found['path']} sets no positive board_lg_most_nh")
    return {**found, "lg_most_nh": most}


def read_inputs(kit_name, fixed_path, parasitics_path):
    fixed = sizes.read(fixed_path)
    parasitics = sizes.read(parasitics_path)
    for name in ("rfin_shunt_ff", "rfin_diodes_ff", "ls_shunt_ff", "ls_diodes_ff"):
        if name not in parasitics:
            raise SizeError(f"{parasitics_path} sets no {name}")
    overlap = sorted(set(fixed) & set(CHOSEN))
    if overlap:
        raise SizeError(f"{fixed_path} sets {', '.join(overlap)}, which kouzin size chooses")
    for name in ("m1_l", "m2_l", "cc_w", "cc_l", "rg_w", "rg_l", "wire_mm", "rb_l", "mn1_nf", "mn2_nf", "mn_w", "mn_l",
                 "mp_w", "mp_l"):
        if name not in fixed:
            raise SizeError(f"{fixed_path} sets no {name}")
    return fixed, parasitics


def within_current(supply_a):
    """The greatest supply current over the points keeps the margin below the idd row."""
    return max(supply_a) <= IDD_LIMIT_A * (1 - IDD_MARGIN)


def within_match(s11_worst_db):
    """The worst S11 over the points keeps the margin below the s11 row."""
    return np.asarray(s11_worst_db) <= network.S11_LIMIT_DB - S11_MARGIN_DB


def better(candidate, best):
    """Whether a candidate beats the best so far on least S21; a tie keeps the earlier one."""
    return best is None or candidate["s21_least_db"] > best["s21_least_db"] + 1e-9


def search(kit, sweeps, ratios, parasitics, board, cc, rg, largest_part_nh, wire_nh):
    """The best design on the grids: greatest least S21 over the points with S11 inside its margin everywhere."""
    omega = 2 * math.pi * kit.frequency
    parts = e12_parts(largest_part_nh)
    chosen = settings(kit)
    ls_grid, cex_grid = np.meshgrid(np.array(chosen["ls_nh"]) * 1e-9, np.array(CEX_F), indexing="ij")
    reference = [index for index, point in enumerate(ratios) if point["reference"]][0]
    best = None
    finger_m = kit.finger_um * 1e-6
    for density in chosen["densities_a_per_m"]:
        for fingers in chosen["fingers"]:
            width = fingers * finger_m
            currents = [density * width * point["ratio"] for point in ratios]
            cell = chosen["cell_branches"] * density * finger_m / chosen["mirror_ratio"]
            supply = [density * width * point["supply_ratio"] if "supply_ratio" in point
                      else current + cell * point["ratio"] for current, point in zip(currents, ratios)]
            if not within_current(supply):
                continue
            low_supply = max(current for current, point in zip(currents, ratios) if point["vdd_v"] < kit.supply)
            rl = chosen["headroom_drop_v"] / low_supply
            try:
                devices = [interpolate(sweeps[sweep_key(point)], density * point["ratio"], width) for point in ratios]
            except SizeError:
                continue

            # lg from the typical point, as a board part and the wire
            typical = stage_network(kit, devices[reference], parasitics, board, rl, cc, rg)
            needed = -np.imag(network._pad(typical, ls_grid, cex_grid)) / omega * 1e9 - wire_nh
            part = nearest_part(needed, parts)
            lg = (part + wire_nh) * 1e-9
            s11_worst = np.full(ls_grid.shape, -np.inf)
            s21_least = np.full(ls_grid.shape, np.inf)
            for device in devices:
                model = stage_network(kit, device, parasitics, board, rl, cc, rg)
                _, _, s11, s21 = network._stage(model, ls_grid, cex_grid, np.nan_to_num(lg))
                s11_worst = np.maximum(s11_worst, 20 * np.log10(np.abs(s11)))
                s21_least = np.minimum(s21_least, 20 * np.log10(np.abs(s21)))
            usable = np.isfinite(part) & within_match(s11_worst)
            if not usable.any():
                continue
            score = np.where(usable, s21_least, -np.inf)
            index = np.unravel_index(int(np.argmax(score)), score.shape)
            candidate = {"density_a_per_m": density, "fingers": fingers, "width_m": width,
                         "ls_h": float(ls_grid[index]), "cex_f": float(cex_grid[index]),
                         "lg_part_nh": float(part[index]), "lg_h": float(lg[index]), "rl_ohm": rl,
                         "s21_least_db": float(s21_least[index]), "s11_worst_db": float(s11_worst[index]),
                         "supply_greatest_a": max(supply)}
            if better(candidate, best):
                best = candidate
    if best is None:
        raise SizeError("no design on the grids meets S11 with its margin inside the current budget")
    return best


def linear_fit(lengths, values):
    (first, second), (low, high) = lengths, values
    slope = (high - low) / (second - first)
    return low - slope * first, slope


def bias_current(kit_name, folder, cell_sizes):
    """The cell's current at tt and 27 C."""
    kit = find_kit(kit_name)
    return characterise.bias_cell_current(kit, folder, {**characterise.bias_defaults[kit.name], **cell_sizes},
                                          characterise.REFERENCE_CORNER, characterise.REFERENCE_CELSIUS, kit.supply)


def solve_rb_width(kit_name, folder, cell_sizes, target_a, widths, steps=RB_BISECTION_STEPS):
    """RB width that sets the cell's current at tt and 27 C to target_a, by a fixed count of halvings."""
    low, high = widths
    current_low = bias_current(kit_name, Path(folder) / "low", {**cell_sizes, "rb_w": low})
    current_high = bias_current(kit_name, Path(folder) / "high", {**cell_sizes, "rb_w": high})
    if not current_low <= target_a <= current_high:
        raise SizeError(f"no RB width from {low:g} to {high:g} um gives {target_a * 1e6:.1f} uA "
                        f"({current_low * 1e6:.1f} to {current_high * 1e6:.1f} uA)")
    for step in range(steps):
        middle = (low + high) / 2
        if bias_current(kit_name, Path(folder) / f"step{step}", {**cell_sizes, "rb_w": middle}) < target_a:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 2)


def sweep_key(point):
    return point["process"], point["temperature_c"], point.get("m1_vds_v")


def device_sweeps(kit, folder, ratios, sweeps):
    """M1's sweep at each point's process, temperature and drain voltage, the kit's half supply where none is known."""
    for point in ratios:
        key = sweep_key(point)
        if key not in sweeps:
            process, temperature, vds = key
            name = f"device_{process}_{temperature:g}" + ("" if vds is None else f"_{vds:g}")
            sweeps[key] = characterise.operating_points(kit.name, folder / name, vds=vds, process=process,
                                                        temperature=temperature)
    return sweeps


def cell_ratios(kit, folder, cell):
    """Every point's current against tt and 27 C from the bias cell alone."""
    bias = characterise.bias_cell_currents(kit.name, folder, cell)
    return [{**point, "reference": point["corner"] == characterise.REFERENCE_CORNER
             and point["temperature_c"] == characterise.REFERENCE_CELSIUS} for point in bias["points"]]


def block_ratios(kit, folder, sizes_path, raw_path, ratios):
    """M1's current and the supply current against M1's at tt and 27 C, and M1's drain voltage, from
    the operating point of the block's schematic with these sizes at every point."""
    try:
        circuit = netlist.resolve(sizes_path, raw_path)
    except netlist.NetlistError as error:
        raise SizeError(str(error)) from None
    devices = bias.transistors(circuit)
    found = []
    for point in ratios:
        combination = (point["process"], point["res"], point["vdd_v"], point["temperature_c"])
        run = bias.run_point(kit, circuit, sizes_path, devices, combination, folder, cap=point["cap"])
        found.append({**point, "m1_id_a": run["m1_id_a"], "idd_a": run["idd_a"],
                      "m1_vds_v": round(run["devices"][bias.INPUT]["vds_v"], 2)})
    reference = [point for point in found if point["reference"]][0]["m1_id_a"]
    for point in found:
        point["ratio"] = point["m1_id_a"] / reference
        point["supply_ratio"] = point["idd_a"] / reference
    return found


def chosen_sizes(kit, best, rb_w, wire_nh, resistor, mim):
    """Drawn sizes of the chosen design: RL's length on its fitted line and Cex's square side."""
    rl_end, rl_slope = resistor
    small, large = mim
    rl_l = round(max((best["rl_ohm"] - rl_end) / rl_slope, 0.5), 2)
    per_area = (large - small) / (CEX_SIDES_UM[1] ** 2 - CEX_SIDES_UM[0] ** 2)
    offset = small - per_area * CEX_SIDES_UM[0] ** 2
    cex_side = round(max(math.sqrt(max(best["cex_f"] - offset, 0.0) / per_area), CEX_LEAST_SIDE_UM), 2)
    chosen = {"m1_nf": best["fingers"], "m1_wf": kit.finger_um, "m2_nf": best["fingers"], "m2_wf": kit.finger_um,
              "cex_w": cex_side, "cex_l": cex_side, "rl_w": settings(kit)["rl_width_um"], "rl_l": rl_l, "rb_w": rb_w,
              "lg_nh": round(best["lg_part_nh"] + wire_nh, 2), "ls_nh": round(best["ls_h"] * 1e9, 2)}
    return chosen, offset + per_area * cex_side ** 2


def size(kit_name, folder, fixed_path, parasitics_path, raw_path=None):
    kit = find_kit(kit_name)
    folder = Path(folder)
    fixed, parasitics = read_inputs(kit.name, root / fixed_path, root / parasitics_path)
    raw_path = Path(raw_path) if raw_path else root / "build" / "netlist" / f"lna_{kit.name}.raw.spice"
    if not raw_path.is_file():
        raise SizeError(f"the netlist {raw_path} is missing (make netlist writes it)")
    board = read_board(kit.name)
    wire_nh = fixed["wire_mm"] * board["nh_per_mm"]

    # passives
    cc = zin.mim_capacitance(kit.name, [(fixed["cc_w"], fixed["cc_l"])], folder)[0]
    rg = zin.resistance(kit.name, [(fixed["rg_w"], fixed["rg_l"])], folder)[0]
    own = settings(kit)
    short, long = zin.resistance(kit.name, [(own["rl_width_um"], length) for length in own["rl_lengths_um"]], folder)
    resistor = linear_fit(own["rl_lengths_um"], (short, long))
    mim = zin.mim_capacitance(kit.name, [(side, side) for side in CEX_SIDES_UM], folder)

    # first round on the cell's own ratios, the second on the block's at the first round's sizes
    cell = {"mn_w": fixed["mn_w"], "mn_l": fixed["mn_l"], "mn1_nf": fixed["mn1_nf"], "mn2_nf": fixed["mn2_nf"],
            "mp_w": fixed["mp_w"], "mp_l": fixed["mp_l"], "rb_w": own["rb_start_w_um"], "rb_l": fixed["rb_l"]}
    if "mp_nf" in fixed:
        cell["mp_nf"] = fixed["mp_nf"]
    ratios = cell_ratios(kit, folder / "bias_0", cell)
    sweeps = {}
    for round_ in range(PASSES):
        device_sweeps(kit, folder, ratios, sweeps)
        best = search(kit, sweeps, ratios, parasitics, board, cc, rg, board["lg_most_nh"], wire_nh)
        reference_current = best["density_a_per_m"] * kit.finger_um * 1e-6 / own["mirror_ratio"]
        cell = {**cell, "rb_w": solve_rb_width(kit.name, folder / f"rb_{round_}", cell, reference_current,
                                               own["rb_widths_um"])}
        chosen, cex = chosen_sizes(kit, best, cell["rb_w"], wire_nh, resistor, mim)
        if round_ + 1 < PASSES:
            trial = folder / f"round_{round_}.spice"
            output.write_text(trial, sizes_text({"fixed": fixed_path, "parasitics": parasitics_path,
                                                 "fixed_sizes": fixed, "chosen": chosen}, "kouzin size, a first round"))
            ratios = block_ratios(kit, folder / f"block_{round_}", trial, raw_path, ratios)

    # predictions at every point with the chosen parts
    width = best["width_m"]
    predicted = []
    for point in ratios:
        device = interpolate(sweeps[sweep_key(point)], best["density_a_per_m"] * point["ratio"], width)
        model = stage_network(kit, device, parasitics, board, best["rl_ohm"], cc, rg)
        s11_db, s21_db = network.stage_db(model, chosen["ls_nh"] * 1e-9, cex, chosen["lg_nh"] * 1e-9)
        supply = (device["current"] * point["supply_ratio"] / point["ratio"] if "supply_ratio" in point
                  else device["current"] * (1 + own["cell_branches"] / own["mirror_ratio"] / best["fingers"]))
        predicted.append({"corner": point["corner"], "temperature_c": point["temperature_c"],
                          "s11_db": s11_db, "s21_db": s21_db, "gm_s": device["gm"],
                          "id_a": device["current"], "idd_a": supply, "m1_vds_v": point.get("m1_vds_v")})

    # noise match at the typical point
    typical = [point for point in ratios if point["reference"]][0]
    device = interpolate(sweeps[sweep_key(typical)], best["density_a_per_m"], width)
    noise = characterise.noise_parameters(kit.name, folder / "noise", device["vgs"])
    model = stage_network(kit, device, parasitics, board, best["rl_ohm"], cc, rg)
    omega = 2 * math.pi * kit.frequency
    lg = chosen["lg_nh"] * 1e-9
    source = 50 + 1j * omega * lg + omega * lg / board["q"]
    at_pad = 1 / (1 / source + 1j * omega * model.cp + model.gp + model.supply_y)
    at_gate = at_pad + 1 / (1j * omega * cc)
    yopt = complex(noise["yopt_real_s"], noise["yopt_imag_s"]) / noise["width_m"] * width
    nf_db = characterise.noise_figure_db(noise["nfmin_db"], noise["rn_ohm"] * noise["width_m"] / width, yopt,
                                         1 / at_gate)
    return {"kit": kit.name, "fixed": str(fixed_path), "parasitics": str(parasitics_path), "fixed_sizes": fixed,
            "chosen": chosen, "best": best, "points": predicted,
            "noise": {"nfmin_db": noise["nfmin_db"], "nf_db": nf_db, "source_at_gate_ohm": [at_gate.real, at_gate.imag],
                      "yopt_s": [yopt.real, yopt.imag]}}


def sizes_text(result, command):
    fixed = result["fixed_sizes"]
    lines = [f"* written by {command}, from {result['fixed']} and {result['parasitics']}; edit those, not this file"]
    names = list(fixed) + list(CHOSEN)
    values = {**fixed, **result["chosen"]}
    for start in range(0, len(names), 6):
        group = names[start:start + 6]
        lines.append(".param " + " ".join(f"{name}={values[name]:g}" for name in group))
    return "\n".join(lines) + "\n"


def report(result):
    chosen, best = result["chosen"], result["best"]
    lines = [f"M1 {chosen['m1_nf']} fingers of {chosen['m1_wf']:g} um at {best['density_a_per_m']:g} uA/um, "
             f"Ls {chosen['ls_nh']:g} nH, Cex {chosen['cex_w']:g} um square, Lg {chosen['lg_nh']:g} nH "
             f"({best['lg_part_nh']:g} nH part), RL {best['rl_ohm']:.1f} ohm, RB width {chosen['rb_w']:g} um",
             f"noise at tt and 27 C: NFmin {result['noise']['nfmin_db']:.2f} dB, NF of the device {result['noise']['nf_db']:.2f} dB",
             "point              s11_db  s21_db  gm_ms  idd_ma"]
    for point in result["points"]:
        lines.append(f"{point['corner']:8s} {point['temperature_c']:5g} C  {point['s11_db']:6.2f}  {point['s21_db']:6.2f}  "
                     f"{point['gm_s'] * 1e3:5.1f}  {point['idd_a'] * 1e3:6.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kouzin size")
    parser.add_argument("kit", metavar="KIT")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--output", type=Path)
    parser.add_argument("--json", type=Path)
    arguments = parser.parse_args(argv)
    kit_name = arguments.kit
    folder = arguments.folder or root / "build" / "kouzin" / kit_name / "size"
    out = arguments.output or root / "sizes" / f"{kit_name}.spice"
    command = f"kouzin size {kit_name}"
    print(command)
    try:
        result = size(kit_name, folder, Path("sizes") / f"{kit_name}.fixed", Path("sizes") / f"{kit_name}.parasitics")
        output.write_text(out, sizes_text(result, command))
        if arguments.json:
            output.write_json(arguments.json, json.loads(json.dumps(result, default=float)))
    except (SizeError, SpiceError, sizes.SizesError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    print(f"sizes: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
