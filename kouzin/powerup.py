import math
import os
import re
import sys
from pathlib import Path

LOG_FILE = "run.log"
FIGURE = "ibias_ratio"
RAMPS = {"10ns": "10 ns", "10us": "10 us", "10ms": "10 ms"}
_printed = re.compile(rf"(?m)^[ \t]*{FIGURE}_(\S+)[ \t]*=[ \t]*(.*?)[ \t]*$")


class PowerupError(ValueError):
    pass


def read_ratios(text, source=LOG_FILE):
    """The settled over operating-point ratio of each ramp, as the bench prints it, in ramp order."""
    found = {}
    for ramp, value in _printed.findall(text):
        if ramp not in RAMPS:
            raise PowerupError(f"{source}: {FIGURE}_{ramp} is not a ramp of the bench ({', '.join(RAMPS)})")
        if ramp in found:
            raise PowerupError(f"{source}: {FIGURE}_{ramp} is printed twice")
        try:
            found[ramp] = float(value)
        except ValueError:
            raise PowerupError(f"{source}: {FIGURE}_{ramp} has no number: {value!r}") from None
        if not math.isfinite(found[ramp]):
            raise PowerupError(f"{source}: {FIGURE}_{ramp} is not finite: {value!r}")
    missing = [ramp for ramp in RAMPS if ramp not in found]
    if missing:
        raise PowerupError(f"{source}: no {', '.join(f'{FIGURE}_{ramp}' for ramp in missing)}")
    return {ramp: found[ramp] for ramp in RAMPS}


def farthest(ratios):
    """The ramp whose ratio lies farthest from 1, and its ratio; on a tie, the earlier ramp.

    The distance is taken on the ratio, not on its logarithm: the row's limits lie equally far on either
    side of 1, so the pick fails the row whenever any ramp does."""
    if not ratios:
        raise PowerupError("no ratio to pick from")
    ramp = max(ratios, key=lambda name: abs(ratios[name] - 1))
    return ramp, ratios[ramp]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PowerupError("give the run folder as an argument or in SIGNOFF_DIR")
        path = Path(folder) / LOG_FILE
        try:
            text = path.read_text()
        except OSError as error:
            raise PowerupError(f"cannot read the bench's output: {error}") from None
        ramp, value = farthest(read_ratios(text, path))
    except PowerupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{FIGURE} = {value:.10g}")
    print(f"farthest from 1 after the {RAMPS[ramp]} ramp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
