import math
from dataclasses import dataclass

import klayout.db as db

from kouzin import output


@dataclass
class Pin:
    layer: str
    box: db.DBox

    def transformed(self, move):
        return Pin(self.layer, self.box.transformed(move))


def rect(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def has_local_interconnect(kit):
    """sky130 lands licon on li and joins li to met1 through mcon; on a kit without li, licon lands on met1."""
    return "li" in kit.layers


def implant(canvas, kind, area, in_well=False):
    """The implant of an n (kind 'n') or p diffusion over area, grown by the kit's enclosure. A kit that makes
    one implant wherever the other is missing draws nothing for it."""
    kit = canvas.kit
    layer = "nimplant" if kind == "n" else "pimplant"
    if layer not in kit.layers:
        return None
    enclosure = kit.implant_enclosure_in_well if in_well else kit.implant_enclosure
    return canvas.box(layer, area.enlarged(enclosure, enclosure))


class Canvas:
    """One cell, drawn in um on the kit's grid, with its named pins."""

    def __init__(self, layout, kit, name):
        self.layout, self.kit = layout, kit
        self.cell = layout.create_cell(name)
        self.pins = {}
        self.record = {}

    def snap(self, value):
        return round(round(value / self.kit.grid) * self.kit.grid, 4)

    def snap_down(self, value):
        return round(math.floor(value / self.kit.grid + 1e-6) * self.kit.grid, 4)

    def snap_up(self, value):
        return round(math.ceil(value / self.kit.grid - 1e-6) * self.kit.grid, 4)

    def index(self, layer):
        return self.layout.layer(*self.kit.layers[layer])

    def box(self, layer, area):
        area = db.DBox(self.snap(area.left), self.snap(area.bottom), self.snap(area.right), self.snap(area.top))
        self.cell.shapes(self.index(layer)).insert(area)
        return area

    def cuts(self, cut, area, size=None, space=None):
        """Fill area with an array of cuts, centred; area is where the cuts may lie."""
        if size is None:
            size, space = (self.kit.licon, self.kit.licon_space) if cut == "licon" else self.kit.cut_rules[cut][:2]
        size_x, size_y = size if isinstance(size, tuple) else (size, size)
        space_x, space_y = space if isinstance(space, tuple) else (space, space)
        area = db.DBox(self.snap_up(area.left), self.snap_up(area.bottom), area.right, area.top)
        if area.width() < size_x - 1e-6 or area.height() < size_y - 1e-6:
            raise ValueError(f"no room for {cut} in {area}")
        count_x = int((area.width() + space_x + 1e-6) // (size_x + space_x))
        count_y = int((area.height() + space_y + 1e-6) // (size_y + space_y))
        left = area.left + self.snap_down((area.width() - count_x * size_x - (count_x - 1) * space_x) / 2)
        bottom = area.bottom + self.snap_down((area.height() - count_y * size_y - (count_y - 1) * space_y) / 2)
        for column in range(count_x):
            for row in range(count_y):
                x, y = left + column * (size_x + space_x), bottom + row * (size_y + space_y)
                self.box(cut, rect(x, y, x + size_x, y + size_y))
        return count_x * count_y

    def stack(self, area, bottom, top, counts=None):
        """The metals from bottom to top over area, joined by full arrays of cuts. counts, a dict, gets the
        number of cuts of each layer."""
        names = self.kit.metals[self.kit.metals.index(bottom):self.kit.metals.index(top) + 1]
        if not names:
            raise ValueError(f"a stack from {bottom} up to {top} goes down")
        for name in names:
            if min(area.width(), area.height()) < self.kit.metal_width[name] - 1e-9:
                raise ValueError(f"{name} over {area} is under its least width {self.kit.metal_width[name]}")
        for name in names:
            self.box(name, area)
        for lower in names[:-1]:
            cut = self.kit.cuts[lower]
            size, space, below, above = self.kit.cut_rules[cut]
            inset = max(below, above)
            count = self.cuts(cut, area.enlarged(-inset, -inset), size, space)
            if counts is not None:
                counts[cut] = count
        return area

    def label(self, metal, text, x, y):
        number = self.kit.layers[metal][0]
        self.cell.shapes(self.layout.layer(number, self.kit.label_datatype)).insert(db.DText(text, self.snap(x), self.snap(y)))

    def pin_shape(self, metal, area):
        number = self.kit.layers[metal][0]
        self.cell.shapes(self.layout.layer(number, self.kit.pin_datatype)).insert(area)

    def bounds(self):
        return self.cell.dbbox()

    def place(self, child, x, y, turns=0):
        """Place child with its origin at (x, y), turned anticlockwise by turns quarter turns; returns its pins
        moved there, and its box as 'bounds'."""
        x, y = self.snap(x), self.snap(y)
        move = db.DTrans(turns % 4, False, x, y)
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), move))
        pins = {name: pin.transformed(move) for name, pin in child.pins.items()}
        pins["bounds"] = Pin(None, child.bounds().transformed(move))
        return pins

    def place_box(self, child, x, y, turns=0):
        """Place child, turned by turns quarter turns, so that its bounding box starts at (x, y)."""
        box = child.bounds().transformed(db.DTrans(turns % 4, False, 0, 0))
        return self.place(child, x - box.left, y - box.bottom, turns)


def implant_ring(canvas, layer, inner, outer):
    for side in ring_sides(inner, outer):
        canvas.box(layer, side)


def ring_sides(inner, outer):
    return [rect(outer.left, outer.bottom, outer.right, inner.bottom),
            rect(outer.left, inner.top, outer.right, outer.top),
            rect(outer.left, inner.bottom, inner.left, inner.top),
            rect(inner.right, inner.bottom, outer.right, inner.top)]


def guard_ring(canvas, kind, inner):
    """A closed tap ring around inner, kind 'substrate' (p tap) or 'nwell' (n tap over a well that fills it).
    Returns its met1: the whole ring and each side."""
    kit = canvas.kit
    end = kit.licon_in_tap_end
    width = kit.licon + 2 * end
    inner = db.DBox(canvas.snap_down(inner.left), canvas.snap_down(inner.bottom), canvas.snap_up(inner.right), canvas.snap_up(inner.top))
    outer = inner.enlarged(width, width)
    sides = ring_sides(inner, outer)
    # the left and right rows stop short of the bottom and top rows by the licon space
    along = max(end, kit.licon_space - end)
    metals = kit.metals[:kit.metals.index("met1") + 1]
    for index, side in enumerate(sides):
        for layer in ("tap", *metals):
            canvas.box(layer, side)
        canvas.cuts("licon", side.enlarged(-end, -end if index < 2 else -along))
        if has_local_interconnect(kit):
            canvas.cuts("mcon", side.enlarged(-end, -end))
    layer = "pimplant" if kind == "substrate" else "nimplant"
    if layer in kit.layers:
        implant_ring(canvas, layer, inner.enlarged(-kit.implant_enclosure, -kit.implant_enclosure),
                     outer.enlarged(kit.implant_enclosure, kit.implant_enclosure))
    if kind == "nwell":
        canvas.box("nwell", outer.enlarged(kit.nwell_past_ntap, kit.nwell_past_ntap))
    names = ["ring_bottom", "ring_top", "ring_left", "ring_right"]
    pins = {name: Pin("met1", side) for name, side in zip(names, sides)}
    pins["ring"] = Pin("met1", outer)
    return pins


def enclose(canvas, kind, margin):
    """A guard ring around everything drawn so far."""
    pins = guard_ring(canvas, kind, canvas.bounds().enlarged(margin, margin))
    canvas.pins.update(pins)
    return pins["ring"].box


def strip_sides(area, perimeter):
    """Width and length of a rectangle with the given area and perimeter."""
    half = perimeter / 2
    if half * half < 4 * area:
        raise ValueError(f"no rectangle has area {area} and perimeter {perimeter}")
    width = (half - math.sqrt(half * half - 4 * area)) / 2
    return width, half - width


def diode_strip(layout, kit, name, kind, area, perimeter, top):
    """diode_pw2nd_05v5 or dantenna (kind 'n'), diode_pd2nw_05v5 or dpantenna (kind 'p'): one contacted strip,
    metal up to top over it. The p strip sits in the well of its ring."""
    canvas = Canvas(layout, kit, name)
    width, length = strip_sides(area, perimeter)
    width, length = canvas.snap(width), canvas.snap(length)
    if abs(width * length / area - 1) > 0.005:
        raise ValueError(f"a {width} x {length} strip misses the diode area {area}")
    strip = rect(0, 0, width, length)
    canvas.box("diff", strip)
    canvas.box("diode", strip)
    implant(canvas, kind, strip, in_well=kind == "p")
    canvas.cuts("licon", strip.enlarged(-kit.licon_in_diff_end, -kit.licon_in_diff_end))
    canvas.stack(strip, kit.metals[0], top)
    canvas.pins["strip"] = Pin(top, strip)
    return canvas


def pad(layout, kit, name, size, neck_width, neck_height, neck_y):
    """A pad on the top metal alone with its opening, and a neck to its right, centred at neck_y, that drops to
    the metal below beside the pad. A kit that marks its pads (dfpad) gets the mark over the pad's metal, and then
    holds the opening and the neck to its pad rules."""
    canvas = Canvas(layout, kit, name)
    top, below = kit.metals[-1], kit.metals[-2]
    plate = rect(0, 0, size, size)
    canvas.box(top, plate)
    opening = canvas.box("pad", plate.enlarged(-kit.pad_metal_past_opening, -kit.pad_metal_past_opening))
    if "dfpad" in kit.layers:
        if opening.width() < kit.pad_opening - 1e-9:
            raise ValueError(f"{name}: the opening of a {size} um pad is under {kit.pad_opening} um")
        if neck_width < kit.pad_exit - 1e-9:
            raise ValueError(f"{name}: a neck of {neck_width} um leaves the pad by less than {kit.pad_exit} um")
        canvas.box("dfpad", plate)
    tab = rect(size, neck_y - neck_height / 2, size + neck_width, neck_y + neck_height / 2)
    canvas.box(top, tab)
    canvas.stack(tab, below, top)
    canvas.pins["pad"] = Pin(top, plate)
    canvas.pins["opening"] = Pin("pad", opening)
    canvas.pins["neck"] = Pin(below, tab)
    return canvas


def mim(layout, kit, name, width, length, margin=0.5):
    """cap_mim_m3_1 or cap_cmim: capm width by length on its bottom plate, and a top plate as large as the capm
    joined to it by the kit's cut over the capm."""
    canvas = Canvas(layout, kit, name)
    bottom, top = kit.capm_plates
    least = max(kit.capm_width, kit.metal_width[top])
    if min(width, length) < least:
        raise ValueError(f"{name}: capm {width} x {length} is under {least}")
    capm = rect(0, 0, width, length)
    canvas.box("capm", capm)
    plate = canvas.box(bottom, capm.enlarged(max(margin, kit.plate_past_capm), max(margin, kit.plate_past_capm)))
    size, space, _, above = kit.cut_rules[kit.capm_via]
    inset = max(kit.capm_past_via, above)
    canvas.cuts(kit.capm_via, capm.enlarged(-inset, -inset), size, space)
    canvas.box(top, capm)
    canvas.pins["top"] = Pin(top, capm)
    canvas.pins["bottom"] = Pin(bottom, plate)
    return canvas


def poly_resistor(layout, kit, name, width, length):
    """res_high_po or rppd: body marker width by length along y, a contact head at each end, met1 on the heads.
    Magic reports the marker's length as l."""
    canvas = Canvas(layout, kit, name)
    if width < kit.resistor_width:
        raise ValueError(f"{name}: width {width} is under {kit.resistor_width}")
    if length < kit.resistor_length:
        raise ValueError(f"{name}: length {length} is under {kit.resistor_length}")
    if kit.resistor_model == "rppd":
        return rppd(canvas, width, length)
    body = rect(0, 0, width, length)
    head = kit.resistor_head
    poly = rect(0, -head, width, length + head)
    canvas.box("poly", poly)
    canvas.box("poly_resistor", body)
    canvas.box("pimplant", poly.enlarged(kit.resistor_pimplant_past_poly, kit.resistor_pimplant_past_poly))
    canvas.box("npc", poly.enlarged(kit.resistor_npc_past_poly, kit.resistor_npc_past_poly))
    implant = poly.enlarged(kit.resistor_implant_past_poly, kit.resistor_implant_past_poly)
    if implant.width() < kit.resistor_implant_width:
        grow = canvas.snap_up((kit.resistor_implant_width - implant.width()) / 2)
        implant = implant.enlarged(grow, 0)
    canvas.box("resistor_implant", implant)
    border = kit.resistor_slot_border
    for end, heads in (("bottom", rect(0, -head, width, 0)), ("top", rect(0, length, width, length + head))):
        slots = rect(border, heads.bottom if end == "top" else heads.bottom + border, width - border,
                     heads.top - border if end == "top" else heads.top)
        canvas.cuts("licon", slots, kit.resistor_slot, (kit.resistor_slot_space, kit.resistor_slot_space))
        canvas.box("li", heads)
        inset = kit.cut_rules["mcon"][3]
        canvas.cuts("mcon", heads.enlarged(-inset, -inset))
        canvas.box("met1", heads)
        canvas.pins[end] = Pin("met1", heads)
    return canvas


def rppd(canvas, width, length):
    """The body is GatPoly under SalBlock, EXTBlock and pSD; each head holds one row of contacts, which must lie
    at exactly the SalBlock's distance."""
    kit = canvas.kit
    head = kit.salblock_to_licon + kit.licon + kit.licon_in_poly
    body = rect(0, 0, width, length)
    poly = rect(0, -head, width, length + head)
    canvas.box("poly", poly)
    canvas.box("poly_resistor", body)
    canvas.box("salblock", body.enlarged(kit.salblock_past_poly, 0))
    canvas.box("pimplant", poly.enlarged(kit.resistor_pimplant_past_poly, kit.resistor_pimplant_past_poly))
    canvas.box("extblock", poly.enlarged(kit.extblock_past_poly, kit.extblock_past_poly))
    near, far = kit.salblock_to_licon, kit.salblock_to_licon + kit.licon
    for end, heads, row in (("bottom", rect(0, -head, width, 0), (-far, -near)),
                            ("top", rect(0, length, width, length + head), (length + near, length + far))):
        canvas.cuts("licon", rect(kit.licon_in_poly, row[0], width - kit.licon_in_poly, row[1]))
        canvas.box("met1", heads)
        canvas.pins[end] = Pin("met1", heads)
    return canvas


def stack_pieces(canvas, area, bottom, top, piece=2.0, gap=1.0):
    """The metals from bottom to top over area, joined by cut arrays in pieces along its longer side.
    Magic takes a whole array as one contact tied to one point, so a long strap must be cut up for its layers to
    extract in parallel."""
    kit = canvas.kit
    names = kit.metals[kit.metals.index(bottom):kit.metals.index(top) + 1]
    for name in names:
        canvas.box(name, area)
    along = area.width() >= area.height()
    length = area.width() if along else area.height()
    count = max(1, int((length + gap) // (piece + gap)))
    step = (length + gap) / count
    for lower in names[:-1]:
        cut = kit.cuts[lower]
        size, space, below, above = kit.cut_rules[cut]
        inset = max(below, above)
        for index in range(count):
            low, high = index * step, index * step + step - gap
            part = (rect(area.left + low, area.bottom, area.left + high, area.top) if along
                    else rect(area.left, area.bottom + low, area.right, area.bottom + high))
            canvas.cuts(cut, part.enlarged(-inset, -inset), size, space)
    return area


def _gate_row(canvas, fingers, pieces, edge, direction, distance, depth=1, start=None, drawn=None):
    """One row of gate contacts beside a diffusion edge: fingers reach the row, pieces join them in it.
    direction is +1 above the edge, -1 below. The row is depth contacts deep, and its pieces begin start from the
    edge (by default at their contacts). Returns the y spans of the met1 strap and of the npc (None on a kit
    without npc), and the x span of the poly. drawn, a list, gets each piece as its x span and its counts of
    licon, and of mcon where the kit has li."""
    kit = canvas.kit
    local = has_local_interconnect(kit)
    contact = (distance, distance + depth * kit.licon + (depth - 1) * kit.licon_space)
    poly = (contact[0] - kit.licon_in_poly if start is None else start, contact[1] + kit.licon_in_poly)
    grow = 0.0
    if local:
        # mcon is pitched wider than licon, so a deeper row lands its mcon on a little more li
        mcon_size, mcon_space = kit.cut_rules["mcon"][:2]
        grow = max(0.0, (depth * mcon_size + (depth - 1) * mcon_space - (contact[1] - contact[0])) / 2)

    def span(low, high):
        return tuple(sorted((edge + direction * low, edge + direction * high)))

    poly_y, contact_y = span(*poly), span(*contact)
    reach = [fingers[0][0], fingers[-1][1]]
    for x0, x1 in fingers:
        canvas.box("poly", rect(x0, edge, x1, edge + direction * poly[1]))
    for x0, x1 in pieces:
        least = kit.licon + 2 * kit.licon_in_poly_end
        if x1 - x0 < least:
            middle = (x0 + x1) / 2
            x0, x1 = canvas.snap_down(middle - least / 2), canvas.snap_up(middle + least / 2)
        canvas.box("poly", rect(x0, poly_y[0], x1, poly_y[1]))
        reach = [min(reach[0], x0), max(reach[1], x1)]
        inside = rect(x0 + kit.licon_in_poly_end, contact_y[0], x1 - kit.licon_in_poly_end, contact_y[1])
        piece = {"span": (x0, x1), "licon": canvas.cuts("licon", inside)}
        if local:
            landing = inside.enlarged(0, grow)
            canvas.box("li", landing.enlarged(kit.li_past_licon, 0))
            piece["mcon"] = canvas.cuts("mcon", landing)
        if drawn is not None:
            drawn.append(piece)
    npc = span(contact[0] - kit.npc_past_licon, contact[1] + kit.npc_past_licon) if "npc" in kit.layers else None
    return span(contact[0] - grow - 0.03, contact[1] + grow + 0.03), npc, reach


def gate_distances(kit, depth=1):
    """Distances from the diffusion edge to the contacts of the near and the far gate row, for a near row depth
    contacts deep. The row's met1 starts 0.03 short of its contacts, and keeps the metal space from column metal
    that reaches the diffusion edge."""
    near = max(kit.poly_licon_to_diff, kit.poly_licon_to_pdiff, kit.metal_space) + 0.03
    far = near + depth * kit.licon + (depth - 1) * kit.licon_space + 2 * kit.licon_in_poly + kit.poly_space
    return round(near, 4), round(far, 4)


def gate_pieces(kit, gates, part):
    """Poly pieces that join each run of neighbouring gates of one part in a gate row, out to the poly space from
    the other part's gates beside them. A run at an end of the row gets a piece as wide as the others."""
    runs, index = [], 0
    while index < len(gates):
        if gates[index][0] != part:
            index += 1
            continue
        end = index
        while end + 1 < len(gates) and gates[end + 1][0] == part:
            end += 1
        left = gates[index - 1][2] + kit.poly_space if index > 0 else None
        right = gates[end + 1][1] - kit.poly_space if end + 1 < len(gates) else None
        runs.append((left, right, gates[index][1], gates[end][2]))
        index = end + 1
    inner = [right - left for left, right, _, _ in runs if left is not None and right is not None]
    wide = max(inner) if inner else 2 * kit.licon + kit.licon_space + 2 * kit.licon_in_poly_end
    pieces = []
    for left, right, x0, x1 in runs:
        if left is None:
            left = (right if right is not None else x1) - wide
        if right is None:
            right = left + wide
        pieces.append((round(min(left, x0), 4), round(max(right, x1), 4)))
    return pieces


def rf_pair(layout, kit, name, fingers, finger_width, length1, length2, contacted=0.30, margin=0.3, strap=0.6, apart=0.7):
    """M1 (input) and M2 (cascode) in one diffusion, S G1 C G2 D G2 C G1 S along x.

    Every region is contacted, so that met2 bands over the fingers can strap S (bottom), D (middle) and C (top);
    S and D are stacked to met4 along their bands. The bands and the column metal stay margin inside the ends of
    the fingers. Above and below, a near row joins the G1 fingers in pieces two contacts deep, under a met1 strap
    of width strap, and a far row, apart from that strap, is one poly bar over all G2. Risers at both ends join
    the two G1 straps, and one on the right the G2 rows. The gate is the node that suffers most from coupling, so
    the bands, the column metal and the G2 row all keep their distance from the G1 straps."""
    canvas = Canvas(layout, kit, name)
    check_fingers(kit, name, contacted, min(length1, length2))
    sequence = [("S", None)]
    for finger in range(fingers):
        if finger % 2 == 0:
            sequence += [("G1", length1), ("C", None), ("G2", length2), ("D", None)]
        else:
            sequence += [("G2", length2), ("C", None), ("G1", length1), ("S", None)]
    columns, gates, x = [], [], 0.0
    for part, length in sequence:
        if length is None:
            columns.append((part, x, x + contacted))
            x += contacted
        else:
            gates.append((part, x, x + length))
            x += length
    width = canvas.snap(x)
    diff = rect(0, 0, width, finger_width)
    canvas.box("diff", diff)
    implant(canvas, "n", diff)
    for _, x0, x1 in gates:
        canvas.box("poly", rect(x0, -kit.poly_endcap, x1, finger_width + kit.poly_endcap))

    # columns and the met2 bands
    # the drain band keeps to the middle, away from the G1 straps
    via_size, _, _, via_inset = kit.cut_rules["via1"]
    least = max(2 * max(kit.cut_rules[cut][2:]) + kit.cut_rules[cut][0] for cut in ("via1", "via2", "via3"))
    cascode_band, band_space = 0.5, 0.4
    if finger_width - 2 * margin - cascode_band - 2 * band_space < 2 * least:
        # narrow fingers: the cascode band holds one row of via1, and the bands keep the wide-metal space
        cascode_band = via_size + 2 * via_inset
        band_space = max(kit.metal_space, kit.wide_metal_space["met2"])
    shared = finger_width - 2 * margin - cascode_band - 2 * band_space
    source_band = canvas.snap_down(shared / 2)
    drain = (margin + source_band + band_space, finger_width - margin - cascode_band - band_space)
    bands = {"S": (margin, margin + source_band), "D": drain, "C": (drain[1] + band_space, finger_width - margin)}
    if min(bands["S"][1] - bands["S"][0], drain[1] - drain[0]) < least:
        raise ValueError(f"fingers of {finger_width} um leave no room for the source and drain bands")
    for net, (low, high) in bands.items():
        stack_pieces(canvas, rect(0, low, width, high), "met2", "met2" if net == "C" else "met4")
    metal_width = 0.26
    local = has_local_interconnect(kit)
    # without li the contacts land on the column metal, and keep within it
    inset = kit.licon_in_diff_end if local else margin + kit.met1_past_licon
    for net, x0, x1 in columns:
        middle = (x0 + x1) / 2
        canvas.cuts("licon", rect(middle - kit.licon / 2, inset, middle + kit.licon / 2, finger_width - inset))
        if local:
            canvas.box("li", rect(middle - kit.licon / 2, -0.02, middle + kit.licon / 2, finger_width + 0.02))
            canvas.cuts("mcon", rect(middle - kit.licon / 2, margin + 0.06, middle + kit.licon / 2, finger_width - margin - 0.06))
        canvas.box("met1", rect(middle - metal_width / 2, margin, middle + metal_width / 2, finger_width - margin))
        low, high = bands[net]
        canvas.cuts("via1", rect(middle - via_size / 2, low + via_inset, middle + via_size / 2, high - via_inset))

    # gate rows, mirrored above and below
    first = [(x0, x1) for gate, x0, x1 in gates if gate == "G1"]
    second = [(x0, x1) for gate, x0, x1 in gates if gate == "G2"]
    pieces = gate_pieces(kit, gates, "G1")
    near, far = gate_distances(kit, depth=2)
    # the risers keep the metal space from the end pieces, which reach past the diffusion
    inner = (min(-0.4, canvas.snap_down(pieces[0][0] - kit.metal_space)),
             max(width + 0.4, canvas.snap_up(pieces[-1][1] + kit.metal_space)))
    left = (inner[0] - 1.0, inner[0])
    right = (inner[1], inner[1] + 0.6)
    riser = (right[1] + 0.3, right[1] + 0.8)
    straps, rows, drawn = {}, {}, {}
    for edge, direction in ((finger_width, 1), (0.0, -1)):
        drawn[direction] = []
        near_metal, near_npc, near_reach = _gate_row(canvas, first, pieces, edge, direction, near, depth=2,
                                                     start=kit.poly_to_diff, drawn=drawn[direction])
        # met1 reaches the diffusion only over the pieces; the strap itself runs further out
        outer = max(abs(y - edge) for y in near_metal)
        spine = (outer - 0.2, outer - 0.2 + strap)
        far = max(far, canvas.snap_up(spine[1] + apart + 0.03))
        far_metal, far_npc, far_reach = _gate_row(canvas, second, [(second[0][0], second[-1][1])], edge, direction, far)
        for x0, x1 in pieces:
            canvas.box("met1", rect(x0, near_metal[0], x1, near_metal[1]))
        low, high = edge + direction * spine[0], edge + direction * spine[1]
        straps[direction] = canvas.box("met1", rect(left[0], low, right[1], high))
        canvas.box("met1", rect(far_reach[0], far_metal[0], riser[1], far_metal[1]))
        if near_npc:
            reach = (min(near_reach[0], far_reach[0]) - 0.1, max(near_reach[1], far_reach[1]) + 0.1)
            canvas.box("npc", rect(reach[0], min(near_npc + far_npc), reach[1], max(near_npc + far_npc)))
        rows[direction] = far_metal

    # G1 risers at both ends, G2 riser on the right
    upper, lower = straps[1], straps[-1]
    for x0, x1 in (left, right):
        stack_pieces(canvas, rect(x0, lower.bottom, x1, upper.top), "met1", "met2")
    canvas.record["gate"] = gate_record(kit, first, finger_width, near, 2, straps, drawn, (left, right))
    gate2 = canvas.box("met1", rect(riser[0], rows[-1][0], riser[1], rows[1][1]))
    canvas.pins["gate1"] = Pin("met1", rect(left[1] + 0.3, upper.bottom, right[0] - 0.3, upper.top))
    canvas.pins["gate2"] = Pin("met1", gate2)
    for net, pin in (("S", "source"), ("C", "cascode"), ("D", "drain")):
        canvas.pins[pin] = Pin("met2" if net == "C" else "met4", rect(0, bands[net][0], width, bands[net][1]))
    return canvas


def gate_record(kit, fingers, finger_width, near, depth, straps, drawn, risers):
    """The drawn path of M1's gate as data. It holds the fingers, and for the row above (upper) and below (lower)
    the poly from the diffusion edge to the contacts depth deep, the pieces with their cuts and fingers, and the
    met1 strap. Then come the met1 and met2 risers that join the two straps at both ends. x is along the straps."""
    span = depth * kit.licon + (depth - 1) * kit.licon_space
    rows = {}
    for direction, name, edge in ((1, "upper", finger_width), (-1, "lower", 0.0)):
        strap = straps[direction]
        pieces = []
        for piece in drawn[direction]:
            x0, x1 = piece["span"]
            inside = [index for index, (left, right) in enumerate(fingers) if x0 <= (left + right) / 2 <= x1]
            pieces.append({"x": round((x0 + x1) / 2, 4), "width": round(x1 - x0, 4), "fingers": inside}
                          | {key: piece[key] for key in ("licon", "mcon") if key in piece})
        rows[name] = {
            "stub": {"layer": "poly", "length": near, "width": round(fingers[0][1] - fingers[0][0], 4)},
            "drop": round(abs(strap.center().y - edge) - near - span / 2, 4),
            "pieces": pieces,
            "strap": {"layer": "met1", "x0": strap.left, "x1": strap.right, "width": round(strap.height(), 4)},
        }
    upper, lower = straps[1], straps[-1]
    return {
        "fingers": {"count": len(fingers), "width": finger_width,
                    "length": round(fingers[0][1] - fingers[0][0], 4),
                    "x": [round((left + right) / 2, 4) for left, right in fingers]},
        "rows": rows,
        "risers": [{"x": round((x0 + x1) / 2, 4), "width": round(x1 - x0, 4),
                    "length": round(upper.center().y - lower.center().y, 4), "layers": ["met1", "met2"]}
                   for x0, x1 in risers],
    }


def least_contacted(kit):
    """The narrowest contacted region between two gates: a contact at its distance from both."""
    return round(max(kit.licon + 2 * kit.licon_to_gate, kit.diff_past_gate), 4)


def check_fingers(kit, name, contacted, length):
    if contacted < least_contacted(kit) - 1e-9:
        raise ValueError(f"{name}: contacted regions of {contacted} um are too narrow")
    if length < kit.poly_width - 1e-9:
        raise ValueError(f"{name}: length {length} is under {kit.poly_width}")


def transistor(layout, kit, name, kind, finger_width, length, fingers, most=None, contacted=0.36, low_vt=False, spread=0.6):
    """nfet (kind 'n') or pfet (kind 'p'): gate contacts in a row above the fingers, sources in met1 and met2 down
    to a met1 bar, drains up through met2 risers to a met2 bar over the gate row as wide as the device. Fingers
    wider than most are folded into equal narrower ones. low_vt covers the diffusion with lvtn, and the source
    metal reaches up to spread over the gates beside it. Wells and taps belong to the group."""
    canvas = Canvas(layout, kit, name)
    check_fingers(kit, name, contacted, length)
    if low_vt and "lvtn" not in kit.layers:
        raise ValueError(f"{name}: the kit has no lvtn for a low-Vt device")
    if most and finger_width > most + 1e-9:
        parts = math.ceil(finger_width / most - 1e-9)
        finger_width, fingers = canvas.snap(finger_width / parts), fingers * parts
    if finger_width < kit.transistor_width - 1e-9:
        raise ValueError(f"{name}: finger width {finger_width} is under {kit.transistor_width}")
    columns, gates, x = [], [], 0.0
    for index in range(fingers + 1):
        columns.append(("S" if index % 2 == 0 else "D", x, x + contacted))
        x += contacted
        if index < fingers:
            gates.append((x, x + length))
            x += length
    width = canvas.snap(x)
    diff = rect(0, 0, width, finger_width)
    canvas.box("diff", diff)
    # a kit may want pSD further past a pfet's gate than past its diffusion (SG13G2's pSD.i)
    if kind == "p" and hasattr(kit, "pimplant_past_gate"):
        past = max(kit.implant_enclosure_in_well, kit.pimplant_past_gate)
        canvas.box("pimplant", diff.enlarged(kit.implant_enclosure_in_well, past))
    else:
        implant(canvas, kind, diff, in_well=kind == "p")
    if low_vt:
        canvas.box("lvtn", diff.enlarged(kit.lvtn_past_gate, kit.lvtn_past_gate))
    for x0, x1 in gates:
        canvas.box("poly", rect(x0, -kit.poly_endcap, x1, finger_width + kit.poly_endcap))

    metal_width, bar = 0.26, 0.5
    via_size, _, _, via_inset = kit.cut_rules["via1"]
    metal_row, npc, reach = _gate_row(canvas, gates, [(gates[0][0], gates[-1][1])], finger_width, 1, gate_distances(kit)[0])
    if npc:
        canvas.box("npc", rect(reach[0] - 0.1, npc[0], reach[1] + 0.1, npc[1]))
    source_bar = (-0.3 - bar, -0.3)
    drain_bar = (metal_row[1] + 0.3, metal_row[1] + 0.3 + bar)
    sources, drains = [], []
    # sources reach over their gates as far as the drain risers allow, and out to the left, but not towards the
    # gate contact on the right
    spread = max(0.0, min(length + contacted - metal_width / 2 - via_size / 2 - via_inset - kit.metal_space, spread))
    for index, (net, x0, x1) in enumerate(columns):
        middle = (x0 + x1) / 2
        canvas.cuts("licon", rect(middle - kit.licon / 2, kit.licon_in_diff_end, middle + kit.licon / 2, finger_width - kit.licon_in_diff_end))
        if has_local_interconnect(kit):
            canvas.box("li", rect(middle - kit.licon / 2, -0.02, middle + kit.licon / 2, finger_width + 0.02))
            canvas.cuts("mcon", rect(middle - kit.licon / 2, 0.06, middle + kit.licon / 2, finger_width - 0.06))
        column = rect(middle - metal_width / 2, 0, middle + metal_width / 2, finger_width)
        if net == "S":
            column = rect(column.left - spread, column.bottom, column.right + (spread if index < fingers else 0), column.top)
            canvas.box("met1", rect(column.left, source_bar[1], column.right, column.top))
            canvas.box("met2", rect(column.left, source_bar[0], column.right, column.top))
            canvas.cuts("via1", rect(column.left + via_inset, via_inset, column.right - via_inset, finger_width - via_inset)
                        if column.width() >= via_size + 2 * via_inset else
                        rect(middle - via_size / 2, via_inset, middle + via_size / 2, finger_width - via_inset))
            sources.append(column)
        else:
            # a short drain column widens to the least area of met1
            grow = max(0.0, canvas.snap_up(kit.met1_area / finger_width) - metal_width) / 2
            canvas.box("met1", column.enlarged(grow, 0))
            top = column.top - via_inset
            canvas.box("via1", rect(middle - via_size / 2, top - via_size, middle + via_size / 2, top))
            canvas.box("met2", rect(middle - via_size / 2 - via_inset, top - via_size - via_inset, middle + via_size / 2 + via_inset, drain_bar[1]))
            drains.append(column)
    source = rect(min(box.left for box in sources), source_bar[0], max(box.right for box in sources), source_bar[1])
    if source.width() < bar:
        source = rect(source.right - bar, source.bottom, source.right, source.top)
    drain = rect(0, drain_bar[0], width, drain_bar[1])
    canvas.box("met1", source)
    canvas.box("met2", drain)
    gate = rect(width + 0.6, finger_width + 0.05, width + 0.6 + bar, finger_width + 0.05 + bar)
    canvas.box("met1", rect(reach[0], metal_row[0], gate.right, metal_row[1]))
    canvas.box("met1", gate)
    canvas.pins["gate"] = Pin("met1", gate)
    canvas.pins["source"] = Pin("met1", source)
    canvas.pins["drain"] = Pin("met2", drain)
    return canvas


def write_gds(layout, out):
    """Write the GDS without timestamps, so that the same sources give the same bytes."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    output.write(out, lambda temporary: layout.write(temporary, options))
