"""Tables of make crossings, or with --mc300 the summary of make mc300, for docs/crossings.md, from the logs
under build/.

    .venv/bin/python docs/calc/crossings_table.py
    .venv/bin/python docs/calc/crossings_table.py --mc300
"""
import argparse
import re
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
FIGURES = ("idd_ma", "s11_db", "s21_db", "nf_db", "mu_min")
LIMITS = {"idd_ma": ("max", 5.0), "s11_db": ("max", -10.0), "s21_db": ("min", 10.0), "nf_db": ("max", 4.0),
          "mu_min": ("min", 1.0)}
_run = re.compile(r"^rf (\S+) temp=(\S+?): (.*)$")


def runs(path):
    found = []
    for line in path.read_text().splitlines():
        match = _run.match(line)
        if not match:
            continue
        values = dict(pair.split("=", 1) for pair in match[3].split(", "))
        # mu_min is printed as the least of its two sweeps, a range
        row = {name: float(values[name].split("..")[0]) for name in FIGURES}
        found.append((match[1], float(match[2]), row))
    if not found:
        raise SystemExit(f"{path}: no run of the rf bench")
    return found


def missed(row):
    return [name for name, (side, limit) in LIMITS.items()
            if (row[name] > limit if side == "max" else row[name] < limit)]


def mismatch(path):
    if not path.is_file():
        raise SystemExit(f"no log at {path}")
    for line in path.read_text().splitlines():
        if line.startswith("rf tt temp=27.0 mismatch: "):
            return {name: f"{low} to {high} (sd {sigma})" for name, low, high, sigma
                    in re.findall(r"(\w+)=([^.,(]+(?:\.\d+)?(?:e[+-]?\d+)?)\.\.([^,(]+)\(sigma ([^)]*)\)", line[26:])}
    raise SystemExit(f"{path}: no mismatch line")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mc300", action="store_true")
    if parser.parse_args().mc300:
        for kit in ("sky130", "sg13g2"):
            found = mismatch(root / "build" / "mc300" / f"lna_{kit}.log")
            missing = [name for name in FIGURES if name not in found]
            if missing:
                raise SystemExit(f"lna_{kit}: the mismatch line has no {', '.join(missing)}")
            print(f"| lna_{kit} | " + " | ".join(found[name] for name in FIGURES) + " |")
        return 0
    lines = []
    for kit in ("sky130", "sg13g2"):
        logs = sorted((root / "build" / "crossings").glob(f"lna_{kit}_*.log"))
        if not logs:
            raise SystemExit(f"no crossing logs of lna_{kit} under build/crossings")
        lines += [f"| lna_{kit} corner | Temperature | idd | S11 | S21 | NF | least mu | Rows missed |",
                  "|---|---|---|---|---|---|---|---|"]
        for log in logs:
            for corner, celsius, row in runs(log):
                lines.append(f"| {corner} | {celsius:g} C | {row['idd_ma']:.2f} mA | {row['s11_db']:.2f} dB | "
                             f"{row['s21_db']:.2f} dB | {row['nf_db']:.2f} dB | {row['mu_min']:.4f} | "
                             f"{', '.join(missed(row)) or 'none'} |")
        lines.append("")
    print("\n".join(lines).strip())


if __name__ == "__main__":
    sys.exit(main())
