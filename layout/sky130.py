grid = 0.005

# gds layer and datatype
layers = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "pad": (76, 20),
    "nimplant": (93, 44),
    "pimplant": (94, 20),
    "npc": (95, 20),
    "resistor_implant": (86, 20),
    "poly_resistor": (66, 13),
    "diode": (81, 23),
    "capm": (89, 44),
    "lvtn": (125, 44),
}
label_datatype = 5
pin_datatype = 16

# metals from the bottom up, and the cut above each
metals = ["li", "met1", "met2", "met3", "met4", "met5"]
cuts = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

# least width of each metal
metal_width = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

# cut: size, space, enclosure below, enclosure above
# the larger two-edge enclosures, taken on every side
cut_rules = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}

# least area of met1
met1_area = 0.083

# met1 and met2 space
metal_space = 0.14

# least space beside metal over 3 um wide
wide_metal_space = {"met1": 0.28, "met2": 0.28, "met3": 0.4, "met4": 0.4}
met5_space = 1.6

# front end
transistor_width = 0.42
poly_width = 0.15
poly_space = 0.21
poly_to_diff = 0.075
poly_endcap = 0.13
diff_past_gate = 0.25
implant_enclosure = 0.125
implant_enclosure_in_well = 0.125

licon = 0.17
licon_space = 0.17
licon_in_diff_end = 0.06
licon_in_tap_end = 0.12
licon_in_poly = 0.05
licon_in_poly_end = 0.08
licon_to_gate = 0.055
poly_licon_to_diff = 0.19
poly_licon_to_pdiff = 0.235
li_past_licon = 0.08
npc_past_licon = 0.1

nwell_past_ntap = 0.18
ndiff_to_nwell = 0.34

# lvtn: enclosure of the gate, space, and space to another gate across its source and drain
lvtn_past_gate = 0.18
lvtn_space = 0.38
lvtn_to_gate_across = 0.235

# res_high_po
resistor_model = "res_high_po"
resistor_width = 0.35
# the head takes 0.08 um of the marker at each end in Magic, and the rest must be 0.35 um long (P+ poly.1a)
resistor_length = 0.51
resistor_slot = (0.19, 2.0)
resistor_slot_space = 0.52
resistor_slot_border = 0.08
resistor_head = 2.08
resistor_implant_past_poly = 0.2
resistor_implant_width = 1.27
resistor_pimplant_past_poly = 0.11
resistor_npc_past_poly = 0.095
resistor_to_diff = 0.525

# cap_mim_m3_1: bottom and top plate, and the cut from the capm to the top plate
capm_plates = ("met3", "met4")
capm_via = "via3"
capm_width = 1.0
plate_past_capm = 0.14
capm_past_via = 0.14
capm_to_met3 = 1.34

# the diodes' netlist parameters
diode_parameters = ("area", "perim")

# pad opening inside its met5
pad_metal_past_opening = 2.0
