# Sizing of lna_sky130

`sizes/sky130.spice` is written by `kouzin size sky130` from `sizes/sky130.fixed`, the sizes that the command keeps, and `sizes/sky130.parasitics`, which `kouzin readback sky130 --write` takes from the last extraction. The first cut before it was sized by runs and calculations, and its bias cell and wiring were then repaired. Its record follows the sizing below. Runs are on the kit's combined models at tt and 27 C unless a row says otherwise.

## Circuit

M1 (input) and M2 (cascode) are 32 fingers of 5 um by 0.15 um each, stacked in one diffusion. The gate of M1 is coupled from RFIN through a 2 pF MiM (CC) and biased from a replica of one M1 finger (MR) through RG. RFIN itself is held at VSS by RP. The ESD network is a diode to VSS and a diode to VDD at RFIN, and the same pair at LS. Cex sits between the gate and LS. RL is a poly resistor from VDD to RFOUT. The bias cell is a constant-gm beta multiplier referenced to nfet_01v8, M1's own type, with its resistor RB in the source of the wide nmos MN2, a start-up path (MS1 to MS3), and MiM decoupling on the M1 bias node and on the cascode gate. CDV decouples VDD to VSS through the damping resistor RD.

| Port | Net in the schematic | DC level at tt |
|---|---|---|
| RFIN | pad, ESD diodes, bottom plate of CC | 0 V, through RP |
| LS | M1 source, Cex, LS diodes | 0 V, through the Ls bondwire |
| RFOUT | M2 drain, RL | about 1.4 V |
| VDD | supply | 1.8 V |
| VSS | ground and substrate | 0 V |

Three choices differ from the plan's first sketch, each for a reason found in simulation:

- The gate is AC-coupled. With diode_pd2nw_05v5 from the combined model library on a node whose DC path is a large resistor, ngspice's operating point is wrong by tens of millivolts, and the error changes when an unrelated parameter changes. With the diode at RFIN and RFIN biased through RG (10 kohm), the supply current at tt moved between 1.8 and 5.5 mA as Lg alone was swept. The library's model puts a series resistance of 6e-10 ohm (`rs_int`) in the diode, which the solver cannot resolve against the megohm-level node. The same diode on the low-impedance LS node is well behaved. With the coupling cap, M1's gate carries no such diode and the operating point is stable. The case is kept in `tests/cases/pd2nw_high_impedance_node.sp`.
- The pmos mirror of the bias cell is pfet_01v8_lvt. pfet_01v8 needs 1.27 V of VSG for 50 uA at -40 C (W = 16 um, L = 0.5 um), so an nmos-referenced cell with it, whose diode-connected pmos is stacked on the resistor and the nmos, ran out of headroom at 1.62 V and -40 C and settled at a few microamps. The first cut was therefore referenced to a pmos pair, which did not hold M1's gm. The lvt mirror's lower threshold leaves MN2 room at 1.62 V and -40 C.
- The LS pad has its own diode pair. A positive current of 1 mA into LS with RFIN, VDD and VSS grounded drove LS to 165 V in the model without them (no path but the junction breakdown, across the gate oxide and Cex), and to 0.85 V with them. `tests/test_ls_esd_path.py` holds both cases.

## Sizing with kouzin size

`kouzin size sky130` searches M1's current density (6 to 40 uA/um) and finger count (16 to 80) together with Ls (one 1 mm wire and longer, 1 to 2 nH) and Cex (20 to 420 fF) on the exact network, with the extracted shunt capacitance, diodes and wiring resistance of `sizes/sky130.parasitics`. It keeps the supply current at every locked point at 4.5 mA or less and the worst S11 at -11 dB or less, and takes the design of greatest least S21. Lg is the E12 board part nearest the value that cancels Im(Zin) at tt, plus the input wire, and no part above the 15 nH that the board model states. RL sets 0.6 V of drop at the greatest current at 1.62 V. RB's width sets the cell's current at tt for the chosen density.

The search runs in two rounds. The first takes every point's current as the tt current times the bias cell's own ratio there, with M1 swept at half the supply. The second writes the first round's sizes to a trial file, runs the operating point of the block's schematic on the rf bench's supply wires at every locked point, and searches again with M1's current, the supply current and M1's drain voltage from those runs, M1 swept at its own drain voltage at each point. The network also carries these figures:

| Figure | Where it comes from |
|---|---|
| M1's body transconductance | the device sweep, with the body at VSS |
| the cascode's output conductance | divides the current that M2 passes to the load by 1 + gds (RL \|\| 50 ohm) |
| the gate resistance | the read-back gate path scaled by the drawn finger count over the candidate's, because the parallel channel poly rules it |
| the supply's admittance at RFIN | the difference of the extraction's pad admittance with and without the board's supply wires, from `kouzin readback` |

The supply wires lift VSS with the block's own return current, and through M1's body, the diodes, the cascode's decoupling, CDV and the wiring capacitance that lifted VSS feeds the pad. On the pass 3 extraction at tt the pad admittance falls from 1200 to 937 uS with the wires and gains 14 fF. On pass 1 the wires took Re(Zpad) from 30.5 to 21.0 ohm at tt and 27 C. The pad admittance is read at tt only and held at every point.

It writes the sizes file, prints the prediction at every point and writes it as JSON with `--json`. Two runs give the same bytes, and signoff's rebuilt check holds the committed file to a copy that `make` writes under `build/rebuilt`.

The loop of size, draw, extract and read back ran these passes. Each signoff column is `signoff run signoff/lna_sky130.toml` on that pass's layout, with wiring resistance and the supply bondwires. Passes 0 to 2 were sized before the second round, the body, the cascode's conductance, the finger scaling and the supply's admittance were in the network.

| Pass | Parasitics from | M1 | Lg, Cex, Ls | RL, RB | S11 worst | S21 least | s21_mc least | idd greatest | NF worst |
|---|---|---|---|---|---|---|---|---|---|
| 0 | none, the repaired first cut | 40 x 5 um, 12.5 uA/um | 9.2 nH, 3 um, 1 nH | 197 ohm, 1.15 by 2 um | -8.49 dB | 9.18 dB | 9.80 dB | 4.52 mA | 2.91 dB |
| 1 | readback of pass 0 | 28 x 5 um, 18 uA/um | 11 nH, 3.04 um, 1 nH | 166 ohm, 1.55 by 2 um | -8.35 dB | 9.75 dB | 10.42 dB | 4.83 mA | 2.86 dB |
| 2 | readback of pass 1 | 20 x 5 um, 22 uA/um | 13 nH, 3.04 um, 1 nH | 191 ohm, 1.81 by 2 um | not drawn | | | | |
| 3 | readback of pass 1, with the pad admittance | 32 x 5 um, 15 uA/um | 11 nH, 3.04 um, 1.3 nH | 195 ohm, 1.34 by 2 um | -8.99 dB | 8.42 dB | 8.96 dB | 4.49 mA | 3.16 dB |
| 4 | readback of pass 3 | 32 x 5 um, 15 uA/um | 11 nH, 3.04 um, 1.3 nH | 199 ohm, 1.34 by 2 um | -9.34 dB | 8.70 dB | 9.32 dB | 4.48 mA | 3.03 dB |

Pass 4 is the committed block. From pass 3 to pass 4 only RL moved, by 2%, so the loop has settled. Pass 2 moved to fewer fingers because the gate resistance was then held at the drawn count's figure. On pass 4 the worst S11 sits at ss_lv (-9.80, -9.70 and -9.34 dB at -40, 27 and 125 C, every other point at -10.5 dB or below) and the least S21 at ss_lv and -40 C. The gate path is 15.18 ohm and the source path 1.29 ohm on the pass 3 extraction. The S21 spread is 2.18 dB.

Prediction against extraction, pass 4. The predicted column is `kouzin size sky130` as committed, the extracted column the signoff run of pass 4.

| Point | Figure | Predicted | Extracted, signoff |
|---|---|---|---|
| tt, 27 C | S11 | -12.46 dB | -11.28 dB |
| tt, 27 C | S21 | 10.72 dB | 9.80 dB |
| tt, 27 C | supply current | 2.76 mA | 2.74 mA |
| ss_lv, 125 C, worst S11 | S11 | -11.91 dB | -9.34 dB |
| ss_lv, -40 C, least S21 | S21 | 9.71 dB | 8.70 dB |
| ff_lv, 125 C | S21 | 9.89 dB | 8.87 dB |
| ff_hv, 125 C, greatest current | supply current | 4.44 mA | 4.48 mA |

The supply current now holds within 4% at every point. S21 reads 0.9 to 1.2 dB high at every point, and S11 0.1 to 0.5 dB low at ff, 0.8 to 1.5 dB at tt and 1.6 to 2.6 dB at ss_lv. At tt and 27 C on pass 1, with the supply ideal, the extraction and the network agreed on M1's gate-source voltage within 0.2% (1.603 and 1.605 V for one volt of source EMF) and the network read the output 8% high (1.748 against 1.620 V), so the gain is lost between M1's drain and the load. At that point the cascode's gate moved 0.163 V against 1.416 V on M1's drain, because its 1.8 pF decoupling is 37 ohm at 2.4 GHz. The network holds that gate at AC ground. The predicted NF of `kouzin size` is that of M1 alone from its noise parameters with the source seen from its gate, 0.34 dB at tt, not of the block.

Four attempts at S11 and S21 together, each on extracted decks with wiring resistance and the supply wires:

1. Lg, Cex and Ls retuned on pass 0 and on pass 1. `.venv/bin/python docs/calc/retune_supply_wires.py RF --cex 3.04,5 --lg 10,11,12 --ls 1,1.3` on a copy of the pass 1 signoff run's rf folder: with one 1 mm wire for Ls the worst S11 stays above -8.3 dB for every Lg and Cex, and at Ls 1.3 nH, Lg 11 nH, S11 reaches -10.22 dB while the least S21 falls to 8.87 dB.
2. Pass 1 of `kouzin size`, a narrower M1 at higher density with a longer Lg: S21 least from 9.18 to 9.75 dB and s21_mc met, S11 no better.
3. Pass 3, sized with the supply wires in the network: S11 from -8.35 to -8.99 dB at worst, with 3 of 21 points above -10 dB, and the least S21 down to 8.42 dB.
4. Pass 4, the same loop once more: -9.34 dB and 8.70 dB.

With the supply wires no design on the grids reaches S11 of -11 dB at every point in the network with S21 above 9.71 dB at ss_lv and -40 C, and the extraction reads about 1 dB less. The match needs a longer Ls, which costs gain where M1 draws least, at ss_lv and -40 C (1.74 mA of supply current against 4.48 mA at ff_hv and 125 C). Both rows need more current at the cold slow point without more at the hot fast one, that is a smaller bias spread (below), or a supply with less inductance than one wire each. The best figures so far are S11 of -9.34 dB (pass 4) and S21 of 9.75 dB (pass 1), not at once.

### Bias cell over every combination

`python -m kouzin.bias sky130` runs the operating point of the block's schematic at the 81 combinations of process (tt, ss, ff), passives (low, typ, high), supply (1.62, 1.8, 1.98 V) and temperature (-40, 27, 125 C). The cap corner does not move the operating point, and sf and fs move the worst figures by less than 0.5% (runs with `--processes tt,ss,ff,sf,fs`).

| Cell | Greatest supply current | Least gm of M1 | gm spread | Current spread |
|---|---|---|---|---|
| first cut, 40 fingers | 4.66 mA, ss, low passives, 1.98 V, 125 C | 25.2 mS, ff, high passives, 1.62 V, 125 C | 1.635 | 2.82 |
| pass 1, 28 fingers | 4.97 mA, ss, low passives, 1.98 V, 125 C | 22.8 mS, ff, high passives, 1.62 V, 125 C | 1.754 | 2.68 |
| pass 4, 32 fingers | 4.61 mA, ss, low passives, 1.98 V, 125 C | 23.0 mS, ff, high passives, 1.62 V, 125 C | 1.684 | 2.72 |
| replica core, not drawn | 3.87 mA, ff_hv, 125 C | 23.8 mS, ss_lv, -40 C | 1.370 | |

Both crossings lie beyond the locked corners on the schematic. `signoff/lna_sky130.toml` carries the current crossing as a corner of its own, where the extracted block of pass 4 draws 4.41 mA at 125 C against 4.48 mA at ff_hv (4.76 and 4.83 mA on pass 1). The gm crossing, run once as a corner of the pass 1 signoff run, gave S21 of 9.15 dB at 125 C and an S21 spread of 3.02 dB against the goal of 3, so it stays out as `open:corner-least-gm` until the spread comes down. The spread splits into the passives (1.32, mostly RB's own sheet resistance), the supply (1.22, because MP3, which feeds the cascode bias, leaves saturation at the low supply and M1 and MR sit at different drain voltages), process (1.20) and temperature (1.10). At 1.62 V, ss and -40 C every device but MP3 keeps at least 0.3 V over its saturation voltage. The replica core, a cascoded reference of M1's own fingers (`tests/cases/bias_replica_core.spice`, its figures from `python -m kouzin.bias sky130 --sizes tests/cases/bias_replica_core.spice --netlist tests/cases/bias_replica_core.raw.spice`), takes the supply out of the spread, but no cell reached the aim of 1.3 because RB alone moves 1.31 times over the passives.

## First cut, numbers and their runs

| Size | Value | Source |
|---|---|---|
| M1 finger | 5 um by 0.15 um | `benches/sky130/op_sweep.sp`: at vgs 0.75 to 0.8 V one finger carries 37 to 74 uA with gm/id of 15.2 to 12.6 and fT of 25 to 40 GHz |
| M1 and M2 fingers | 40 each | 2 to 3 mA puts each finger near 0.78 V of vgs; the op of `python -m kouzin.zin sky130` gave 2.22 mA and gm 30.6 mS for M1 with the first cut's bias cell, and gives 2.49 mA and 33.2 mS with the repaired one |
| ESD diodes | 42 um2, 59 um perimeter each | the floor of 35 um2 and 58 um, as a 1.5 um by 28 um strip |
| Cp at RFIN, diodes only | 83 fF | ac run of the two diodes at RFIN's 0 V level: 58.8 fF (pw2nd at 0 V) and 23.8 fF (pd2nw at 1.8 V reverse); `kouzin characterise sky130` gives the same from its per-area and per-perimeter figures |
| Ls | 1 nH, one 1 mm bondwire | the shortest wire that reaches from a die pad to the board |
| Cex | 3 um by 3 um (about 20 fF) | hand calculation below, `benches/sky130/match_sweep.sp`, then the retune on the extracted cell |
| Lg | 9.2 nH, an 8.2 nH board part and the 1 nH input bondwire | the retune on the extracted cell; the schematic alone wants 12.5 nH |
| CC | 32 um by 32 um (about 2 pF) | ten times Cgs + Cex, so its reactance is folded into Lg |
| RL | res_high_po 5.73 um by 2.2 um (about 200 ohm) | headroom: 0.6 V of drop at 3 mA leaves M2 in saturation at 1.62 V |
| RB | res_high_po 1.15 um by 2 um | set for at most about 4.5 mA at the hot fast corner on the schematic (`docs/calc/bias_gm_spread.py`: 4.52 mA at ff_hv and 125 C, 2.78 mA at tt and 27 C) |
| MN1, MN2 | 2 and 8 fingers of 20 um by 1 um, nfet_01v8 | the ratio 4 of the beta multiplier; at 40 um by 1 um MN1 carries 73 uA at tt and 27 C (`kouzin characterise sky130`), 1.8 uA per square, near M1's own 1.9 uA per square at 2.49 mA, so M1 and the reference sit at a similar inversion level (see the repair below) |
| MP1 to MP4 | pfet_01v8_lvt 20 um by 2 um | a 1:1 mirror with headroom at 1.62 V |
| CDV | MiM 27 um by 134 um, about 7.3 pF | VDD decoupling, large enough to put its resonance with the supply wires below the band |
| RD | res_high_po 40 um by 0.55 um, 15.1 ohm at tt (12.9 to 17.5 ohm over the corners) | damps that resonance, near the 15 ohm of the supply wire study below |
| RG, RP | res_high_po 0.35 um by 20 um and by 40 um | large against the input network, small against leakage |
| cascode gate | diode-connected nfet over res_high_po 0.69 um by 12 um | 1.22 to 1.69 V over the 18 corner and temperature points, which puts M1's drain at 0.37 to 0.81 V (op of the rf decks of the signoff run with Lg 9.2 nH) |

The hand calculation, the sweep, the retune and the mismatch study below were made on the first cut, before the repair.

### Hand calculation with the exact input network

The paper's Eq. 10 does not hold where Cp raises the gain (design review, DR-2), so Cex and Lg were first found with the exact admittance of the input branch. With Ys = 1 / (j w Ls + Rls) + j w Cs at M1's source and Ct = Cgs + Cex,

    Y_branch = j w Ct Ys / (j w Ct + gm + Ys)
    Z_in = 1 / (j w Cp + Y_branch) + j w Lg + w Lg / Q
    S21 = 2 |gm Ys / (j w Ct + gm + Ys) (RL || 50 || 1/(j w Cout)) Z_gate / (50 + Z_in)|

with Lg chosen for Im(Z_in) = 0. At gm = 27 mS, Cgs = 150 fF, Cp = 100 fF, Cs = 100 fF, Ls = 1 nH with 0.3 ohm, RL = 200 ohm, Cout = 100 fF and Q = 30 at 2.4 GHz:

| Cex | Re at the gate branch | Lg | S11 | S21 |
|---|---|---|---|---|
| 0 fF | 66.0 ohm | 18.1 nH | -14.0 dB | 13.2 dB |
| 100 fF | 57.3 ohm | 12.6 nH | -18.4 dB | 11.2 dB |
| 200 fF | 49.1 ohm | 9.5 nH | -28.6 dB | 9.8 dB |
| 400 fF | 37.4 ohm | 6.2 nH | -19.6 dB | 7.9 dB |

Gain falls as Cex grows, and Lg falls with it. A small Cex was taken, because Lg above 13 nH costs noise through its own loss.

### Sweep on the schematic

`SPICE_USERINIT_DIR=benches/sky130 ngspice -b benches/sky130/match_sweep.sp`, run from the repository root after `make netlist` with Cex at 4 um and Lg at 12.5 nH in the sizes file, on the xschem netlist at tt, 27 C and 1.8 V, drew 2.49 mA and gave:

| Cex side | Lg | S11 | S21 |
|---|---|---|---|
| 2 um | 13.5 nH | -34.6 dB | 11.27 dB |
| 3 um | 13.0 nH | -37.1 dB | 11.11 dB |
| 4 um | 12.5 nH | -32.1 dB | 10.88 dB |
| 5 um | 12.0 nH | -30.8 dB | 10.61 dB |
| 6 um | 12.0 nH | -24.1 dB | 10.27 dB |

`benches/sky130/.spiceinit` holds the kit's ngspice start-up lines (`ngbehavior=hsa`), which signoff also sets. Without them the corner runs give the same figures, but the mismatch samples draw different values.

### Retune on the extracted cell

Extraction adds about 170 fF at RFIN (pad, routing and the bottom plate of CC), so the schematic's Lg of 12.5 nH sat far from the match on the extracted cell: S11 reached -8.8 dB at ss_lv and -40 C. `docs/calc/retune_extracted.py` re-runs the rf decks that the last `signoff run` wrote, with Lg and Cex altered, over the 18 corner and temperature points (the second sp and the noise run are left out):

| Lg | Cex side | least S21 | greatest S21 | worst S11 |
|---|---|---|---|---|
| 8.5 nH | 3 um | 8.43 dB | 11.15 dB | -7.88 dB |
| 9.0 nH | 3 um | 8.50 dB | 11.34 dB | -9.27 dB |
| 9.25 nH | 3 um | 8.50 dB | 11.40 dB | -9.74 dB |
| 9.5 nH | 3 um | 8.48 dB | 11.46 dB | -9.76 dB |
| 10.0 nH | 3 um | 8.38 dB | 11.51 dB | -9.29 dB |
| 10.0 nH | 4 um | 8.08 dB | 11.33 dB | -8.80 dB |
| 9.25 nH | 2.5 um | 8.59 dB | 11.46 dB | -9.71 dB |

This table was made on the signoff run with Lg 9.2 nH and Cex 3 um, by `.venv/bin/python docs/calc/retune_extracted.py --lg 8.5,9,9.25,9.5,10 --cex 3` and `--lg 9.25,10 --cex 2.5,4`. Lg 9.2 nH (an E12 board part of 8.2 nH and the bondwire) and Cex 3 um were taken. A longer RL (`--rl 2.2,3,3.8`) bought 0.3 to 0.5 dB and cost 0.3 V more drop at the hot fast corner, so RL stayed. No Lg brings S11 below -10 dB at ss_lv and -40 C, where M1 draws 1.35 mA: there gm Ls / Ct, the real part at the gate, is too small. The worst S11 and the least S21 both sit at that point, and the gain climbs by about 1 dB from -40 C to 125 C at each corner, because the beta multiplier's current doubles over that range and M1's gm follows it more than the pmos reference's does.

### Mismatch of the bias

`.venv/bin/python docs/calc/retune_extracted.py --corners sample --replica 1,2,4` repeats the 30 mismatch samples at tt with the replica MR and its pmos source MP4 copied 1, 2 and 4 times:

| Replica fingers | least S21 | greatest S21 | S21 sd | idd range |
|---|---|---|---|---|
| 1 | 9.43 dB | 11.21 dB | 0.46 dB | 2.02 to 3.05 mA |
| 2 | 9.61 dB | 11.07 dB | 0.44 dB | 2.17 to 3.00 mA |
| 4 | 9.48 dB | 10.86 dB | 0.31 dB | 2.22 to 2.98 mA |

The replica is not the main source: the core of the beta multiplier sets most of the spread, and a larger replica costs bias current that the hot fast corner does not have (4.66 mA of 5 mA). The replica stays at one finger. The row s21_mc needs about 1.4 dB more gain at tt, which is the sizing's work, not the bias cell's.

The figures after extraction and over the corners are those of the signoff run, not of these sweeps.

## Repair of the bias cell and the wiring

The first cut missed S11 and S21 at ss_lv and -40 C because its pmos-referenced bias cell did not hold M1's gm, and with wiring resistance extracted it lost about 3.5 dB more. Both were repaired without resizing M1, Lg, Cex or RL.

### Bias cell

The cell is now referenced to nfet_01v8 with L = 1 um, under the lvt mirror. Where the reference device sits at a much higher current per square than M1, the two drift apart over temperature, so MN1 is made wide (40 um by 1 um) and carries about M1's current per square. Most of the spread that remains is the sheet resistance of RB. The kit's passive corners put res_high_po at 370 and 277 ohm per square against 325, so a cell that held gm exactly to 1/RB would still move it 1.34 times from ss_lv with high passives to ff_hv with low ones.

`.venv/bin/python docs/calc/bias_gm_spread.py` on the schematic at the 18 locked points, with the first cut's netlist and sizes (commit 12bcc53) given as arguments for the first row:

| Cell | gm of M1 | Spread | Supply current |
|---|---|---|---|
| first cut, pmos reference | 23.12 to 38.85 mS | 1.680 times | 1.421 to 4.587 mA |
| repaired, nmos reference | 27.95 to 41.20 mS | 1.474 times | 1.824 to 4.521 mA |

At about the same worst current the least gm rose by 21%. `bash docs/calc/powerup_study.sh` on the repaired schematic at tt and 27 C gives 2.78 mA after each ramp with MS1 to MS3. Without them the cell stays off after the 10 ns ramp (55 nA), but starts by itself after the 10 us and 10 ms ramps.

### Wiring

M1's gate contacts moved to the near row, both gate straps are fed from CC and from both ends, the source and drain bands are stacked to met4 along their length, and LS reaches the sources through met4 and met5 planes. In the bias cell every VSS source and resistor end drops into a met3 plate under the cell, and VDD is a met5 plate over the cell, RL and CDV, each with via arrays. `python -m kouzin.wiring` on the extraction with wiring resistance (`bash docs/calc/rc_probe.sh`, and the same extraction of commit 12bcc53 for the first cut). The enlarged CDV and RD below left every figure as it was.

| Path | First cut | Repaired |
|---|---|---|
| CC top plate to M1 gates | 29.41 ohm | 12.46 ohm |
| LS pin to M1 sources | 6.41 ohm | 1.05 ohm |
| RL to M2 drains | 2.57 ohm | 1.57 ohm |
| VSS pin to MR source | 64.79 ohm | 19.05 ohm |
| VSS pin to MN1 sources | 68.04 ohm | 2.62 ohm |
| VDD pin to RL | 22.07 ohm | 0.56 ohm |

Of the 12.46 ohm at the gate, 10.06 ohm is the channel poly as Magic lumps it at mid-channel, so the contacts, poly stubs, straps and vias take 2.40 ohm. Computed from the drawing with the channel distributed along each finger, the gate resistance was 6.41 ohm for those 40 fingers ([Gate resistance of M1](gate-resistance.md), by `python -m kouzin.gate`, which gives the figures of the present block). The 19 ohm to MR is mostly Magic's model of MR's single column of source contacts, and at about 75 uA it moves MR's source by 1.4 mV.

### Supply bondwires

The rf bench now feeds VDD and VSS through one 1 mm bondwire each from a board supply decoupled by 100 nF with 0.5 nH of its own, as the board model describes ([Benches](benches.md)). With the first CDV (30 um by 30 um, about 1.9 pF, straight across the supply) the two wires and CDV resonate near the band, the RF return currents of the block lift VSS, and the block oscillates. CDV was made about four times larger and given RD in series, which moves the resonance below the band and damps it. `SPICE_USERINIT_DIR=benches/sky130 ngspice -b docs/calc/supply_wires.sp`, run from the repository root after `make netlist`, on the schematic of the 40-finger first cut (commit 624ac25) at tt and 27 C:

| Case | Least mu, 0.1 to 7.2 GHz | Least mu, 7.2 GHz to 1.6 THz | Greatest \|S22\| above 7.2 GHz |
|---|---|---|---|
| as drawn, CDV 27 by 134 um with RD | 1.254 at 4.71 GHz | 1.0013 | 0.9957 |
| as drawn, wires without their capacitance | 1.250 at 4.76 GHz | 1.0000 | 1.0000 at 1.58 THz |
| CDV 30 by 30 um with RD | 1.018 at 2.39 GHz | 1.0013 | 0.9957 |
| CDV 30 by 30 um, RD near 0.1 ohm (the block before) | 0.156 at 1.82 GHz | 1.0012 | 0.9957 |

Above the band the die reaches the board only through the wires, and without their capacitance to the board it floats, so the second sweep reads the floor 1/\|S22\| of about 1 rather than a margin. The supply wires also cost S11. The signoff run with them reads S11 of -8.49 to -9.35 dB where the same layout without them gave -11.84 dB at worst, because Lg and Cex were tuned without the wires. The retune belongs to the sizing.

### Figures after the repair

| Row | First cut, signoff run | Repaired, signoff run | First cut, wiring resistance | Repaired, wiring resistance | With supply wires, signoff run |
|---|---|---|---|---|---|
| s11, worst | -9.72 dB | -11.13 dB | -9.55 dB | -11.84 dB | -8.49 dB |
| s21, least | 8.50 dB | 9.63 dB | 4.95 dB | 8.85 dB | 9.18 dB |
| s21, greatest | 11.39 dB | 11.52 dB | 7.27 dB | 10.71 dB | 11.26 dB |
| nf, worst | 2.07 dB | 2.02 dB | 4.00 dB | 2.77 dB | 2.91 dB |
| idd, greatest | 4.66 mA | 4.61 mA | | 4.52 mA | 4.52 mA |
| s21_mc, least | 9.43 dB | 10.25 dB | 5.66 dB | 9.46 dB | 9.80 dB |
| stability, least mu | 1.007 | 1.005 | | 1.165 | 1.004 |

Blank cells were not read from that run. The signoff columns are `signoff run signoff/lna_sky130.toml` (capacitance only) on the first cut and on the commit that lands this repair. The wiring-resistance columns are `bash docs/calc/rc_probe.sh` on the same two layouts. The last column is `signoff run signoff/lna_sky130.toml`, now with wiring resistance, on the commit that adds the supply wires, CDV and RD. The least S21 sits at ss_lv and -40 C in every column. With wiring resistance and the supply wires S21 moves 2.1 dB over the corners against 2.9 dB in the first cut. The least mu of the last column is the floor of the sweep above the band, and in the band it is 1.073 (ss_lv and 125 C).
