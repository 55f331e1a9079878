import argparse
import sys
from pathlib import Path

import klayout.db as db

here = Path(__file__).resolve().parent
root = here.parent
sys.path[:0] = [str(root), str(here)]

import primitives as draw  # noqa: E402
import sg13g2 as kit  # noqa: E402
from primitives import Canvas, Pin, rect  # noqa: E402

NAME = "probe_sg13g2"
PAD = 40.0
NECK = (8.0, 6.0)
GAP = 3.0
# the diodes' area and perimeter, and the rest of the sizes, as tests/cases/probe_sg13g2.spice gives them
DIODE = (25.0, 25.0)
PAIR = {"fingers": 4, "finger_width": 3.0, "length1": 0.13, "length2": 0.2}
TRANSISTOR = {"finger_width": 1.0, "length": 0.13, "fingers": 3}
CONTACTED = 0.38
RESISTOR = (0.5, 4.0)
CAPACITOR = (5.0, 5.0)


def label(top, pin, net, at=None):
    """A pin shape over the pin's metal and the net's label on it, at its centre unless at is given."""
    top.pin_shape(pin.layer, pin.box)
    point = at or pin.box.center()
    top.label(pin.layer, net, point.x, point.y)


def build():
    """One of each primitive on SG13G2, each device's terminals on a labelled pin of its own, and the diodes on
    the pad as the block has them."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, kit, NAME)

    # pad, neck and the drop to met3
    pad = top.place(draw.pad(layout, kit, "pad", PAD, *NECK, PAD / 2), 0, 0)
    neck = pad["neck"].box
    top.stack(neck, "met3", "topmetal1")
    label(top, pad["pad"], "PAD")

    # one row above the bus, past the pad's least space to Activ
    parts = []
    for name, kind in (("dn", "n"), ("dp", "p")):
        canvas = draw.diode_strip(layout, kit, name, kind, *DIODE, "met3")
        draw.enclose(canvas, "substrate" if kind == "n" else "nwell", 0.3)
        parts.append(canvas)
    pmos = draw.transistor(layout, kit, "mp", "p", contacted=CONTACTED, **TRANSISTOR)
    draw.enclose(pmos, "nwell", 0.4)
    pair = draw.rf_pair(layout, kit, "pair", contacted=CONTACTED, **PAIR)
    draw.enclose(pair, "substrate", 0.4)
    nmos = draw.transistor(layout, kit, "mn", "n", contacted=CONTACTED, **TRANSISTOR)
    draw.enclose(nmos, "substrate", 0.4)
    resistor = draw.poly_resistor(layout, kit, "r", *RESISTOR)
    draw.enclose(resistor, "substrate", 0.5)
    capacitor = draw.mim(layout, kit, "c", *CAPACITOR)
    parts += [pmos, pair, nmos, resistor, capacitor]

    opening = PAD - kit.pad_metal_past_opening
    x, bottom = opening + kit.pad_to_diff + 1.0, neck.top + GAP
    placed = []
    for canvas in parts:
        placed.append(top.place_box(canvas, x, bottom))
        x = placed[-1]["bounds"].box.right + GAP
    dn, dp, mp, rf, mn, r, c = placed

    # the bus from the neck to both strips
    bus = top.box("met3", rect(neck.left, neck.bottom, dp["strip"].box.right, neck.top))
    for diode in (dn, dp):
        strip = diode["strip"].box
        top.box("met3", rect(strip.left, bus.bottom, strip.right, strip.bottom))

    # the two well rings on VDD
    y = max(dp["ring"].box.bottom, mp["ring"].box.bottom) + 0.5
    top.box("met1", rect(dp["ring_right"].box.left, y - 0.4, mp["ring_left"].box.right, y + 0.4))

    label(top, dn["ring_left"], "VSS")
    label(top, dp["ring_left"], "VDD")
    for pins, names in ((rf, {"gate1": "G1", "gate2": "G2", "source": "S", "cascode": "C", "drain": "D"}),
                        (mn, {"gate": "GATE", "source": "SOURCE", "drain": "DRAIN"}),
                        (mp, {"gate": "PGATE", "source": "PSOURCE", "drain": "PDRAIN"}),
                        (r, {"bottom": "RA", "top": "RB"})):
        for pin, net in names.items():
            label(top, pins[pin], net)

    # the top plate leaves the MIM in its own metal, as the block's wiring does
    metal, capm = c["top"].layer, c["top"].box
    lead = top.box(metal, rect(capm.left, capm.top, capm.left + kit.metal_width[metal], capm.top + 3.0))
    label(top, Pin(metal, lead), "CT")
    # the bottom plate's label lies on its margin, clear of the MIM
    plate = c["bottom"].box
    label(top, c["bottom"], "CB", db.DPoint(plate.left + kit.plate_past_capm / 2, plate.center().y))
    return layout, top


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="layout/probe.py", description="Draw one of each primitive on SG13G2 as GDS.")
    parser.add_argument("output", nargs="?", type=Path, default=root / "build" / "gds" / f"{NAME}.gds",
                        help=f"GDS to write (default: build/gds/{NAME}.gds)")
    out = parser.parse_args(arguments).output
    try:
        layout, top = build()
        draw.write_gds(layout, out)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"probe.py: error: {error}", file=sys.stderr)
        return 1
    box = top.bounds()
    print(f"wrote {out}: {NAME}, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
