"""Re-run the rf decks of the last signoff run with Lg, Cex, RL or the replica altered.

Run from the repository root after `signoff run signoff/lna_sky130.toml`. Each case is
an op, the sp sweep to 7.2 GHz and nothing else, on the extracted cell of that run.
"""
import argparse
import itertools
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kouzin import spice

decks = Path("build/signoff/lna_sky130/spec/rf")
work = Path("build/retune")


def altered_cells(text, rl, cex, replica):
    lines = []
    for line in text.splitlines():
        lines.append(line)
        # the replica and its pmos source, copied replica - 1 times
        if re.match(r"X\d+ vbn vbn VSS VSS sky130_fd_pr__nfet_01v8", line) or re.match(
            r"X\d+ (VDD vbp vbn|vbn vbp VDD) VDD sky130_fd_pr__pfet_01v8", line
        ):
            lines += [re.sub(r"^X(\d+)", rf"X\1copy{k}", line) for k in range(1, replica)]
    text = "\n".join(lines) + "\n"
    if rl is not None:
        text = re.sub(r"(res_high_po_5p73) l=\S+", rf"\1 l={rl}", text)
    text = re.sub(r"(X\d+ gate LS sky130_fd_pr__cap_mim_m3_1) l=\S+ w=\S+", rf"\1 l={cex} w={cex}", text)
    return text


def run(case):
    corner, rl, lg, cex, replica = case
    folder = work / f"{corner}_rl{rl}_lg{lg}_cex{cex}_replica{replica}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = (decks / corner / "cells.spice").read_text()
    (folder / "cells.spice").write_text(altered_cells(cells, rl, cex, replica))
    sizes = Path("sizes/sky130.spice").read_text()
    (folder / "sizes.spice").write_text(re.sub(r"lg_nh=\S+", f"lg_nh={lg}", sizes))
    deck = (decks / corner / "run.sp").read_text()
    deck = deck.replace(str(Path("sizes/sky130.spice").resolve()), str((folder / "sizes.spice").resolve()))
    head, tail = deck.split("sp dec 100", 1)
    deck = head + ".endc" + tail.split(".endc", 1)[1]
    out = spice.run(deck, folder, "sky130")
    return case, spice.values(out, ["idd_ma", "s11_db", "s21_db", "mu_min"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="temp", help="substring of the run folders, temp or sample")
    parser.add_argument("--lg", default="9.2")
    parser.add_argument("--cex", default="3")
    parser.add_argument("--rl", default=None)
    parser.add_argument("--replica", default="1")
    args = parser.parse_args()
    corners = sorted(p.name for p in decks.iterdir() if args.corners in p.name)
    if not corners:
        raise SystemExit(f"no rf decks under {decks}; run signoff first")
    grid = itertools.product(
        corners,
        [None] if args.rl is None else args.rl.split(","),
        args.lg.split(","),
        args.cex.split(","),
        [int(x) for x in args.replica.split(",")],
    )
    with ThreadPoolExecutor(8) as pool:
        results = list(pool.map(run, grid))
    print("rl_um lg_nh cex_um replica  s21_least s21_greatest s11_worst idd_least idd_greatest s21_sd")
    for key in sorted({case[1:] for case, _ in results}, key=str):
        chosen = [values for case, values in results if case[1:] == key]
        s21 = [v["s21_db"] for v in chosen]
        idd = [v["idd_ma"] for v in chosen]
        spread = statistics.stdev(s21) if len(s21) > 1 else 0.0
        print(
            *key,
            f"{min(s21):.2f} {max(s21):.2f} {max(v['s11_db'] for v in chosen):.2f}",
            f"{min(idd):.2f} {max(idd):.2f} {spread:.2f}",
        )


if __name__ == "__main__":
    main()
