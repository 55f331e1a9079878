import json
import math
import sys
from pathlib import Path

from kouzin import output, spice
from kouzin.kits import kit as find_kit
from kouzin.spice import SpiceError

SMALL_SIGNAL_HZ = 1e6
DIODE_LOW_HZ = 1e6
PORT_OHM = 50.0
NOISE_CURRENT_A_PER_M = 150.0
NOISE_FINGERS = 10
CAPACITANCE_SUM_TOLERANCE = 0.01
DIODE_GEOMETRIES = ((10.0, 10.0), (1.0, 100.0))
REFERENCE_CORNER = "tt"
REFERENCE_CELSIUS = 27
RESULT_FILE = "characterisation.json"

# beta multiplier sizes in um; MN1 and MN2 are mn1_nf and mn2_nf fingers of mn_w
bias_defaults = {
    "sky130": {"mp_w": 20.0, "mp_l": 2.0, "mn_w": 20.0, "mn_l": 1.0, "mn1_nf": 2, "mn2_nf": 8,
               "rb_w": 1.15, "rb_l": 2.0, "start_w": 1.0, "start_l": 0.5,
               "pull_w": 0.42, "pull_l": 8.0},
    # the cell's core sits near 0.26 V, where a 1 um start-up switch leaves its node high and the cell
    # runs at twice its current, so the switch is 10 um wide
    "sg13g2": {"mp_w": 10.0, "mp_l": 1.0, "mn_w": 10.0, "mn_l": 1.0, "mn1_nf": 2, "mn2_nf": 8,
               "rb_w": 1.0, "rb_l": 5.0, "start_w": 10.0, "start_l": 0.5,
               "pull_w": 0.3, "pull_l": 8.0},
}


def read(output, names):
    """Values printed as 'name = number', each exactly once and finite."""
    found = spice.values(output, names)
    for name, value in found.items():
        if not math.isfinite(value):
            raise SpiceError(f"{name}: not a finite number: {value!r}")
    return found


def report(name, expression):
    return [f"let {name} = {expression}", f"print {name}"]


def deck_text(title, kit, process, temperature, bench, control, res="typ", cap="typ"):
    lines = [title, *kit.models(process, res, cap), f".temp {temperature:g}", *bench,
             ".control", "set numdgt=12", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def default_vgs(kit):
    return [round(kit.supply * step / 40, 6) for step in range(8, 41)]


def transistor_bench(kit, vds, vgs, width_um, fingers):
    return [f"vd d 0 dc {vds:g}", f"vg g 0 dc {vgs:g}", "vs s 0 dc 0", "vb b 0 dc 0",
            kit.mos("m", "d", "g", "s", "b", kit.nmos, width_um, kit.length_um, fingers)]


# operating points

def operating_points(kit_name, folder, vgs_values=None, vds=None, fingers=1,
                     process="tt", temperature=27.0):
    """Input device against Vgs at the kit's L, every figure per metre of total width."""
    kit = find_kit(kit_name)
    vgs_values = [float(value) for value in (vgs_values or default_vgs(kit))]
    vds = kit.supply / 2 if vds is None else float(vds)
    width_um = kit.finger_um * fingers
    omega = 2 * math.pi * SMALL_SIGNAL_HZ

    # the op values of both models leave the overlap capacitance out (sky130's BSIM4 cgg,
    # cgs, cgd and cgb beside its cgso and cgdo, sg13g2's PSP cgg and the rest beside its
    # cgsol and cgdol), so every small-signal figure comes from an ac run at 1 MHz with
    # each terminal driven in turn
    control = []
    for index, vgs in enumerate(vgs_values):
        control += [f"alter vg dc={vgs:g}", "op", *report(f"id_{index}", "-i(vd)")]
        for terminal in ("g", "d", "s", "b"):
            control += [f"alter v{terminal} acmag=1",
                        f"ac lin 1 {SMALL_SIGNAL_HZ:g} {SMALL_SIGNAL_HZ:g}"]
            if terminal == "g":
                control += report(f"cgg_{index}", f"imag(-i(vg)) / {omega!r}")
                control += report(f"gm_{index}", "real(-i(vd))")
                control += report(f"fth_{index}", f"{SMALL_SIGNAL_HZ:g} * mag(i(vd)) / mag(i(vg))")
            elif terminal == "d":
                control += report(f"cgd_{index}", f"imag(i(vg)) / {omega!r}")
                control += report(f"gds_{index}", "real(-i(vd))")
                control += report(f"cdd_{index}", f"imag(-i(vd)) / {omega!r}")
            elif terminal == "s":
                control += report(f"cgs_{index}", f"imag(i(vg)) / {omega!r}")
                control += report(f"gss_{index}", "real(-i(vs))")
                control += report(f"css_{index}", f"imag(-i(vs)) / {omega!r}")
            else:
                control += report(f"cgb_{index}", f"imag(i(vg)) / {omega!r}")
                control += report(f"gmb_{index}", "real(-i(vd))")
            control.append(f"alter v{terminal} acmag=0")

    title = f"operating points of {kit.nmos}, {fingers} x {kit.finger_um:g} um by {kit.length_um:g} um"
    bench = transistor_bench(kit, vds, vgs_values[0], width_um, fingers)
    output = spice.run(deck_text(title, kit, process, temperature, bench, control),
                       Path(folder) / "operating_points", kit.name)
    sweep = {"kit": kit.name, "process": process, "temperature_c": float(temperature),
             "length_m": kit.length_um / 1e6, "finger_width_m": kit.finger_um / 1e6,
             "fingers": fingers, "width_m": width_um / 1e6, "vds_v": vds,
             "small_signal_hz": SMALL_SIGNAL_HZ}
    sweep.update(read_operating_points(output, vgs_values, width_um / 1e6))
    return sweep


def read_operating_points(output, vgs_values, width_m):
    names = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cgb", "fth", "cdd", "gss", "css", "gmb")
    columns = {name: [] for name in names}
    for index in range(len(vgs_values)):
        found = read(output, [f"{name}_{index}" for name in names])
        for name in names:
            columns[name].append(found[f"{name}_{index}"])
    capacitance_miss = check_capacitance_sum(columns["cgg"], columns["cgs"], columns["cgd"], columns["cgb"])
    per_width = {f"{name}_per_m": [value / width_m for value in columns[name]]
                 for name in ("id", "gm", "gds", "cgg", "cgs", "cgd", "cgb", "cdd", "gss", "css", "gmb")}
    return {
        "vgs_v": list(vgs_values),
        "id_a_per_m": per_width["id_per_m"],
        "gm_s_per_m": per_width["gm_per_m"],
        "gds_s_per_m": per_width["gds_per_m"],
        "gmb_s_per_m": per_width["gmb_per_m"],
        "cgs_f_per_m": per_width["cgs_per_m"],
        "cgd_f_per_m": per_width["cgd_per_m"],
        "cgb_f_per_m": per_width["cgb_per_m"],
        "cgg_f_per_m": per_width["cgg_per_m"],
        "cdd_f_per_m": per_width["cdd_per_m"],
        "gss_s_per_m": per_width["gss_per_m"],
        "css_f_per_m": per_width["css_per_m"],
        "ft_hz": [gm / (2 * math.pi * cgg) for gm, cgg in zip(columns["gm"], columns["cgg"])],
        "ft_h21_hz": columns["fth"],
        "capacitance_sum_miss": capacitance_miss,
    }


def check_capacitance_sum(cgg, cgs, cgd, cgb, tolerance=CAPACITANCE_SUM_TOLERANCE):
    """Cgg against Cgs + Cgd + Cgb at every point; the worst relative miss is returned."""
    worst = 0.0
    for index, (total, source, drain, body) in enumerate(zip(cgg, cgs, cgd, cgb, strict=True)):
        if not total > 0:
            raise SpiceError(f"point {index}: Cgg of {total!r} F is not positive")
        miss = abs(total - (source + drain + body)) / abs(total)
        if not miss <= tolerance:
            raise SpiceError(f"point {index}: Cgg = {total:.4g} F but Cgs + Cgd + Cgb = "
                             f"{source + drain + body:.4g} F, {miss:.2%} apart")
        worst = max(worst, miss)
    return worst


# channel conductance at zero drain bias

def zero_drain_conductance(kit_name, folder, sweep):
    """gd0 at the sweep's Vgs points with Vds = 0, and alpha = gm / gd0 with gm at the sweep's Vds."""
    kit = find_kit(kit_name)
    vgs_values = sweep["vgs_v"]
    width_um = kit.finger_um * sweep["fingers"]
    control = ["alter vd acmag=1"]
    for index, vgs in enumerate(vgs_values):
        control += [f"alter vg dc={vgs:g}", f"ac lin 1 {SMALL_SIGNAL_HZ:g} {SMALL_SIGNAL_HZ:g}",
                    *report(f"gd0_{index}", "real(-i(vd))")]
    bench = transistor_bench(kit, 0.0, vgs_values[0], width_um, sweep["fingers"])
    title = f"channel conductance of {kit.nmos} at vds = 0"
    output = spice.run(deck_text(title, kit, sweep["process"], sweep["temperature_c"], bench, control),
                       Path(folder) / "zero_drain", kit.name)
    return read_zero_drain(output, sweep)


def read_zero_drain(output, sweep):
    vgs_values = sweep["vgs_v"]
    names = [f"gd0_{index}" for index in range(len(vgs_values))]
    found = read(output, names)
    gd0 = [found[name] / sweep["width_m"] for name in names]
    for index, value in enumerate(gd0):
        if not value > 0:
            raise SpiceError(f"gd0 of {value!r} S/m at Vgs = {vgs_values[index]:g} V is not positive")
    return {"vgs_v": list(vgs_values), "vds_v": sweep["vds_v"], "gd0_s_per_m": gd0,
            "alpha": [gm / conductance for gm, conductance in zip(sweep["gm_s_per_m"], gd0)]}


# two-port noise parameters

def noise_parameters(kit_name, folder, vgs, fingers=NOISE_FINGERS, vds=None, frequency=None,
                     process="tt", temperature=27.0):
    """NFmin, Rn and Yopt of the common-source device from ngspice's sp analysis with noise."""
    kit = find_kit(kit_name)
    vds = kit.supply / 2 if vds is None else float(vds)
    frequency = kit.frequency if frequency is None else float(frequency)
    width_um = kit.finger_um * fingers

    # bias goes in through 1 H chokes and the ports couple through 1 F blocks, so the
    # ports see the device alone and no drain current runs through their 50 ohm
    bench = [f"vgate gate_feed 0 dc {vgs:g}", "lgate gate_feed g 1",
             f"vdrain drain_feed 0 dc {vds:g}", "ldrain drain_feed d 1",
             f"vin in 0 dc 0 portnum 1 z0 {PORT_OHM:g}", "cin in g 1",
             f"vout out 0 dc 0 portnum 2 z0 {PORT_OHM:g}", "cout out d 1",
             kit.mos("m", "d", "g", "0", "0", kit.nmos, width_um, kit.length_um, fingers)]
    control = ["op", *report("drain_current", "-i(vdrain)"),
               f"sp lin 1 {frequency:g} {frequency:g} 1",
               *report("nfmin_db", "real(nfmin)"), *report("rn_ohm", "real(rn)"),
               *report("sopt_real", "real(sopt)"), *report("sopt_imag", "imag(sopt)"),
               *report("nf50_db", "real(nf)")]
    title = f"noise parameters of {kit.nmos}, {fingers} x {kit.finger_um:g} um, at {frequency:g} Hz"
    output = spice.run(deck_text(title, kit, process, temperature, bench, control),
                       Path(folder) / "noise", kit.name)
    return read_noise(output, {"kit": kit.name, "process": process, "temperature_c": float(temperature),
                               "frequency_hz": frequency, "vgs_v": float(vgs), "vds_v": vds,
                               "fingers": fingers, "width_m": width_um / 1e6})


def read_noise(output, point):
    found = read(output, ["drain_current", "nfmin_db", "rn_ohm", "sopt_real", "sopt_imag", "nf50_db"])
    sopt = complex(found["sopt_real"], found["sopt_imag"])
    if abs(1 + sopt) == 0:
        raise SpiceError(f"Sopt of {sopt} has no admittance")
    yopt = (1 - sopt) / (1 + sopt) / PORT_OHM
    if not found["rn_ohm"] > 0:
        raise SpiceError(f"Rn of {found['rn_ohm']!r} ohm is not positive")
    return {**point, "id_a": found["drain_current"], "nfmin_db": found["nfmin_db"],
            "rn_ohm": found["rn_ohm"], "yopt_real_s": yopt.real, "yopt_imag_s": yopt.imag,
            "sopt_real": sopt.real, "sopt_imag": sopt.imag, "nf50_db": found["nf50_db"]}


def noise_figure_db(nfmin_db, rn_ohm, yopt, source_admittance):
    """F = Fmin + Rn / Gs |Ys - Yopt|^2, in dB."""
    factor = 10 ** (nfmin_db / 10) + rn_ohm / source_admittance.real * abs(source_admittance - yopt) ** 2
    return 10 * math.log10(factor)


# ESD diode admittance

def diode_admittance(kit_name, folder, geometries=DIODE_GEOMETRIES, frequencies=None,
                     process="tt", temperature=27.0):
    """G and C of the n and p ESD diodes at RFIN's DC level (0 V), drawn as width by length in um.

    The n diode (VSS to RFIN) sits at 0 V and the p diode (RFIN to VDD) is reverse biased by
    the supply. Per area and per perimeter figures are solved from the first two geometries.
    """
    kit = find_kit(kit_name)
    frequencies = [DIODE_LOW_HZ, kit.frequency] if frequencies is None else list(frequencies)
    if len(geometries) < 2:
        raise ValueError("the per area and per perimeter solve needs two geometries")
    bench = [f"vsupply vdd 0 dc {kit.supply:g}"]
    for index, (width, length) in enumerate(geometries):
        bench += [f"vn{index} n{index} 0 dc 0 ac 1",
                  kit.diode(f"dn{index}", "0", f"n{index}", kit.diode_n, width, length),
                  f"vp{index} p{index} 0 dc 0 ac 1",
                  kit.diode(f"dp{index}", f"p{index}", "vdd", kit.diode_p, width, length)]
    control = ["op"]
    for step, frequency in enumerate(frequencies):
        omega = 2 * math.pi * frequency
        control.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for kind in ("n", "p"):
            for index in range(len(geometries)):
                control += report(f"{kind}{index}_g_{step}", f"real(-i(v{kind}{index}))")
                control += report(f"{kind}{index}_c_{step}", f"imag(-i(v{kind}{index})) / {omega!r}")
    title = f"admittance of the esd diodes {kit.diode_n} and {kit.diode_p}"
    output = spice.run(deck_text(title, kit, process, temperature, bench, control),
                       Path(folder) / "diodes", kit.name)
    return read_diodes(output, kit, geometries, frequencies)


def read_diodes(output, kit, geometries, frequencies):
    result = {"frequencies_hz": list(frequencies)}
    for kind, model, bias in (("n", kit.diode_n, 0.0), ("p", kit.diode_p, -kit.supply)):
        drawn = []
        for index, (width, length) in enumerate(geometries):
            names = [f"{kind}{index}_{part}_{step}" for step in range(len(frequencies)) for part in "gc"]
            found = read(output, names)
            drawn.append({"width_m": width / 1e6, "length_m": length / 1e6,
                          "area_m2": width * length / 1e12, "perimeter_m": 2 * (width + length) / 1e6,
                          "g_s": [found[f"{kind}{index}_g_{step}"] for step in range(len(frequencies))],
                          "c_f": [found[f"{kind}{index}_c_{step}"] for step in range(len(frequencies))]})
        entry = {"model": model, "bias_v": bias, "geometries": drawn}
        for part, unit in (("c", "f"), ("g", "s")):
            entry[f"{part}_{unit}_per_m2"] = []
            entry[f"{part}_{unit}_per_m"] = []
            for step in range(len(frequencies)):
                first, second = drawn[0], drawn[1]
                area, perimeter = area_perimeter_split(
                    first["area_m2"], first["perimeter_m"], first[f"{part}_{unit}"][step],
                    second["area_m2"], second["perimeter_m"], second[f"{part}_{unit}"][step])
                entry[f"{part}_{unit}_per_m2"].append(area)
                entry[f"{part}_{unit}_per_m"].append(perimeter)
        result[kind] = entry
    return result


def area_perimeter_split(area_a, perimeter_a, value_a, area_b, perimeter_b, value_b):
    """Solve value = per_area * area + per_perimeter * perimeter from two geometries."""
    determinant = area_a * perimeter_b - area_b * perimeter_a
    if abs(determinant) <= 1e-6 * abs(area_a * perimeter_b):
        raise ValueError("the two geometries have the same area to perimeter ratio")
    per_area = (value_a * perimeter_b - value_b * perimeter_a) / determinant
    per_perimeter = (area_a * value_b - area_b * value_a) / determinant
    return per_area, per_perimeter


# constant-gm bias cell

def bias_cell_bench(kit, vdd, sizes):
    """nmos-referenced beta multiplier: MN1 diode, MN2 wider with RB in its source, pmos 1:1 mirror."""
    first, second = int(sizes["mn1_nf"]), int(sizes["mn2_nf"])
    mirror = int(sizes.get("mp_nf", 1))
    return [
        f"vsupply vdd 0 dc {vdd:g}",
        kit.mos("mp1", "ncore", "vbp", "vdd", "vdd", kit.mirror_pmos, sizes["mp_w"] * mirror, sizes["mp_l"], mirror),
        kit.mos("mp2", "vbp", "vbp", "vdd", "vdd", kit.mirror_pmos, sizes["mp_w"] * mirror, sizes["mp_l"], mirror),
        "vsense ncore sense dc 0",
        kit.mos("mn1", "sense", "ncore", "0", "0", kit.nmos, sizes["mn_w"] * first, sizes["mn_l"], first),
        kit.mos("mn2", "vbp", "ncore", "nr", "0", kit.nmos, sizes["mn_w"] * second, sizes["mn_l"], second),
        kit.resistor("rb", "nr", "0", "0", sizes["rb_w"], sizes["rb_l"]),
        # start-up: mpull holds start high until ncore rises, and ms1 then lets go of vbp
        kit.mos("ms1", "vbp", "start", "0", "0", kit.nmos, sizes["start_w"], sizes["start_l"]),
        kit.mos("ms2", "start", "ncore", "0", "0", kit.nmos, sizes["start_w"], sizes["start_l"]),
        kit.mos("mpull", "start", "0", "vdd", "vdd", kit.pmos, sizes["pull_w"], sizes["pull_l"]),
    ]


def bias_cell_current(kit, folder, sizes, process, temperature, vdd, res="typ", cap="typ"):
    """Current of the constant-gm cell at one point, one run; sizes must be whole (bias_defaults merged)."""
    title = f"constant-gm cell at {process}, {vdd:g} V, {temperature:g} C"
    deck = deck_text(title, kit, process, temperature, bias_cell_bench(kit, vdd, sizes),
                     ["op", *report("bias_current", "i(vsense)")], res, cap)
    current = read(spice.run(deck, Path(folder), kit.name), ["bias_current"])["bias_current"]
    if not current > 0:
        raise SpiceError(f"{title} carries {current!r} A")
    return current


def bias_cell_currents(kit_name, folder, sizes=None):
    """Current of the constant-gm cell at every locked corner and temperature, one run each."""
    kit = find_kit(kit_name)
    sizes = {**bias_defaults[kit.name], **(sizes or {})}
    points = []
    for corner, process, vdd, _, res, cap in kit.corners():
        for temperature in kit.temperatures():
            current = bias_cell_current(kit, Path(folder) / "bias" / f"{corner}_{temperature:g}", sizes, process,
                                        temperature, vdd, res, cap)
            points.append({"corner": corner, "process": process, "vdd_v": float(vdd),
                           "temperature_c": float(temperature), "res": res, "cap": cap,
                           "current_a": current})
    add_ratios(points)
    return {"sizes": sizes, "reference": {"corner": REFERENCE_CORNER, "temperature_c": REFERENCE_CELSIUS},
            "points": points, "worst": greatest_ratio(points), "least": least_ratio(points)}


def add_ratios(points):
    """Ratio of every point's current to the tt current at 27 C."""
    reference = [point for point in points
                 if point["corner"] == REFERENCE_CORNER and point["temperature_c"] == REFERENCE_CELSIUS]
    if len(reference) != 1:
        raise ValueError(f"expected one {REFERENCE_CORNER} point at {REFERENCE_CELSIUS} C, found {len(reference)}")
    base = reference[0]["current_a"]
    if not (base > 0 and math.isfinite(base)):
        raise ValueError(f"the reference current {base!r} A is not a positive number")
    for point in points:
        point["ratio"] = point["current_a"] / base
    return points


def ratios(points):
    if not points:
        raise ValueError("no bias points to pick from")
    found = []
    for point in points:
        ratio = point.get("ratio")
        if not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or not ratio > 0:
            raise ValueError(f"bias point {point.get('corner')!r} has no usable ratio: {ratio!r}")
        found.append(ratio)
    return found


def greatest_ratio(points):
    """The point with the highest current against tt, which sets the current budget."""
    values = ratios(points)
    return points[values.index(max(values))]


def least_ratio(points):
    values = ratios(points)
    return points[values.index(min(values))]


# everything at the default points

def nearest_density(sweep, density=NOISE_CURRENT_A_PER_M):
    """The sweep's Vgs whose drain current per width is nearest the given density."""
    currents = sweep["id_a_per_m"]
    if not currents or len(currents) != len(sweep["vgs_v"]) or not all(map(math.isfinite, currents)):
        raise SpiceError("the sweep's currents are missing, of another length than Vgs, or not finite")
    misses = [abs(current - density) for current in currents]
    return sweep["vgs_v"][misses.index(min(misses))]


def characterise(kit_name, folder, json_path=None):
    kit = find_kit(kit_name)
    folder = Path(folder)
    sweep = operating_points(kit.name, folder)
    zero_drain = zero_drain_conductance(kit.name, folder, sweep)
    noise = noise_parameters(kit.name, folder, nearest_density(sweep))
    diodes = diode_admittance(kit.name, folder)
    bias = bias_cell_currents(kit.name, folder)
    result = {"kit": kit.name, "frequency_hz": kit.frequency, "supply_v": kit.supply,
              "operating_points": sweep, "zero_drain": zero_drain, "noise": noise,
              "diodes": diodes, "bias_cell": bias}
    path = Path(json_path) if json_path else folder / RESULT_FILE
    output.write_text(path, json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m kouzin.characterise KIT FOLDER", file=sys.stderr)
        return 2
    try:
        characterise(argv[0], argv[1])
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: cannot write in {argv[1]}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
