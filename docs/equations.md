# Design equations and device data

kouzin sizes the input network with the exact admittance of the stage and keeps the 5 GHz paper's equations beside it as the approximation they are. Every device figure comes from an ngspice run of the kit models, made by `kouzin characterise KIT`. This note gives what each module computes, the figures of the two kits, and how the exact network compares with the zin bench.

## Modules

| Module | Contents |
|---|---|
| `kouzin.network` | the 5 GHz paper, section 2, Eqs. 1 to 13, each with its validity figure; the exact input network; Lg from Im(Zin) = 0; S11 and S21 of the stage; the gain ceiling over Ls and Cex; an ngspice deck of the same ideal network |
| `kouzin.noise` | the sub-mA paper, section II, Eqs. 1 to 10: F, Fmin, Zopt, Rn, the simultaneous match of Eqs. 7 to 9, and the inversion for gamma, delta and c with its condition number |
| `kouzin.characterise` | ngspice runs of the input device, its two-port noise, the ESD diodes and a constant-gm cell over the locked corners |
| `kouzin.zin` | the zin bench of each kit against the exact network |
| `kouzin.spice` | one ngspice run in its own folder with the kit's start-up lines and one thread |
| `kouzin.cli` | the commands `characterise`, `match` and `ceiling` |

### The exact network

The input branch is M1 with Ct = Cgs + Cex from gate to source, the controlled source gm, gds from drain to source, and the source node with Ls (and its wire loss) in parallel with the LS pad's capacitance Cs. Cp and the diode conductance Gp sit at the pad, and Lg with its board loss is in series. Two optional parts follow the SKY130 block: a coupling capacitor CC between the pad and the gate, with RG from the gate to AC ground, and a drain node, where the cascode's source admittance and the junctions of M1's drain and M2's source load the drain instead of AC ground. Cgd then sits between the gate and that node. Without a drain node, Cgd is taken from the gate to ground.

Lg is found from Im(Zin) = 0, which is exact because the loss of Lg is real. The peak of Re(Zin) against Ct is found on a 400-point geometric grid refined by 60 golden-section steps. The gain ceiling is the greatest S21 with S11 at most -10 dB over a grid of Ls and Cex, refined three times around the best point. Next to an edge of the first grid the refinement searches one side only, so `kouzin ceiling` names the edge in its `grid_edge` column whenever the ceiling lies in the outermost cell of the first grid (0.1 nH of Ls). On sky130 at 2.2 mA the ceilings at 150 fF and 235 fF lie at 2.9949 nH and 2.99995 nH against the 3 nH top, and both are named.

`tests/test_network.py` holds the exact network against an ngspice `.sp` deck of the same ideal elements: at the ceiling of a full test network S21 agrees to 3e-6 dB and S11 to 2e-5 dB, and with the coupling capacitor, the source capacitance and the drain node to 0.01 dB. With gm doubled on the Python side only, S21 moves by 2.8 dB, and the comparison (0.2 dB on S21, 0.5 dB on S11) fails.

### Noise

The noise match uses the simulated NFmin, Rn and Yopt directly. gamma, delta and c are returned only where the condition number of the inversion is below 100, otherwise as unavailable with the number. The printed Eq. 3 of the sub-mA paper divides the real part of Yopt by the square root of 1 - |c|^2, so with its Eqs. 2 and 4 it gives Fmin - 1 = 2 Rn Gopt (1 - |c|^2) instead of the usual two-port relation Fmin - 1 = 2 Rn Gopt. Eq. 3 is coded as printed, Gopt is left out of the inversion, and the simulated Gopt over the printed one is returned as `gopt_ratio`.

## Device data

`kouzin characterise sky130` and `kouzin characterise sg13g2` (one run each, figures at tt and 27 C; the JSON is in `build/kouzin/KIT/characterise/`). Capacitances come from an ac run at 1 MHz with each terminal driven in turn, because the models' op values leave out the overlap capacitance. The SG13G2 input device is the kit's rf variant (`rfmode=1`), which carries the gate resistance. A finger at about 150 A/m (0.15 mA/um), at half the supply:

| Kit | Vgs | Id | gm | Cgs | Cgd | Cgg | fT |
|---|---|---|---|---|---|---|---|
| sky130 | 1.17 V | 160 A/m | 457 S/m | 0.877 fF/um | 0.248 fF/um | 1.306 fF/um | 55.7 GHz |
| sg13g2 | 0.90 V | 153 A/m | 645 S/m | 1.481 fF/um | 0.592 fF/um | 2.106 fF/um | 48.8 GHz |

Two-port noise of ten fingers at the same point, from ngspice `.sp` with noise:

| Kit | Width | Frequency | NFmin | Rn | Yopt | NF from 50 ohm |
|---|---|---|---|---|---|---|
| sky130 | 50 um | 2.4 GHz | 0.053 dB | 53.2 ohm | 0.114 - j1.003 mS | 3.15 dB |
| sg13g2 | 20 um | 5.25 GHz | 0.630 dB | 150.6 ohm | 0.484 - j0.720 mS | 6.05 dB |

The SKY130 NFmin is below 0.1 dB, as design review DR-9 warns: the nfet_01v8 model has no gate resistance.

ESD diodes at RFIN's DC level of 0 V (the n diode at 0 V, the p diode reverse biased by the supply), solved per area and per perimeter from a 10 by 10 um square and a 1 by 100 um strip, at 1 MHz and at the centre frequency:

| Diode | C per area | C per perimeter |
|---|---|---|
| sky130 diode_pw2nd_05v5 | 1.350 fF/um2, flat | 0.0360 fF/um, flat |
| sky130 diode_pd2nw_05v5 | 0.469 fF/um2, flat | 0.0687 fF/um, flat |
| sg13g2 dantenna | 0.937 fF/um2 at 1 MHz, 0.020 at 5.25 GHz | 0.0182 and 0.0090 fF/um |
| sg13g2 dpantenna | 0.595 fF/um2 at 1 MHz, 0.048 at 5.25 GHz | 0.0305 and 0.0087 fF/um |

The SG13G2 diodes lose nearly all their capacitance at 5.25 GHz in the model (design review DR-3). A 10 by 10 um dantenna reads 94.4 fF at 1 MHz and 0 V, against DR-3's 78 fF, which needs about 0.57 V of reverse bias.

The constant-gm cell is a beta multiplier referenced to the input device's type: MN1, a diode of long-L nmos, and MN2, four times as wide and degenerated by RB, under a 1:1 pmos mirror (lvt on SKY130 for headroom). SKY130 takes the block's sizes. SG13G2 here takes MP 10/1 um, MN1 2 and MN2 8 fingers of 10/1 um, and rppd 1 by 5 um, with a start-up switch of 10 um; `kouzin size sg13g2` passes the block's own cell (Sizing of lna_sg13g2). Over the six locked corners at -40, 27 and 125 C:

| Kit | Current at tt, 27 C | Greatest ratio | Least ratio |
|---|---|---|---|
| sky130 | 72.9 uA | 1.496 at ff_hv, 125 C | 0.708 at ss_lv, -40 C |
| sg13g2 | 59.1 uA | 1.717 at ff_hv, 125 C | 0.612 at ss_lv, -40 C |

The SKY130 cell's current at tt and 27 C agrees with MN1 of the drawn block (73.0 uA) within 0.2% (`tests/test_bias_cross_check.py`). The cell holds the gm of MN1 to 1/RB, so its own gm moves with the sheet resistance of res_high_po, which is 14% high at the high passive corner and 15% low at the low one.

## The zin bench against the exact network

`benches/KIT/zin.sp` puts a port at RFIN and sweeps the Cex side with alterparam at the centre frequency, once as drawn and once with 200 fF added at RFIN as a bench element, which moves the peak of Re(Zin) into the sweep. The SKY130 bench runs on the schematic netlist. The SG13G2 block is not drawn yet, so its bench carries the same input stage in kit devices: RFIN with its diodes (1.3 by 27.7 um each) and RP, CC of 25 by 25 um, RG, M1 and M2 of 30 fingers of 2 um, and ideal gate biases.

The pad is sized with the diodes' capacitance at 1 MHz, and each bench adds at RFIN the capacitance that the diode models hide at the centre frequency, computed from the drawn diodes as their capacitance at 1 MHz less that at the centre frequency (design review DR-3). It is 54.5 fF on SG13G2 and zero on SKY130.

`python -m kouzin.zin KIT FOLDER` runs the bench, builds the exact network from the characterisation runs at the bench's own operating point (M1, M2, the diodes, the MiMs and the poly resistors) and holds Re(Zin) to 10% at every point and the peak to 10% in Cex. Eq. 10 is printed beside it. From `python -m kouzin.zin sky130 build/kouzin/sky130/zin` and the same for sg13g2, with the bondwires of the board model carrying their capacitance to the ground plane, on the sized block (pass 4, 32 fingers, Ls 1.3 nH) for sky130:

| Kit | Sweep | Worst error of the exact network | Eq. 10 error | Peak, bench against exact |
|---|---|---|---|---|
| sky130 | as drawn | -3.4% | +6% to +91% | none inside the sweep |
| sky130 | 200 fF added | +3.5% | +26% to +62% | 246 fF against 254 fF (+3.2%) |
| sg13g2 | as drawn | -16.8% | +9% to +43% | none inside the sweep |
| sg13g2 | 200 fF added | -15.4% | +14% to +86% | 380 fF against 450 fF (+18%) |

The curves hold. On sg13g2 the peak position misses, because the top of the curve is flat within 2% over a factor of three in Cex, so a small error in height moves the peak far. That miss stands as a failing case and as `open:zin-peak`. On sky130 the 40-finger first cut missed the same way (168 fF against 209 fF), and the sized block's peak holds. Both planted patches in `tests/faults/`, one that drops Cp from the prediction and one that doubles gm, fail the curve on both kits.

The drain node matters. With M1's drain held at AC ground, the exact network read up to 19% below the SKY130 bench at small Cex. The cascode's source admittance, the junctions on that node and the conductance of RG and RP brought it within 7%.
