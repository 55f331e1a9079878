"""Frequency where the bare M1 of lna_sky130 loses power gain (Mason's U = 1), at tt and ss.

Run from the repository root: .venv/bin/python docs/calc/m1_power_gain.py
"""
from pathlib import Path

from kouzin import spice

deck = Path("docs/calc/m1_power_gain.sp").read_text().replace("SIZES", str(Path("sizes/sky130.spice").resolve()))
for corner in ("tt", "ss"):
    folder = Path("build/calc/m1_power_gain") / corner
    spice.run(deck.replace("sky130.lib.spice tt", f"sky130.lib.spice {corner}"), folder, "sky130")
    rows = [[float(value) for value in line.split()] for line in (folder / "unilateral.txt").read_text().splitlines()
            if line.strip()]
    for (f1, u1), (f2, u2) in zip(rows, rows[1:]):
        if u1 >= 1 > u2:
            print(f"{corner}: U falls through 1 at {(f1 + (1 - u1) * (f2 - f1) / (u2 - u1)) / 1e12:.2f} THz")
            break
    else:
        raise SystemExit(f"{corner}: U does not fall through 1 between 1 GHz and 3 THz")
