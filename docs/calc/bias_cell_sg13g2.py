"""Power-up of the lna_sg13g2 bias cell with and without MS1, and the block's current with the gate DC-coupled.

Run from the repository root after make netlist:
.venv/bin/python docs/calc/bias_cell_sg13g2.py [--sizes FILE] [--netlist FILE]
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from kouzin import bias, netlist, spice  # noqa: E402
from kouzin.characterise import deck_text, read, report  # noqa: E402
from kouzin.kits import kit as find_kit  # noqa: E402

WORKERS = 2
RAMPS_S = (10e-9, 10e-6, 10e-3)
SETTLE_S = 50e-6
POINTS = (("tt", "typ", 1.2, 27.0), ("ss", "wcs", 1.08, -40.0), ("ff", "bcs", 1.32, 125.0),
          ("ss", "bcs", 1.08, 125.0), ("ff", "wcs", 1.32, -40.0))
LG_NH = (2.2, 3.3, 4.7, 6.8)


def named(point):
    return " ".join(f"{part:g}" if isinstance(part, float) else part for part in point)


def powerup(kit, circuit, sizes, point, ramp, folder):
    process, res, vdd, temperature = point
    stop = ramp + max(2 * ramp, SETTLE_S)
    bench = bias.bench("sg13g2", circuit, sizes, vdd)
    bench = [f"vsupply vdd 0 pwl(0 0 {ramp:g} {vdd:g})" if line.startswith("vsupply ") else line for line in bench]
    control = [f"tran {stop / 2000:g} {stop:g} uic", *report("settled", "-i(vsupply)[length(time)-1]"),
               f"alter vsupply pwl = [ 0 {vdd:g} 1 {vdd:g} ]", "op", *report("static", "-i(vsupply)")]
    deck = deck_text(f"power-up of lna_sg13g2 at {named(point)}, ramp {ramp:g} s", kit, process, temperature, bench,
                     control, res, res)
    found = read(spice.run(deck, folder, "sg13g2", timeout=1200), ["settled", "static"])
    return found["settled"] / found["static"]


def coupled(circuit):
    """CC shorted and RP removed, so that RFIN and its diodes sit on the gate, held by RG alone."""
    lines = [line for line in circuit.splitlines() if not line.startswith("XRP ")]
    return "\n".join("VCC gate RFIN dc 0" if line.startswith("XCC ") else line for line in lines)


def operating_point(kit, circuit, sizes, lg_nh, folder):
    board = bias.block("sg13g2")["board"]
    bench = [f".include {sizes}", f".include {board}", f".param lg_nh={lg_nh:g}", circuit.strip(),
             "vsupply vdd 0 dc 1.2", "xsupply vdd_die vss_die vdd board_supply", "xls ls 0 board_ls",
             "xdut rfin ls rfout vdd_die vss_die lna_sg13g2", "xlg rfin pad board_lg", "xblock pad port board_dc_block",
             "rport port 0 50"]
    control = ["op", *report("idd", "-i(vsupply)"), *report("lg", "@l.xlg.l1[inductance]")]
    deck = deck_text(f"operating point of lna_sg13g2 with Lg {lg_nh:g} nH", kit, "tt", 27.0, bench, control)
    return read(spice.run(deck, folder, "sg13g2"), ["idd", "lg"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", type=Path, default=root / "tests" / "cases" / "lna_sg13g2_sizes.spice")
    parser.add_argument("--netlist", type=Path, default=root / "build" / "netlist" / "lna_sg13g2.raw.spice")
    parser.add_argument("--folder", type=Path, default=root / "build" / "calc" / "bias_cell_sg13g2")
    arguments = parser.parse_args()
    kit = find_kit("sg13g2")
    sizes = arguments.sizes.resolve()
    circuit = netlist.resolve(sizes, arguments.netlist)
    without = "\n".join(line for line in circuit.splitlines() if not line.startswith("XMS1 "))

    # power-up
    jobs = [(name, text, point, ramp) for name, text in (("with MS1", circuit), ("without MS1", without))
            for point in POINTS for ramp in RAMPS_S]
    folder = arguments.folder / "powerup"
    with ThreadPoolExecutor(WORKERS) as pool:
        ratios = pool.map(lambda job: powerup(kit, job[1], sizes, job[2], job[3],
                                              folder / f"{job[0].split()[0]}_{named(job[2])}_{job[3]:g}".replace(" ", "_")),
                          jobs)
        for (name, _, point, ramp), ratio in zip(jobs, ratios):
            print(f"{name}, {named(point)}, ramp {ramp:g} s: settled over operating point {ratio:.4f}")

    # gate coupling
    for name, text in (("ac", circuit), ("dc", coupled(circuit))):
        for lg_nh in LG_NH:
            found = operating_point(kit, text, sizes, lg_nh, arguments.folder / "coupling" / f"{name}_{lg_nh:g}")
            print(f"{name}-coupled gate, Lg {lg_nh:g} nH (board part {found['lg'] * 1e9:.2f} nH): "
                  f"supply {found['idd'] * 1e3:.6f} mA")


if __name__ == "__main__":
    main()
