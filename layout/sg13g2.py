grid = 0.005

# gds layer and datatype, under the names that the sky130 table gives the same layers: diff and tap are Activ,
# poly GatPoly, licon Cont, pad Passiv, pimplant pSD, poly_resistor PolyRes, diode Recog.diode and capm MIM.
# nSD is left out: the mask is made wherever Activ has no pSD, and nSD may be drawn only in rhigh (Rhi.b).
layers = {
    "nwell": (31, 0),
    "diff": (1, 0),
    "tap": (1, 0),
    "poly": (5, 0),
    "licon": (6, 0),
    "met1": (8, 0),
    "via1": (19, 0),
    "met2": (10, 0),
    "via2": (29, 0),
    "met3": (30, 0),
    "via3": (49, 0),
    "met4": (50, 0),
    "via4": (66, 0),
    "met5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "pad": (9, 0),
    "dfpad": (41, 0),
    "pimplant": (14, 0),
    "salblock": (28, 0),
    "extblock": (111, 0),
    "poly_resistor": (128, 0),
    "diode": (99, 31),
    "capm": (36, 0),
    "vmim": (129, 0),
}
label_datatype = 25
pin_datatype = 2

# metals from the bottom up, and the cut above each
metals = ["met1", "met2", "met3", "met4", "met5", "topmetal1", "topmetal2"]
cuts = {"met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4", "met5": "topvia1", "topmetal1": "topvia2"}

# least width of each metal (M1.a, Mn.a, TM1.a, TM2.a)
metal_width = {"met1": 0.16, "met2": 0.2, "met3": 0.2, "met4": 0.2, "met5": 0.2, "topmetal1": 1.64, "topmetal2": 2.0}

# cut: size, space, enclosure below, enclosure above
# Via1 to Via4 take the space of arrays over 3 by 3 (V1.b1, Vn.b1) and the endcap enclosures (V1.c1, Mn.c1) on
# every side, so that an array of any shape passes. Vmim takes TopVia1's size, space and TopMetal1 enclosure,
# with the MIM's enclosure below (MIM.d).
cut_rules = {
    "via1": (0.19, 0.29, 0.05, 0.05),
    "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05),
    "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.1, 0.42),
    "topvia2": (0.9, 1.06, 0.5, 0.5),
    "vmim": (0.42, 0.42, 0.36, 0.42),
}

# least area of Metal1 (M1.d)
met1_area = 0.09

# met1 and met2 space, taken beside lines of any width over short runs (M2.e)
metal_space = 0.24

# least space beside a line wider than wide_metal_width over a run above wide_metal_run (M1.e, Mn.e), and
# beside one wider than wider_metal over a run above it (M1.f, Mn.f)
wide_metal_space = {"met1": 0.22, "met2": 0.24, "met3": 0.24, "met4": 0.24, "met5": 0.24}
wide_metal_width = {"met1": 0.3, "met2": 0.39, "met3": 0.39, "met4": 0.39, "met5": 0.39}
wide_metal_run = 1.0
wider_metal = 10.0
wider_metal_space = 0.6

# Metal5 beside the wide planes of a block (Mn.f)
met5_space = 0.6

# metal wider than this both ways needs a slit (Slt.c); the MiM's plates, pads and diodes are exempt
slit_free = 30.0

# top metals: space (TM1.b, TM2.b), and beside TopMetal2 wider than 5 um over a run above 50 um (TM2.bR)
top_metal_space = {"topmetal1": 1.64, "topmetal2": 2.0}
wide_topmetal2 = (5.0, 50.0)
wide_topmetal2_space = 5.0

# front end
transistor_width = 0.15
poly_width = 0.13
poly_space = 0.18
poly_to_diff = 0.07
poly_endcap = 0.18
diff_past_gate = 0.23

# pSD past P+ Activ in the substrate (pSD.c1), in NWell (pSD.c), and past a pfet gate (pSD.i)
implant_enclosure = 0.03
implant_enclosure_in_well = 0.18
pimplant_past_gate = 0.3

# Cont takes the space of arrays over 4 by 4 (Cnt.b1) everywhere
licon = 0.16
licon_space = 0.2
licon_in_diff_end = 0.07
licon_in_tap_end = 0.07
licon_in_poly = 0.07
licon_in_poly_end = 0.07
licon_to_gate = 0.11
poly_licon_to_diff = 0.14
poly_licon_to_pdiff = 0.14

# Metal1 endcap past Cont (M1.c1), which lands on Metal1 with no local interconnect between
met1_past_licon = 0.05

nwell_past_ntap = 0.24
ndiff_to_nwell = 0.31

# rppd: GatPoly width (Rppd.a), SalBlock length (Rppd.e), SalBlock past the GatPoly's sides (Sal.c), Cont at
# exactly this distance from the SalBlock (Rppd.c), pSD and EXTBlock past GatPoly (Rppd.b, Rppd.d), and EXTBlock
# to another pSD (EXTB.c)
resistor_model = "rppd"
resistor_width = 0.5
resistor_length = 0.5
salblock_past_poly = 0.2
salblock_to_licon = 0.2
resistor_pimplant_past_poly = 0.18
extblock_past_poly = 0.18
extblock_to_pimplant = 0.31
# a P+ Activ beside it sits in pSD of its own, which must keep EXTB.c from the EXTBlock
resistor_to_diff = round(extblock_past_poly + extblock_to_pimplant + implant_enclosure_in_well, 4)

# cap_cmim: bottom and top plate, and the cut from the MIM to the top plate
capm_plates = ("met5", "topmetal1")
capm_via = "vmim"
capm_width = 1.14
plate_past_capm = 0.6
capm_past_via = 0.36
capm_space = 0.6
capm_to_topmetal1 = 0.6
# other metal keeps this far from a capacitor's plates, which are wider than 10 um (Mn.f), with room for a
# via landing between the plates and a track
capm_to_met3 = 1.5

# dantenna and dpantenna take w and l
diode_parameters = ("w", "l")

# pad: Passiv inside its TopMetal2 (Pas.c), least opening (Pad.aR), least length of a metal that leaves the
# dfpad (Pad.fR), and least space from the opening to Activ (Pad.d1R). The last three are recommended rules,
# which signoff checks.
pad_metal_past_opening = 2.1
pad_opening = 30.0
pad_exit = 7.0
pad_to_diff = 11.2
