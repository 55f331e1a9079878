"""kouzin size's search with one constraint moved at a time, for the attempts at S21 in the sizing record.

Run from the repository root after `make netlist`:

    .venv/bin/python docs/calc/size_attempts.py sg13g2
"""
import argparse
from pathlib import Path

from kouzin import size

root = Path(__file__).resolve().parents[2]

ATTEMPTS = ("as committed", "current at the idd limit", "RL at the cascode headroom", "S11 without margin")


def attempt(kit, name, folder):
    # each attempt starts from the committed settings
    settings = dict(size.SETTINGS[kit])
    margins = (size.S11_MARGIN_DB, size.IDD_MARGIN)
    if name == "current at the idd limit":
        size.IDD_MARGIN = 0.0
    elif name == "RL at the cascode headroom":
        size.SETTINGS[kit] = {**settings, "headroom_drop_v": 0.5}
    elif name == "S11 without margin":
        size.S11_MARGIN_DB = 0.0
    try:
        return size.size(kit, folder, Path("sizes") / f"{kit}.fixed", Path("sizes") / f"{kit}.parasitics")
    finally:
        size.SETTINGS[kit] = settings
        size.S11_MARGIN_DB, size.IDD_MARGIN = margins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kit")
    parser.add_argument("--folder", type=Path, default=root / "build" / "calc" / "size_attempts")
    arguments = parser.parse_args()
    for number, name in enumerate(ATTEMPTS):
        result = attempt(arguments.kit, name, arguments.folder / str(number))
        points = result["points"]
        print(f"{name}: {size.report(result)[0]}")
        print(f"    least S21 {min(point['s21_db'] for point in points):.2f} dB, worst S11 "
              f"{max(point['s11_db'] for point in points):.2f} dB, greatest current "
              f"{max(point['idd_a'] for point in points) * 1e3:.2f} mA")


if __name__ == "__main__":
    main()
