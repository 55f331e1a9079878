# Sizing of lna_sg13g2

`sizes/sg13g2.spice` is written by `kouzin size sg13g2` from `sizes/sg13g2.fixed` and `sizes/sg13g2.parasitics`, as on SKY130. The committed sizes are pass 0 of the loop, sized from a first estimate of the parasitics. The block is drawn by `layout/lna.py sg13g2`, passes signoff's DRC and LVS, and is extracted with capacitance only. It misses s11, s21, s21_mc and nf by far. The bias cell was first sized on a draft, `tests/cases/lna_sg13g2_sizes.spice` (M1 and M2 of 30 fingers of 2 um by 0.13 um, Cex 4 by 4 um, RL 4 by 2 um, RB 1.6 by 8 um, Lg 4.7 nH and Ls 1 nH), and the bias tables below are of that draft unless they name the committed sizes.

## Circuit

`xschem/sg13g2/lna_sg13g2.sch` has the topology and the instance names of lna_sky130 ([Sizing of lna_sky130](sizing-sky130.md)), drawn with the kit's sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, dantenna and dpantenna. Its symbol has the same ports in the same order.

| Port | Net in the schematic | DC level at tt, 27 C |
|---|---|---|
| RFIN | pad, ESD diodes, bottom plate of CC | 0 V, through RP |
| LS | M1 source, Cex, LS diodes | 0 V, through the Ls bondwire |
| RFOUT | M2 drain, RL | 0.98 V |
| VDD | supply | 1.2 V |
| VSS | ground and substrate | 0 V |

The kit's models take metres, so every size is its name in the sizes file times 1e-6. M1 is the kit's rf variant (`rfmode=1`, written by a format of the instance, since the symbol has none), and no other gate sits on its gate net. The pmos mirror is fingered, `mp_nf` fingers of `mp_w`, because the model holds up to 10 um a finger. The diodes are drawn w by l, 1.3 by 27.7 um: 36.0 um2 and 58.0 um each. The rppd bodies are VSS.

The gate stays AC-coupled through CC, although the SG13G2 diodes would allow a DC-coupled gate (below).

## Bias cell

| Size | Value | Reason |
|---|---|---|
| MN1, MN2 | 4 and 16 fingers of 8 um by 1 um | long, against DIBL; the ratio 4 of the beta multiplier |
| RB | rppd, rb_l 8 um | RB's width is kouzin size's; 1.6 um in the draft |
| MP1 to MP4 | 16 fingers of 10 um by 1 um | wide enough that the mirror's saturation voltage is 0.11 V at 1.08 V, ss and -40 C |
| MC, RC | nmos 1 by 0.13 um over rppd 1 by 12 um | the cascode gate, 0.94 V at tt, shares what 1.08 V leaves between MP3 and M1 |
| MS1, MS2, MS3 | nmos 1 by 0.5 um, pmos 0.3 by 10 um | MS3 draws 0.6 to 1.8 uA over the combinations |
| CDN, CDC | cap_cmim 30 by 30 um | |
| CDV, RD | cap_cmim 40 by 120 um (about 7.2 pF), rppd 40 by 2 um (about 15 ohm) | as on SKY130, under the kit's largest MiM of 5625 um2 |
| RG, RP | rppd 0.5 by 20 um and by 40 um | as the zin bench |

`python -m kouzin.bias sg13g2 --sizes tests/cases/lna_sg13g2_sizes.spice --netlist build/netlist/lna_sg13g2.raw.spice` runs the block's operating point at the 81 combinations of process (tt, ss, ff), passives (bcs, typ, wcs), supply (1.08, 1.2, 1.32 V) and temperature (-40, 27, 125 C):

| Figure | Value | Where |
|---|---|---|
| supply current, typical | 1.732 mA, of which M1 1.487 mA | tt, typ, 1.2 V, 27 C |
| gm of M1, typical | 14.10 mS | tt, typ, 1.2 V, 27 C |
| greatest supply current | 3.257 mA, of which M1 2.840 mA | ff, bcs, 1.32 V, 125 C |
| least gm of M1 | 10.19 mS | ss, wcs, 1.08 V, -40 C |
| gm spread | 1.833 | |
| supply current spread | 3.394 | |
| least headroom at ss, 1.08 V, -40 C | 54 mV (M1), 59 mV (MP3); every other device 0.25 V or more | bcs |
| least headroom anywhere | -101 mV (MP3), 34 mV (M1) | ss, bcs, 1.08 V, 125 C |

Both crossings lie on locked corners (ff_hv and ss_lv). Each factor alone, the others at tt, typ, 1.2 V and 27 C:

| Factor | gm of M1 | Current of M1 |
|---|---|---|
| temperature, -40 to 125 C | 1.303 | 2.029 |
| passives, bcs to wcs | 1.173 | 1.288 |
| supply, 1.08 to 1.32 V | 1.104 | 1.160 |
| process, ss to ff | 1.091 | 1.142 |

Temperature rules. From -40 to 125 C at tt the reference holds its own gm within 11%, while its gm per current halves (19.6 to 9.8 per volt) and M1's falls only from 11.1 to 7.2 per volt, so M1's gm rises 1.30 times. A reference of M1's own length (mn_l 0.13 um, mn_w 1 um, RB re-solved to the same typical current) gives a gm spread of 1.670 and 2.55 mA at the worst point, but the plan rules it out for its DIBL. A ratio of 8 (mn2_nf 32) gives 1.776.

The headroom at 1.08 V limits the current per finger. At ss and -40 C, M2's gate-source voltage is 0.69 V, M1 needs 0.17 V plus the margin, and the pmos that feeds the cascode gate needs 0.11 V plus the margin, which leaves about 50 uA per finger (25 uA/um) at tt. The cell's current moves 1.91 times from tt to its worst point, so at most 4 mA for M1 at the worst point allows 2.1 mA at tt. With 42 fingers at the draft's RB, M1 carries 2.07 mA at tt and 3.94 mA at the worst point with 52 mV of headroom at ss, 1.08 V and -40 C. About 3 mA at tt and at most 4 mA at the worst point cannot both hold. At ss, 1.08 V and 125 C, where the current has doubled, MP3 leaves saturation and M1 keeps 34 mV.

### Start-up

`.venv/bin/python docs/calc/bias_cell_sg13g2.py` runs a transient from zero with `uic`, with the supply ramped in 10 ns, 10 us and 10 ms through the board's supply wires. The current settles within 0.03% of the operating point at tt, 1.2 V, 27 C; ss, wcs, 1.08 V, -40 C; ff, bcs, 1.32 V, 125 C; ss, bcs, 1.08 V, 125 C and ff, wcs, 1.32 V, -40 C. The same runs without MS1 start as well, so the start-up path is not yet shown to be needed on this kit.

## Coupling of the gate

The SKY130 gate is AC-coupled because the pd2nw model pulls a node held by a large resistor by tens of millivolts. `tests/cases/antenna_high_impedance_node.sp` holds dantenna and dpantenna (1.3 by 27.7 um) on a node fed from 0.6 V through rppd 0.5 by 40 um (21 kohm), with the p diode's cathode at 1.2 V:

| Case | Offset of the node |
|---|---|
| tt, 27 C | -1.14 uV, the same with KLU |
| tt, 125 C | -10.6 uV |
| rppd 10 times as long | -11.4 uV |

The offset is the diodes' leakage through the resistor (`tests/test_kit_diode_model.py`). In `docs/calc/bias_cell_sg13g2.py` the block with CC shorted and RP removed draws 1.731631 mA at tt against 1.731640 mA with CC, and the same to seven figures for every Lg from 2.2 to 6.8 nH. The SG13G2 diode models allow a DC-coupled gate. CC stays, because dropping it changes the topology that the sizing's network, the read-back and the layout share with lna_sky130.

## Sizing with kouzin size

`kouzin size sg13g2` runs the search of SKY130 ([Sizing of lna_sky130](sizing-sky130.md), Sizing with kouzin size) with the kit's own grids: M1's density from 8 to 25 uA/um, because the cold headroom holds M1 near 25 uA/um at tt, fingers of 2 um from 16 to 120, Ls from 1 to 2 nH, RL of rppd 4 um wide with 0.35 V of drop at the greatest current at 1.08 V, and Lg an E12 part no larger than the 4.7 nH of the board model, plus the wire. Its first guess of the cell has an M1 finger at 0.81 of the reference current and the cell at 3.9 times it. The cell bench of `kouzin characterise` had a start-up switch of 1 um, which at the cell's core of 0.26 V left its node high and ran the cell at 54 uA where the block's own cell runs at 21 uA, so RB came out 2.3 times too narrow on the first try. The switch of the SG13G2 bench is now 10 um wide, and the bench and the block agree within 0.1% (20.64 and 20.63 uA).

`sizes/sg13g2.parasitics` is the first estimate: the wiring capacitance of the lna_sky130 extraction of pass 3 and the SG13G2 diodes at 1 MHz. The loop ran two passes. Each signoff column is `signoff run signoff/lna_sg13g2.toml` on that pass's layout, extracted with capacitance only, with the supply bondwires and the hidden diode capacitance of the board model.

| Pass | Parasitics from | M1 | Lg, Cex, Ls | RL, RB | S11 worst | S21 least | NF worst | idd greatest | least mu |
|---|---|---|---|---|---|---|---|---|---|
| 0 | first estimate | 44 x 2 um, 22 uA/um | 2.8 nH, 3.61 um, 1.3 nH | 109 ohm, 1.43 by 8 um | -6.92 dB | -1.96 dB | 5.35 dB | 3.91 mA | 1.002 |
| 1 | readback of pass 0 | 44 x 2 um, 22 uA/um | 2.8 nH, 7.25 um, 1.5 nH | 106 ohm, 1.43 by 8 um | -8.04 dB | -3.75 dB | 6.40 dB | | 0.989 at 14.9 GHz |

Pass 0 is committed. Pass 1 moved S11 by 1.1 dB, cost 1.8 dB of S21, and its mu fell below 1 at 14.9 GHz at tt_hv and 125 C, inside the first sweep, so it was not kept (`open:sizing-stability`). The readback of pass 0 found 59.5 fF of wiring at RFIN and 67.5 fF at LS against the 80.4 and 83.6 fF of the estimate, and the supply wires took the pad's conductance from 2304 to 1950 uS and added 23 fF at tt.

Prediction against extraction, pass 0. The predicted column is `kouzin size sg13g2` as committed, the extracted column the signoff run of pass 0.

| Point | Figure | Predicted | Extracted, signoff |
|---|---|---|---|
| tt, 27 C | S11 | -12.07 dB | -7.13 dB |
| tt, 27 C | S21 | 0.46 dB | -0.71 dB |
| tt, 27 C | supply current | 2.15 mA | 2.07 mA |
| ss_lv, -40 C | S21 | -1.41 dB | -1.96 dB |
| ff_lv, 125 C, worst S11 | S11 | -11.49 dB | -6.92 dB |
| ff_hv, 125 C | supply current | 4.07 mA | 3.91 mA |

The first estimate has neither the supply's admittance at RFIN nor the capacitance that the diode models hide at 5.25 GHz as the bench places it, which is why S11 reads 4 to 5 dB low. NF is 3.87 to 5.35 dB because S21 is near 0 dB, so the load and the cascode count almost in full.

### S21 out of reach

The gain ceiling of `kouzin ceiling sg13g2 --current 3e-3 --rl 200 --cp 138e-15` is 5.67 dB, before the gate's wiring, the supply wires and the output's headroom. Three attempts in the network of `kouzin size`, each a run of its search with one constraint moved, at the committed parasitics (`.venv/bin/python docs/calc/size_attempts.py sg13g2`):

| Attempt | Change | Design | Least S21, predicted |
|---|---|---|---|
| as committed | | 44 fingers, 22 uA/um, Ls 1.3 nH, RL 109 ohm | -1.41 dB |
| 1, current at the idd limit | no margin on 5 mA | 52 fingers, 22 uA/um, Ls 1.2 nH, RL 92 ohm | -1.28 dB |
| 2, RL at the cascode headroom | 0.5 V of drop at 1.08 V | 48 fingers, 22 uA/um, RL 143 ohm | -0.53 dB |
| 3, Ls and Cex on the high-gain side | S11 held at -10 dB, no margin | 40 fingers, 25 uA/um, Ls 1.2 nH | -1.13 dB |

The s21 row stays pending as out of reach with these figures. Its levers are the pad and diode capacitance (117 fF at RFIN in the readback, with 54.5 fF more that the models hide) and Ls below one wire through parallel wires on several LS pads, which the board model does not hold yet.

## Extraction

Magic 8.3.629 ends its resistance extraction in a segmentation fault on a dantenna (the probe of `tests/test_probe.py`, whose case with wiring resistance is an expected miss; a copy of the block without the diodes' marker layer extracts). `signoff/lna_sg13g2.toml` therefore extracts with capacitance only, and `kouzin readback sg13g2` reads such an extraction without wiring resistance. `python -m kouzin.gate sg13g2` computes M1's gate path from the drawing instead, with the typical sheet and cut resistances of Magic's ihp-sg13g2 extract section and the gate poly's 3 ohm a square of the rf model: 2.29 ohm with the channel distributed, of which the via stacks from CC take 1.50 ohm and the channel poly, which the rf model already carries, 0.18 ohm. The rf pair's source and drain bands are 0.315 um wide on Metal2 to Metal4 at 2 um fingers, and their current density is not checked yet.
