import argparse
import importlib
import sys
from pathlib import Path

import klayout.db as db

here = Path(__file__).resolve().parent
root = here.parent
sys.path[:0] = [str(root), str(here)]

import primitives as draw  # noqa: E402
from primitives import Canvas, Pin, rect  # noqa: E402
from kouzin import output, spice  # noqa: E402
from kouzin import sizes as sizes_file  # noqa: E402

PAD = 60.0
PAD_GAP = 16.0
NECK = (4.0, 6.0)
BUS = 3.0
SPINE = 1.5
TRACK = 0.5
PITCH = 1.0
STUB = 0.5
CLEAR = 1.5
RISER_ROOM = 1.5
COLUMN = 4.0
PORT = 4.0
PLATE_GAP = 1.0
STRIPE = 1.5
STRIPE_PITCH = 6.0
LANDING = 3.0


def square(x, y, side=STUB):
    return rect(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


class Router:
    """met3 verticals to met4 tracks. Every met3 shape is kept with its net, and a new one goes only where it
    clears the other nets by the met3 space, or by more where an obstacle asks for it."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.taken = []
        self.tracks = {}

    def obstacle(self, box, net, space=0.3, solid=True):
        self.taken.append((box, net, space, solid))

    def clear(self, box, net):
        for other, other_net, space, solid in self.taken:
            # a net shares its own column only exactly, because offset via3 arrays merge into odd cuts
            if other_net == net and net is not None and (solid or abs(other.left - box.left) < 1e-6 and abs(other.right - box.right) < 1e-6):
                continue
            gap = space - 0.001
            if box.enlarged(gap, gap).overlaps(other):
                return False
        return True

    def metal3(self, box, net):
        self.canvas.box("met3", box)
        self.taken.append((box, net, 0.3, False))

    def track(self, name, net, y):
        self.tracks[name] = {"net": net, "y": y, "low": None, "high": None}

    def extend(self, name, x):
        track = self.tracks[name]
        track["low"] = x if track["low"] is None else min(track["low"], x)
        track["high"] = x if track["high"] is None else max(track["high"], x)

    def draw_tracks(self):
        for name, track in self.tracks.items():
            if track["low"] is not None:
                y = track["y"]
                self.canvas.box("met4", rect(track["low"] - TRACK / 2, y - TRACK / 2, track["high"] + TRACK / 2, y + TRACK / 2))

    def points(self, pin):
        """Centres for a stack on pin, nearest to the pin's centre first."""
        box, half = pin.box, STUB / 2
        near = box.center()
        xs = self.steps(box.left + half, box.right - half)
        ys = self.steps(box.bottom + half, box.top - half)
        if not xs:
            xs = [self.canvas.snap(box.center().x)]
        if not ys:
            ys = [self.canvas.snap(box.center().y)]
        return sorted([(x, y) for x in xs for y in ys], key=lambda point: (abs(point[0] - near.x) + abs(point[1] - near.y)))

    def steps(self, low, high, step=0.1):
        if high < low - 1e-9:
            return []
        count = int((high - low) / step + 1e-6)
        return [self.canvas.snap(low + index * step) for index in range(count + 1)] + [self.canvas.snap(high)]

    def to_track(self, net, pin, name):
        """Stack up from pin to met3, run met3 to the track and drop a via3 onto it. Returns the x used."""
        y_track = self.tracks[name]["y"]
        box = pin.box
        # same-net columns over the pin first
        shared = [(self.canvas.snap(other.center().x), self.canvas.snap(min(max(box.center().y, box.bottom + STUB / 2), box.top - STUB / 2)))
                  for other, other_net, _, solid in self.taken
                  if other_net == net and not solid and abs(other.width() - STUB) < 1e-6 and box.left - 0.1 <= other.center().x <= box.right + 0.1]
        for x, y in shared + self.points(pin):
            run = rect(x - STUB / 2, min(y, y_track) - STUB / 2, x + STUB / 2, max(y, y_track) + STUB / 2)
            if self.clear(run, net):
                if pin.layer != "met3":
                    self.canvas.stack(square(x, y), pin.layer, "met3")
                self.metal3(run, net)
                self.canvas.stack(square(x, y_track), "met3", "met4")
                self.extend(name, x)
                return x
        raise RuntimeError(f"no free way from {pin} to the {name} track")


def place_row(top, parts, x, y, gaps):
    """Place canvases left to right from x, each with its local y = 0 at y; returns their pins."""
    placed = []
    for index, canvas in enumerate(parts):
        left = x + (gaps[index - 1] if index else 0)
        pins = top.place(canvas, left - canvas.bounds().left, y)
        placed.append(pins)
        x = pins["bounds"].box.right
    return placed


def union(boxes):
    found = db.DBox()
    for box in boxes:
        found += box
    return found


# bias devices: name, kind, finger width, length, fingers, drain, gate, source
# resistors give bottom end, None, top end
# MR, MN1 and RB, whose VSS ends the cell compares, come first, nearest the VSS pin
BIAS = [
    ("mr", "n", "m1_wf", "m1_l", "1", "vbn", "vbn", "VSS"),
    ("mn1", "n", "mn_w", "mn_l", "mn1_nf", "ncore", "ncore", "VSS"),
    ("rb", "r", "rb_w", "rb_l", None, "nr", None, "VSS"),
    ("mn2", "n", "mn_w", "mn_l", "mn2_nf", "vbp", "ncore", "nr"),
    ("mp2", "p", "mp_w", "mp_l", "mp_nf", "vbp", "vbp", "VDD"),
    ("mp1", "p", "mp_w", "mp_l", "mp_nf", "ncore", "vbp", "VDD"),
    ("mp4", "p", "mp_w", "mp_l", "mp_nf", "vbn", "vbp", "VDD"),
    ("mp3", "p", "mp_w", "mp_l", "mp_nf", "vcas", "vbp", "VDD"),
    ("ms3", "p", "msp_w", "msp_l", "1", "st", "VSS", "VDD"),
    ("ms1", "n", "ms_w", "ms_l", "1", "vbp", "st", "VSS"),
    ("ms2", "n", "ms_w", "ms_l", "1", "st", "vcas", "VSS"),
    ("mc", "n", "mc_w", "mc_l", "1", "vcas", "vcas", "nc"),
    ("rc", "r", "rc_w", "rc_l", None, "nc", None, "VSS"),
]
LOW_VT = {"mp1", "mp2", "mp3", "mp4"}
# sizes that a sizes file may leave out: the sky130 mirror has one finger
DEFAULTS = {"mp_nf": 1.0}
DRAWN = ("m1_nf", "m1_wf", "m1_l", "m2_nf", "m2_wf", "m2_l", "cex_w", "cex_l", "cc_w", "cc_l", "rp_w", "rp_l",
         "rl_w", "rl_l", "rg_w", "rg_l", "esd", "cdec_w", "cdec_l", "cdv_w", "cdv_l", "rd_w", "rd_l")
FOLD = 20.0
ISLAND = 2.0
HOLE = 1.0
HOLE_PITCH = 20.0
HOLE_SHIFT = 5
WELL_MARGIN = 0.4
TAB = 2.0
DROP = 2.5
REACH = 1.0
SHIFT = 0.5
SHIFTS = 12


def wide_space(kit, metal):
    """The space beside the block's wide metal: beside lines over 3 um on sky130, and beside lines over 10 um on
    SG13G2, which the planes, columns and resistor ends are."""
    return max(kit.wide_metal_space[metal], getattr(kit, "wider_metal_space", 0.0))


def low_vt(kit, name):
    """A low-Vt device of BIAS, where the kit has lvtn; elsewhere the plain device stands in."""
    return name in LOW_VT and "lvtn" in kit.layers


def contacted(kit, preferred):
    return max(preferred, draw.least_contacted(kit))


def raised(kit):
    """The kit's MiM sits above the met3 and met4 that the block routes on."""
    return kit.capm_plates != ("met3", "met4")


def plate_space(kit):
    """The space that routes in met3 keep from a capacitor's bottom pin: the kit's rule where the pin is the plate,
    and the wide-metal space from the met3 sheet under a raised MiM."""
    return wide_space(kit, "met3") if raised(kit) else kit.capm_to_met3


def plate_gap(kit):
    """The gap between two capacitors one above the other; a top plate on a top metal keeps its wider space."""
    if not raised(kit):
        return PLATE_GAP
    return max(PLATE_GAP, kit.top_metal_space[kit.capm_plates[1]] - kit.plate_past_capm)


def capacitor(layout, kit, name, width, length, side):
    """A MiM with its bottom plate on met3 and its top plate on met4, as the block routes them. Where the kit's MiM
    sits higher, a met3 sheet under it joins the bottom plate along the side away from side, and the top plate runs
    out on side past the bottom plate to an island stacked down to met4, since nothing reaches it through the bottom
    plate. The pins are then the sheet and the island."""
    if not raised(kit):
        return draw.mim(layout, kit, name, width, length)
    canvas = Canvas(layout, kit, name)
    pins = canvas.place(draw.mim(layout, kit, f"{name}_mim", width, length), 0, 0)
    plate, capm = pins["bottom"].box, pins["top"].box
    lower, upper = kit.capm_plates
    near, far = kit.wider_metal_space, kit.wider_metal_space + ISLAND
    # the band stays clear of met4 that comes to the island round the corners
    inset = min(2.0, (capm.height() if side == "left" else capm.width()) / 4)
    if side == "bottom":
        island = rect(capm.left, plate.bottom - far, capm.right, plate.bottom - near)
        lead = rect(capm.left, island.bottom, capm.right, capm.bottom)
        band = rect(capm.left + inset, capm.top, capm.right - inset, plate.top)
    elif side == "top":
        island = rect(capm.left, plate.top + near, capm.right, plate.top + far)
        lead = rect(capm.left, capm.top, capm.right, island.top)
        band = rect(capm.left + inset, plate.bottom, capm.right - inset, capm.bottom)
    elif side == "left":
        island = rect(plate.left - far, capm.bottom, plate.left - near, capm.top)
        lead = rect(island.left, capm.bottom, capm.left, capm.top)
        band = rect(capm.right, capm.bottom + inset, plate.right, capm.top - inset)
    else:
        raise ValueError(f"{name}: no side {side!r} for the top plate's island")
    canvas.box(upper, lead)
    canvas.stack(island, "met4", upper)
    canvas.stack(band, "met3", lower)
    sheet = canvas.box("met3", canvas.bounds())
    canvas.pins["top"] = Pin("met4", island)
    canvas.pins["bottom"] = Pin("met3", sheet)
    return canvas


def widened(bar, ring, space):
    """bar grown to TAB wide; an edge that would come within space of a side of ring runs on over that side."""
    grow = max(0.0, (TAB - bar.width()) / 2)
    left, right = bar.left - grow, bar.right + grow
    if left < ring["ring_left"].box.right + space:
        left = min(left, ring["ring"].box.left)
    if right > ring["ring_right"].box.left - space:
        right = max(right, ring["ring"].box.right)
    return rect(left, bar.bottom, right, bar.top)


def vss_tab(canvas, router, bar, ring):
    """A source bar down across the substrate ring, met1 to met3, and on in met3 into the VSS plate."""
    kit = canvas.kit
    bar = widened(bar, ring, kit.metal_space)
    bottom = ring["ring"].box.bottom
    canvas.stack(rect(bar.left, bottom, bar.right, bar.top), "met1", "met3")
    reach = canvas.box("met3", rect(bar.left, bottom - REACH, bar.right, bar.top))
    router.obstacle(reach, "VSS", wide_space(kit, "met3"))


def vdd_tab(canvas, router, bar, well, ring_bottom):
    """A source bar down across the n-well ring, met1 to met4, and via4 up to the VDD plate."""
    kit = canvas.kit
    bar = widened(bar, well, kit.metal_space)
    tab = canvas.stack(rect(bar.left, well["ring"].box.bottom, bar.right, bar.top), "met1", "met4")
    router.obstacle(tab, "VDD", wide_space(kit, "met3"))
    power = rect(bar.left, ring_bottom, bar.right, bar.top)
    canvas.box("met4", power)
    canvas.box("met5", power)
    vias(canvas, "via4", power)


def drop(canvas, router, head, ring_bottom):
    """A resistor head up to met3 and a wide met3 column from it down over the resistor into the VSS plate."""
    canvas.stack(head, "met1", "met3")
    x = head.center().x
    column = canvas.box("met3", rect(x - DROP / 2, ring_bottom - REACH, x + DROP / 2, head.top))
    router.obstacle(column, "VSS", wide_space(canvas.kit, "met3"))


def bias_cell(canvas, router, kit, sizes, above_last, keep=()):
    """The bias cell at the origin of its own canvas: a row of devices with the PMOS in an n-well ring, a
    substrate ring round all, and a channel of met4 tracks above the ring for drains, gates and top ends.
    VSS sources and ends reach down in met3 past the ring into the VSS plate that the block draws there,
    VDD sources go up to met5, and a source on another net meets the bottom end of the resistor beside it.
    above_last are nets wanted outside above the cell, in the order of their tracks upwards; keep holds spans
    (net, x0, x1), measured from the left edge of the substrate ring, where only that net may come down to its
    track from above. Returns the outer edge of the substrate ring."""
    layout = canvas.layout
    parts, kinds, nets = [], [], []
    for name, kind, width, length, fingers, *ends in BIAS:
        width, length = sizes_file.evaluate(width, sizes), sizes_file.evaluate(length, sizes)
        if kind == "r":
            parts.append(draw.poly_resistor(layout, kit, name, width, length))
        else:
            count = round(sizes_file.evaluate(fingers, sizes))
            parts.append(draw.transistor(layout, kit, name, kind, width, length, count, most=FOLD,
                                         contacted=contacted(kit, 0.36), low_vt=low_vt(kit, name)))
        kinds.append(kind)
        nets.append(ends)
    names = [row[0] for row in BIAS]
    low = [low_vt(kit, name) for name in names]

    # room for the well ring, resistor spacing and lvtn
    well_side = WELL_MARGIN + kit.licon + 2 * kit.licon_in_tap_end + kit.nwell_past_ntap
    gaps = []
    for index in range(len(parts) - 1):
        pair = kinds[index:index + 2]
        gap = 1.4
        if "p" in pair and len(set(pair)) > 1:
            gap = well_side + max(kit.ndiff_to_nwell, kit.resistor_to_diff) + 1.0
        if "r" in pair:
            gap = max(gap, kit.resistor_to_diff + 2.0)
        if any(low[index:index + 2]):
            gap = max(gap, kit.lvtn_space if all(low[index:index + 2]) else kit.lvtn_to_gate_across)
        gaps.append(gap)
    placed = place_row(canvas, parts, 0, 0, gaps)

    wells = union(pins["bounds"].box for pins, kind in zip(placed, kinds) if kind == "p")
    well = draw.guard_ring(canvas, "nwell", wells.enlarged(WELL_MARGIN, WELL_MARGIN))
    everything = union([pins["bounds"].box for pins in placed] + [well["ring"].box.enlarged(kit.nwell_past_ntap, kit.nwell_past_ntap)])
    ring = draw.guard_ring(canvas, "substrate", everything.enlarged(0.55, 0.55))
    outer = ring["ring"].box

    above = ["VSS"]
    for kind, (drain, gate, source) in zip(kinds, nets):
        if kind != "r":
            above += [drain, gate]
        elif source != "VSS":
            above.append(source)
    above = [net for net in dict.fromkeys(above) if net not in above_last] + list(above_last)
    for index, net in enumerate(above):
        router.track(f"above_{net}", net, canvas.snap(outer.top + PITCH + index * PITCH))
    highest = max(track["y"] for track in router.tracks.values())
    for net, x0, x1 in keep:
        y = router.tracks[f"above_{net}"]["y"]
        router.obstacle(rect(outer.left + x0, y - STUB / 2, outer.left + x1, highest + STUB / 2), net)

    # supplies and joins first, so that the routes up to the tracks keep clear of them
    joined = set()
    for index, (name, kind, (drain, gate, source), pins) in enumerate(zip(names, kinds, nets, placed)):
        if kind == "r":
            if source == "VSS":
                drop(canvas, router, pins["top"].box, outer.bottom)
            continue
        bar = pins["source"].box
        if source == "VSS":
            vss_tab(canvas, router, bar, ring)
        elif source == "VDD":
            vdd_tab(canvas, router, bar, well, outer.bottom)
        else:
            beside = [other for other in (index - 1, index + 1) if 0 <= other < len(BIAS) and kinds[other] == "r" and nets[other][0] == source]
            if not beside:
                raise ValueError(f"{name}: no resistor beside it ends on {source}")
            head = placed[beside[0]]["bottom"].box
            canvas.stack(rect(min(head.left, bar.left), min(head.bottom, bar.bottom), max(head.right, bar.right), bar.top),
                         "met1", "met2")
            joined.add(beside[0])
    for index, kind in enumerate(kinds):
        if kind == "r" and index not in joined:
            raise ValueError(f"{names[index]}: no transistor beside it has its source on {nets[index][0]}")

    for kind, (drain, gate, source), pins in zip(kinds, nets, placed):
        if kind == "r":
            if source != "VSS":
                router.to_track(source, pins["top"], f"above_{source}")
            continue
        router.to_track(drain, pins["drain"], f"above_{drain}")
        router.to_track(gate, pins["gate"], f"above_{gate}")
    router.to_track("VSS", ring["ring_top"], "above_VSS")
    return outer


def shifted(router, other, dx, dy):
    """Take over other's met3 shapes and tracks, moved by (dx, dy)."""
    for box, net, space, solid in other.taken:
        router.obstacle(box.moved(dx, dy), net, space, solid)
    for name, track in other.tracks.items():
        router.tracks[name] = {"net": track["net"], "y": track["y"] + dy,
                               "low": None if track["low"] is None else track["low"] + dx,
                               "high": None if track["high"] is None else track["high"] + dx}


def hook(top, head, capm):
    """A resistor head up to met4, then across and into the top plate of a capacitor beside it."""
    x, y = head.center().x, head.center().y
    top.stack(square(x, y), "met1", "met4")
    inside = capm.left + 1.0 if capm.left > x else capm.right - 1.0
    top.box("met4", rect(x, y - STUB / 2, inside, y + STUB / 2))
    reach = min(max(y, capm.bottom + 1.0), capm.top - 1.0)
    top.box("met4", rect(inside - STUB / 2, min(y, reach) - STUB / 2, inside + STUB / 2, max(y, reach) + STUB / 2))


def hop(top, router, island, y_from, y_over):
    """vcas from its track up into CDC's island where a wide bias cell runs the vbn track under it: met4 up to
    the vbn track, met3 under it, and met4 on up. Returns the x used."""
    space = 0.3
    below = y_over - TRACK / 2 - space - STUB / 2
    above = y_over + TRACK / 2 + space + STUB / 2
    for x in sorted(router.steps(island.left + 1.0, island.right - 1.0), key=lambda x: -x):
        run = rect(x - STUB / 2, below - STUB / 2, x + STUB / 2, above + STUB / 2)
        if router.clear(run, "vcas"):
            top.box("met4", rect(x - TRACK / 2, y_from, x + TRACK / 2, below))
            top.stack(square(x, below), "met3", "met4")
            router.metal3(run, "vcas")
            top.stack(square(x, above), "met3", "met4")
            top.box("met4", rect(x - TRACK / 2, above, x + TRACK / 2, island.bottom + 0.5))
            return x
    raise RuntimeError("vcas finds no way across the vbn track into CDC")


def strap(top, layer, x0, x1, y, width=0.8):
    return top.box(layer, rect(x0, y - width / 2, x1, y + width / 2))


def vias(top, cut, area):
    """A cut array in area, inset by the larger enclosure of the cut."""
    size, space, below, above = top.kit.cut_rules[cut]
    inset = max(below, above)
    top.cuts(cut, area.enlarged(-inset, -inset), size, space)


def needed(kit):
    """The sizes that the layout draws: DRAWN, with the diodes' sizes as the kit's diodes take them, and the names
    in BIAS, in order and each once."""
    names = []
    for name in DRAWN:
        names += [f"esd_{parameter}" for parameter in kit.diode_parameters] if name == "esd" else [name]
    for _, _, *values, _, _, _ in BIAS:
        names += [value for value in values if value is not None and value.isidentifier()]
    return [name for name in dict.fromkeys(names) if name not in DEFAULTS]


def build(kit_name, sizes_path):
    kit = importlib.import_module(kit_name)
    sizes = DEFAULTS | sizes_file.read(sizes_path)
    missing = [name for name in needed(kit) if name not in sizes]
    if missing:
        raise sizes_file.SizesError(f"{sizes_path} sets no {', '.join(missing)}")
    if round(sizes["m1_nf"]) != round(sizes["m2_nf"]) or abs(sizes["m1_wf"] - sizes["m2_wf"]) > 1e-9:
        raise ValueError("rf_pair stacks M2 on M1 finger by finger, so m1_nf, m2_nf and m1_wf, m2_wf must agree")
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, kit, f"lna_{kit_name}")
    router = Router(top)

    # pads and necks
    neck = (max(NECK[0], kit.pad_exit), NECK[1]) if "dfpad" in kit.layers else NECK
    ls = top.place(draw.pad(layout, kit, "pad_ls", PAD, *neck, PAD - neck[1] / 2 - 2.0), 0, 0)
    rfin = top.place(draw.pad(layout, kit, "pad_rfin", PAD, *neck, neck[1] / 2 + 2.0), 0, PAD + PAD_GAP)
    top.label(kit.metals[-1], "LS", PAD / 2, PAD / 2)
    top.label(kit.metals[-1], "RFIN", PAD / 2, PAD + PAD_GAP + PAD / 2)
    ls_neck, rfin_neck = ls["neck"].box, rfin["neck"].box
    # the pad draws the neck's top two metals, and the rest comes down to met3 here
    lowest = kit.metals[-3]
    for neck in (ls_neck, rfin_neck):
        vias(top, kit.cuts[lowest], neck)
        top.stack(neck, "met3", lowest)
    ls_bus = (ls_neck.top - BUS, ls_neck.top)
    rfin_bus = (rfin_neck.bottom, rfin_neck.bottom + BUS)

    # esd diodes in their rings
    diode = [sizes[f"esd_{parameter}"] for parameter in kit.diode_parameters]
    if kit.diode_parameters == ("area", "perim"):
        area, perimeter = diode
    else:
        area, perimeter = diode[0] * diode[1], 2 * (diode[0] + diode[1])
    diodes = {}
    for name, kind in (("xdn", "n"), ("xdp", "p"), ("xdsn", "n"), ("xdsp", "p")):
        canvas = draw.diode_strip(layout, kit, name, kind, area, perimeter, "met3")
        draw.enclose(canvas, "substrate" if kind == "n" else "nwell", 0.3)
        diodes[name] = canvas
    vss_spine = (ls_neck.left + 1.0, ls_neck.left + 1.0 + SPINE)
    placed = {}
    start = vss_spine[1] + 1.5
    if "dfpad" in kit.layers:
        start = max(start, top.snap_up(ls["opening"].box.right + kit.pad_to_diff + 0.5))
    for names, high in ((("xdn", "xdp"), True), (("xdsn", "xdsp"), False)):
        x = start
        for name in names:
            box = diodes[name].bounds()
            bottom = rfin_bus[1] + 1.0 if high else ls_bus[0] - 1.0 - box.height()
            placed[name] = top.place_box(diodes[name], x, bottom)
            x = placed[name]["ring"].box.right + (kit.nwell_past_ntap if name.endswith("p") else 0) + 1.2
    vdd_spine = (x, x + SPINE)
    for name, bus in (("xdn", rfin_bus), ("xdp", rfin_bus), ("xdsn", ls_bus), ("xdsp", ls_bus)):
        strip = placed[name]["strip"].box
        top.box("met3", rect(strip.left, bus[0], strip.right, strip.bottom) if bus is rfin_bus else rect(strip.left, strip.top, strip.right, bus[1]))
    for name, spine, side in (("xdn", vss_spine, "ring_left"), ("xdsn", vss_spine, "ring_left"),
                              ("xdp", vdd_spine, "ring_right"), ("xdsp", vdd_spine, "ring_right")):
        ring = placed[name][side].box
        y = ring.center().y
        strap(top, "met1", min(spine[0], ring.left), max(spine[1], ring.right), y)
        vias(top, "via1", rect(spine[0], y - 0.4, spine[1], y + 0.4))

    # rf row
    middle = (ls_bus[1] + rfin_bus[0]) / 2
    cex_canvas = capacitor(layout, kit, "cex", sizes["cex_w"], sizes["cex_l"], "top")
    pair_canvas = draw.rf_pair(layout, kit, "rf_pair", round(sizes["m1_nf"]), sizes["m1_wf"], sizes["m1_l"], sizes["m2_l"],
                               contacted=contacted(kit, 0.30))
    draw.enclose(pair_canvas, "substrate", 0.4)
    box = pair_canvas.bounds()
    pair = top.place_box(pair_canvas, vdd_spine[1] + CLEAR + cex_canvas.bounds().width() + 2.5, middle - box.height() / 2)
    source, drain = pair["source"].box, pair["drain"].box
    gate1, gate2 = pair["gate1"].box, pair["gate2"].box
    gate_bus = (pair["ring"].box.top + 0.6, pair["ring"].box.top + 0.6 + 1.0)
    if gate_bus[1] > rfin_bus[0] - 0.4:
        raise RuntimeError("the rf pair is too tall for the gap between the pads")
    box = cex_canvas.bounds()
    cex = top.place_box(cex_canvas, vdd_spine[1] + CLEAR, (pair["ring"].box.bottom + gate_bus[0]) / 2 - box.height() / 2)
    plate, capm = cex["bottom"].box, cex["top"].box
    top.box("met3", rect(plate.left, ls_bus[0], plate.right, plate.bottom))
    top.box("met4", rect(capm.left, capm.top, capm.right, gate_bus[1]))
    router.obstacle(plate, "LS", plate_space(kit))

    # LS to the source band
    # met4 and met5 planes run from the pad under the pair and up over the source band, so that no via stack or
    # narrow wire sits in the source current
    top.box("met3", rect(ls_neck.left, ls_bus[0], plate.right, ls_bus[1]))
    router.obstacle(rect(ls_neck.left, ls_bus[0], plate.right, ls_bus[1]), "LS")
    wide = wide_space(kit, "met4")
    if drain.bottom - source.top >= wide:
        below = rect(ls_neck.left, ls_bus[0], source.right, min(capm.bottom - wide, source.top))
        top.box("met4", below)
        top.box("met4", rect(source.left, ls_bus[0], source.right, source.top))
        ls_plane = top.box("met5", rect(ls_neck.left, ls_bus[0], source.right, below.top))
    else:
        # the drain band lies within the wide space of a plane that takes in the source band, so the met4 plane
        # stops short of the band, and the met5 plane reaches over it and takes it through via4
        below = rect(ls_neck.left, ls_bus[0], source.right, min(capm.bottom, source.bottom) - wide)
        top.box("met4", below)
        ls_plane = top.box("met5", below)
        top.box("met5", rect(source.left, below.top, source.right, source.top))
        vias(top, "via4", source)
    vias(top, "via3", rect(ls_neck.right + 0.2, ls_bus[0], plate.right, ls_bus[1]))
    # where Cex's bottom plate is met5, it has cuts of its own
    reach = min(below.top, plate.bottom - kit.cut_rules["via4"][1]) if raised(kit) else below.top
    vias(top, "via4", rect(ls_neck.right + 0.5, ls_bus[0], source.right, reach))

    # gate bus
    landing = top.stack(rect(gate1.left, gate1.bottom, gate1.left + LANDING, gate1.top), "met1", "met4")
    top.box("met4", rect(landing.left, landing.bottom, landing.left + STRIPE, gate_bus[1]))
    top.box("met4", rect(capm.left, gate_bus[0], landing.left + STRIPE, gate_bus[1]))
    router.obstacle(landing, "gate")

    # pair ring to the VSS spine
    ring = pair["ring_left"].box
    y = ring.center().y
    strap(top, "met1", vss_spine[0], ring.right, y)
    vias(top, "via1", rect(vss_spine[0], y - 0.4, vss_spine[1], y + 0.4))

    # RL on the drain band
    # the drain crosses the G1 riser on met4 alone, the metal farthest from it
    rl_canvas = draw.poly_resistor(layout, kit, "rl", sizes["rl_w"], sizes["rl_l"])
    head = rl_canvas.pins["top"].box
    rl = top.place(rl_canvas, pair["ring"].box.right + CLEAR - rl_canvas.bounds().left, drain.center().y - head.center().y)
    head = rl["top"].box
    top.box("met4", rect(drain.right, drain.bottom, head.right, drain.top))
    top.stack(head, "met1", "met4")

    # past the risers the drain widens, on met3 as well
    past = rect(gate2.right + 0.3, head.bottom - 1.0, head.right, head.top + 1.0)
    top.box("met4", rect(gate2.right, past.bottom, past.right, past.top))
    top.box("met3", past)
    vias(top, "via3", rect(past.left, past.bottom, head.left - 0.3, past.top))
    router.obstacle(past, "RFOUT")
    rfout = head

    # RP, Cc and RG
    rp_canvas = draw.poly_resistor(layout, kit, "rp", sizes["rp_w"], sizes["rp_l"])
    rp = top.place_box(rp_canvas, vdd_spine[1] + CLEAR, rfin_bus[1] + 0.6)
    bottom = rp["bottom"].box
    x, y = bottom.center().x, bottom.center().y
    top.stack(square(x, y), "met1", "met3")
    top.box("met3", rect(x - STUB / 2, rfin_bus[0], x + STUB / 2, y + STUB / 2))
    head = rp["top"].box
    y = head.center().y
    spine_top = y + 0.4
    strap(top, "met1", vss_spine[0], head.right, y)
    vias(top, "via1", rect(vss_spine[0], y - 0.4, vss_spine[1], y + 0.4))
    top.box("met2", rect(vss_spine[0], 0, vss_spine[1], spine_top))
    top.box("met2", rect(vdd_spine[0], 0, vdd_spine[1], max(placed["xdp"]["ring"].box.top, placed["xdsp"]["ring"].box.top)))

    cc_canvas = capacitor(layout, kit, "cc", sizes["cc_w"], sizes["cc_l"], "bottom")
    cc = top.place_box(cc_canvas, rp["bounds"].box.right + 2.0, rfin_bus[0])
    plate, capm = cc["bottom"].box, cc["top"].box
    router.obstacle(plate, "RFIN", plate_space(kit))
    top.box("met3", rect(rfin_neck.left, rfin_bus[0], plate.left, rfin_bus[1]))
    router.obstacle(rect(rfin_neck.left, rfin_bus[0], plate.left, rp["bottom"].box.top), "RFIN")

    # stripes from Cc's top plate down to the upper G1 strap
    low = max(landing.right + 1.0, capm.left) + LANDING / 2
    high = min(gate1.right, capm.right) - LANDING / 2
    count = max(1, round((high - low) / STRIPE_PITCH) + 1)
    feeds = []
    for index in range(count):
        x = top.snap(low + index * (high - low) / max(1, count - 1))
        cuts = {}
        top.stack(rect(x - LANDING / 2, gate1.bottom, x + LANDING / 2, gate1.top), "met1", "met4", cuts)
        top.box("met4", rect(x - STRIPE / 2, gate1.bottom, x + STRIPE / 2, capm.bottom + 0.5))
        feeds.append({"x": round(x - (gate1.left - pair_canvas.pins["gate1"].box.left), 4), "row": "upper",
                      "cuts": cuts, "stripe": {"layer": "met4", "length": round(capm.bottom - gate1.center().y, 4),
                                               "width": STRIPE}})
    top.record["gate"] = dict(pair_canvas.record["gate"], feeds=feeds)

    rg_canvas = draw.poly_resistor(layout, kit, "rg", sizes["rg_w"], sizes["rg_l"])
    rg = top.place_box(rg_canvas, plate.right + 2.0, capm.bottom)
    hook(top, rg["bottom"].box, capm)
    for end, net in (("bottom", "gate"), ("top", "vbn")):
        router.obstacle(square(rg[end].box.center().x, rg[end].box.center().y), net)

    # bias cell under the LS bus
    # G2 comes down to the vcas track through the tracks of the cell, so the cell's own routes stay out of its way;
    # where a pin of the cell lies under G2 and has no other way up, the cell moves right
    for step in range(SHIFTS):
        left = vdd_spine[1] + CLEAR + step * SHIFT
        bias = Canvas(layout, kit, "bias")
        bias_router = Router(bias)
        keep = [("vcas", gate2.left - left, gate2.right - left)]
        try:
            ring = bias_cell(bias, bias_router, kit, sizes, ["vcas", "vbn"], keep)
            break
        except RuntimeError:
            layout.prune_cell(bias.cell.cell_index(), -1)
            if step == SHIFTS - 1:
                raise
    highest = max(track["y"] for track in bias_router.tracks.values())
    dx = top.snap(left - ring.left)
    dy = top.snap(min(ls_bus[0], pair["ring"].box.bottom, rl["bottom"].box.bottom) - 1.5 - highest)
    top.place(bias, dx, dy)
    shifted(router, bias_router, dx, dy)
    ring = ring.moved(dx, dy)
    tracks_top = highest + dy + TRACK / 2
    if ring.bottom < REACH:
        raise RuntimeError("the bias cell leaves no room for the VSS plate under it")

    # CDC beside RL, with room between them for the vbn riser; CDN above it shares its VSS plate
    # through a met3 bridge, since the kit wants bottom plates of different capacitors 1.2 um apart
    cdn_canvas = capacitor(layout, kit, "cdn", sizes["cdec_w"], sizes["cdec_l"], "bottom")
    cdc_canvas = capacitor(layout, kit, "cdc", sizes["cdec_w"], sizes["cdec_l"], "bottom")
    cdc = top.place_box(cdc_canvas, rl["bounds"].box.right + RISER_ROOM, tracks_top + kit.capm_to_met3)
    plate = cdc["bottom"].box
    gap = plate_gap(kit)
    # a wide pair takes CDC so far right that CDN follows it
    left = max(rg["bounds"].box.right + 2.0, plate.left + COLUMN - cdn_canvas.bounds().width())
    cdn = top.place_box(cdn_canvas, left, plate.top + gap)
    shared = (max(plate.left, cdn["bottom"].box.left), min(plate.right, cdn["bottom"].box.right))
    if shared[1] - shared[0] < COLUMN - 1e-6:
        raise RuntimeError("CDN no longer sits over CDC, whose plate brings it VSS")
    top.box("met3", rect(shared[0], plate.top, shared[1], plate.top + gap))
    hook(top, rg["top"].box, cdn["top"].box)
    for cap in (cdn, cdc):
        router.obstacle(cap["bottom"].box, "VSS", plate_space(kit))

    # VSS plate under the bias cell, with a column up the right past the tracks into CDC
    lowest = min(placed[name]["strip"].box.bottom for name in ("xdsn", "xdsp"))
    under_diodes = min(ring.bottom, lowest - wide_space(kit, "met3"))
    # past a wide pair, CDC lies right of the bias cell, and the column moves out to it
    x = max(ring.right + 1.0, plate.right - COLUMN)
    column = rect(x, 0, x + COLUMN, plate.bottom + COLUMN)
    top.box("met3", rect(vss_spine[0], 0, ring.left, under_diodes))
    top.box("met3", rect(ring.left, 0, column.right, ring.bottom))
    top.box("met3", column)
    top.box("met3", rect(min(plate.right - COLUMN, column.left), plate.bottom, column.right, column.top))
    vias(top, "via2", rect(vss_spine[0], 0, vss_spine[1], under_diodes))
    router.obstacle(column, "VSS", wide_space(kit, "met3"))
    x = top.snap(column.center().x)
    top.stack(square(x, router.tracks["above_VSS"]["y"]), "met3", "met4")
    router.extend("above_VSS", x)

    # VDD plate in met5 over the bias cell and RL, clear of the LS plane
    # it stops short of CDC, whose top plate it would couple to VDD
    top.box("met5", rect(vdd_spine[0], 0, column.right, min(tracks_top, ls_plane.bottom - kit.met5_space)))
    # a bottom plate on met5 is VSS
    apart = kit.met5_space if kit.capm_plates[0] == "met5" else 0.0
    top.box("met5", rect(max(rl["bounds"].box.left - 0.5, ls_plane.right + kit.met5_space), ring.bottom,
                         plate.left - apart, rl["bounds"].box.top))

    # RD up the right of the VSS column, its VDD end on the met5 plate
    # RD damps CDV against the supply wires, so CDV's top plate reaches VDD only through it
    wide = wide_space(kit, "met3")
    rd_canvas = draw.poly_resistor(layout, kit, "rd", sizes["rd_w"], sizes["rd_l"])
    rd = top.place_box(rd_canvas, column.right + wide, 0, turns=3)
    vdd_end, vdv_end = rd["bottom"].box, rd["top"].box
    top.stack(vdd_end, "met1", "met5")
    top.box("met5", rect(column.right, vdd_end.bottom, vdd_end.right, vdd_end.top))
    top.stack(vdv_end, "met1", "met4")
    for end, net in ((vdd_end, "VDD"), (vdv_end, "vdv")):
        router.obstacle(end, net, wide)
    bridge = rd["bounds"].box.top + wide
    if bridge > column.top - COLUMN:
        raise RuntimeError("RD is too long for the VSS column to reach past it into CDV")

    # CDV beyond RD, its plate joined to the column above RD
    cdv_canvas = capacitor(layout, kit, "cdv", sizes["cdv_w"], sizes["cdv_l"], "left")
    inset = cdv_canvas.pins["top"].box.left - cdv_canvas.bounds().left
    cdv = top.place_box(cdv_canvas, vdv_end.right + kit.capm_to_met3 - inset, 0)
    top.box("met4", rect(vdv_end.left, vdv_end.bottom, cdv["top"].box.left + 1.0, vdv_end.top))
    top.box("met3", rect(column.right, bridge, cdv["bottom"].box.left, column.top))
    router.obstacle(cdv["bottom"].box, "VSS", plate_space(kit))

    # RL's VDD end and the VDD spine up to the plate
    head = rl["bottom"].box
    top.stack(head, "met1", "met4")
    vias(top, "via4", head)
    router.obstacle(head, "VDD")
    joint = rect(vdd_spine[0], ring.bottom + 1.0, vdd_spine[1], ring.bottom + 3.0)
    top.stack(joint, "met2", "met4")
    vias(top, "via4", joint)

    # pair ring and G2 riser
    router.to_track("VSS", pair["ring_bottom"], "above_VSS")
    riser = Pin("met1", rect(gate2.left, gate2.bottom, gate2.right, drain.bottom - 0.4))
    router.to_track("vcas", riser, "above_vcas")

    # vbn up between RL and CDC into CDN, vcas straight up into CDC
    vbn, vcas = router.tracks["above_vbn"], router.tracks["above_vcas"]
    x_vbn = top.snap((head.right + cdc["top"].box.left) / 2)
    router.extend("above_vbn", x_vbn)
    top.box("met4", rect(x_vbn - TRACK / 2, vbn["y"], x_vbn + TRACK / 2, cdn["top"].box.bottom + 0.5))
    x_vcas = top.snap(cdc["top"].box.right - 1.0 - TRACK / 2)
    if vbn["low"] - PITCH < x_vcas < vbn["high"] + PITCH:
        x_vcas = hop(top, router, cdc["top"].box, vcas["y"], vbn["y"])
    else:
        top.box("met4", rect(x_vcas - TRACK / 2, vcas["y"], x_vcas + TRACK / 2, cdc["top"].box.bottom + 0.5))
    router.extend("above_vcas", x_vcas)

    router.draw_tracks()

    # ports
    right = top.bounds().right
    rfout = top.box("met2", rect(rfout.left, rfout.bottom, right, rfout.top))
    pin = rect(right - 1.0, rfout.bottom, right, rfout.top)
    top.pin_shape("met2", pin)
    top.label("met2", "RFOUT", pin.center().x, pin.center().y)
    for net, metal, pin in (("VSS", "met3", rect(vss_spine[0], 0, vss_spine[0] + PORT, 1.0)),
                            ("VDD", "met5", rect(vdd_spine[0], 0, vdd_spine[0] + PORT, 1.0))):
        top.pin_shape(metal, pin)
        top.label(metal, net, pin.center().x, pin.center().y)
    if hasattr(kit, "slit_free"):
        holes(top)
    return layout, top


def holes(top):
    """Flatten the block and cut a grid of holes in each metal wherever a slit_free square would fit in it. A
    hole keeps HOLE of metal round it and clear of the cuts below and above, the labels and the MiM, and moves by
    up to HOLE_SHIFT of its widths off the grid to find such a place; the grid is fine enough that every square
    then holds a hole."""
    kit, layout, cell = top.kit, top.layout, top.cell
    cell.flatten(-1, True)
    unit = layout.dbu

    def region(layer):
        if layer not in kit.layers:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(top.index(layer))).merged()

    def span(value):
        return round(value / unit)

    spared = region("dfpad") + region("diode")
    plates = region("capm").sized(span(kit.plate_past_capm + HOLE))
    labels = db.Region()
    for metal in kit.metals:
        texts = cell.shapes(layout.layer(kit.layers[metal][0], kit.label_datatype))
        for text in texts.each():
            point = text.text.trans.disp
            labels.insert(db.Box(point.x - span(HOLE), point.y - span(HOLE), point.x + span(HOLE), point.y + span(HOLE)))
    half = span(kit.slit_free / 2) - 1
    side, pitch = span(HOLE), span(HOLE_PITCH)
    for index, metal in enumerate(kit.metals):
        drawn = region(metal)
        exempt = spared + plates if metal in kit.capm_plates else spared
        wide = (drawn - exempt).sized(-half).sized(half)
        if wide.is_empty():
            continue
        keep = labels + region(kit.cuts[kit.metals[index - 1]] if index else "licon").sized(span(0.3))
        if metal in kit.cuts:
            keep += region(kit.cuts[metal]).sized(span(0.3))
        inner = drawn.sized(-side)
        box = wide.bbox()
        steps = sorted(((dx, dy) for dx in range(-HOLE_SHIFT, HOLE_SHIFT + 1) for dy in range(-HOLE_SHIFT, HOLE_SHIFT + 1)),
                       key=lambda step: abs(step[0]) + abs(step[1]))
        cut = db.Region()
        for x in range(box.left + pitch // 2, box.right, pitch):
            for y in range(box.bottom + pitch // 2, box.top, pitch):
                for dx, dy in steps:
                    left, bottom = x + dx * side - side // 2, y + dy * side - side // 2
                    hole = db.Region(db.Box(left, bottom, left + side, bottom + side))
                    if ((hole - wide).is_empty() and (hole - inner).is_empty() and (hole & keep).is_empty()
                            and (hole & exempt).is_empty()):
                        cut += hole
                        break
        left = drawn - cut
        if not (left - exempt).sized(-half).sized(half).is_empty():
            raise RuntimeError(f"{metal} holds a {kit.slit_free} um square that no hole can break")
        cell.shapes(top.index(metal)).clear()
        cell.shapes(top.index(metal)).insert(left)


def gate_record(kit_name, sizes_path):
    """The drawn path from Cc's top plate to M1's gates, as rf_pair and the stripes record it."""
    return build(kit_name, sizes_path)[1].record["gate"]


def kits():
    """The kits that kouzin knows and layout/ holds a table for."""
    return sorted(name for name in spice.kits if (here / f"{name}.py").is_file())


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="layout/lna.py", description="Draw the LNA block of a kit as GDS.")
    parser.add_argument("kit", metavar="KIT", help="kit name, e.g. sky130")
    parser.add_argument("--sizes", type=Path, help="sizes file (default: sizes/KIT.spice)")
    parser.add_argument("--output", type=Path, help="GDS to write (default: build/gds/lna_KIT.gds)")
    options = parser.parse_args(arguments)
    kit_name = options.kit
    sizes_path = options.sizes or root / "sizes" / f"{kit_name}.spice"
    out = options.output or root / "build" / "gds" / f"lna_{kit_name}.gds"

    def fail(message):
        print(f"lna.py: error: {message}", file=sys.stderr)
        return 1

    if kit_name not in kits():
        return fail(f"no kit {kit_name!r}: layout/ has a table for {', '.join(kits())}")
    try:
        layout, top = build(kit_name, sizes_path)
    except sizes_file.SizesError as error:
        return fail(str(error))
    except (ValueError, RuntimeError) as error:
        return fail(f"cannot draw lna_{kit_name} from {sizes_path}: {error}")
    try:
        draw.write_gds(layout, out)
    except OSError as error:
        return fail(f"cannot write {out}: {output.reason(error, out)}")
    except RuntimeError as error:
        return fail(f"cannot write {out}: {error}")
    box = top.bounds()
    print(f"wrote {out}: {top.cell.name}, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
