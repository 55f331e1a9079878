"""M1's gm and the supply current of a lna_sky130 netlist at the 18 locked corner and temperature points.

Run from the repository root: .venv/bin/python docs/calc/bias_gm_spread.py [NETLIST [SIZES]]
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from kouzin import spice  # noqa: E402
from kouzin.characterise import deck_text, read, report  # noqa: E402
from kouzin.kits import kit as find_kit  # noqa: E402

M1 = "@m.xdut.xm1.msky130_fd_pr__nfet_01v8"


def point(kit, netlist, sizes, corner, temperature, folder):
    name, process, vdd, _, res, cap = corner
    bench = [sizes, netlist, f"vsupply vdd 0 {vdd}", "xdut rfin ls rfout vdd 0 lna_sky130",
             "vin rfin 0 0", "rls ls 0 0.3"]
    control = ["op", *report("idd_ma", "-i(vsupply) * 1000"), *report("gm_ms", f"{M1}[gm] * 1000")]
    deck = deck_text(f"operating point of lna_sky130 at {name}, {temperature} C", kit, process, temperature,
                     bench, control, res, cap)
    output = spice.run(deck, folder / f"{name}_{temperature}", "sky130")
    return name, temperature, read(output, ["idd_ma", "gm_ms"])


def main(argv):
    netlist = Path(argv[1] if len(argv) > 1 else root / "build/netlist/lna_sky130.spice").read_text()
    sizes = Path(argv[2] if len(argv) > 2 else root / "sizes/sky130.spice").read_text()
    kit = find_kit("sky130")
    folder = root / "build" / "calc" / "bias_gm_spread"
    jobs = [(corner, temperature) for corner in kit.corners() for temperature in kit.temperatures()]
    with ThreadPoolExecutor(4) as pool:
        found = list(pool.map(lambda job: point(kit, netlist, sizes, *job, folder), jobs))
    print(f"{'corner':8} {'temp_c':>6} {'idd_ma':>7} {'gm_ms':>7}")
    for name, temperature, values in found:
        print(f"{name:8} {temperature:6g} {values['idd_ma']:7.3f} {values['gm_ms']:7.2f}")
    gm = [values["gm_ms"] for _, _, values in found]
    idd = [values["idd_ma"] for _, _, values in found]
    print(f"gm of M1 {min(gm):.2f} to {max(gm):.2f} mS ({max(gm) / min(gm):.3f} times), "
          f"supply current {min(idd):.3f} to {max(idd):.3f} mA ({max(idd) / min(idd):.2f} times)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
