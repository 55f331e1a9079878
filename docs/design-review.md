# Review table

Each finding of the design review of the plan, and each case of the second review, has a row here naming what covers it now. "None yet" means that no test or run covers it, and the part stands in `signoff/pending`.

## Design review of the plan

| Finding | Covered by | State |
|---|---|---|
| DR-1 gain ceiling on SG13G2 | `kouzin ceiling KIT` searches the exact network over Ls and Cex for S11 at most -10 dB, and `tests/test_network.py` holds it against an ngspice deck of the ideal network (3e-6 dB on S21). At Cp 235 fF the SG13G2 ceiling is 0.8 to 4.6 dB and near 100 fF 8.8 to 10.4 dB (`docs/equations.md`). The SKY130 diodes are drawn at 42 um2 and 59 um each. The ceiling at the lowest-current corner, with the shortest wire, is the sizing's. | partly; `open:sizing-shortest-wire`, `open:build-lna-sg13g2` |
| DR-2 Eqs. 10, 11 and 13 fail where Cp gives gain | `kouzin.network` holds both forms. The worked case reads 50.3 ohm from Eq. 10 against 22.1 ohm exact, and the exact peak at 667 fF against a/b = 381 fF (`tests/test_network.py`, `tests/test_cli.py`). `tests/test_zin.py` holds the exact curve to the zin bench of both kits within 10% (worst 8.3%), where Eq. 10 is off by up to 91%. The peak position holds on sky130 (+3.2%) and misses on sg13g2. | partly; `open:zin-peak`, `open:eq10-against-zin` |
| DR-3 SG13G2 antenna-diode models hide their capacitance | `kouzin characterise sg13g2` gives the diodes' C and G per area and perimeter at 1 MHz and 5.25 GHz: dantenna 0.937 fF/um2 against 0.020 fF/um2 (`docs/equations.md`, `tests/test_characterise.py`). The zin benches add the hidden capacitance at RFIN as a bench element computed from the drawn diodes (54.5 fF on SG13G2), and the prediction uses the 1 MHz capacitance. The rf bench of the SG13G2 block and the datasheet are not built. | partly; `open:build-lna-sg13g2`, `open:datasheet-sg13g2` |
| DR-4 NF referral in ngspice | `tests/test_noise_figure.py` runs the rf bench's noise lines on a matched 3 dB pad at -40, 27 and 125 C and holds 10 log10(1 + T/290) within 0.05 dB. The source and load ports are noiseless and the source noise enters by formula (`docs/benches.md`). | covered |
| DR-5 constant-gm bias current over corners | `kouzin characterise KIT` runs the block's constant-gm cell, referenced to the input device's type, at the six locked corners and -40, 27 and 125 C: greatest ratio 1.496 (sky130) and 1.717 (sg13g2) at ff_hv and 125 C. The SKY130 cell matches the block's MN1 within 0.2% (`tests/test_bias_cross_check.py`). The rf bench prints idd_ma at every corner on the extracted netlist, where the block draws 2.73 mA at tt and 27 C and 4.52 mA at ff_hv and 125 C (1.66 times) in the signoff run with wiring resistance and supply bondwires. The cascode gate is fed from a bias node. | covered for the cell; the sizing from the ratio is the next issue's |
| DR-6 start-up of the bias cell is never exercised | The powerup bench runs the three ramps at every corner and temperature on both extracted blocks, and the startup row passes (SR-5 below). | covered |
| DR-7 gain word against the locked rows | None yet. | `open:gain-word` |
| DR-8 planted faults that may not fail their rows | None yet. | the `open:fault-*` rows |
| DR-9 optimistic noise from the kit models | `kouzin characterise` reports NFmin 0.053 dB for sky130 and 0.63 dB for sg13g2 (rf variant, with gate resistance). `kouzin.noise` uses NFmin, Rn and Yopt directly and gives gamma, delta and c only below a condition number of 100. The block is extracted with wiring resistance, and no datasheet exists yet. | partly; `open:datasheet-sky130` |
| DR-10 the sizing never aimed at S21 | `kouzin size` takes the design of greatest least S21 over the locked points, searching M1's density from 6 to 40 uA/um with its fingers, Ls and Cex on the exact network, with M1's current and drain voltage from the block's own operating point at each point and the supply wires' admittance at RFIN read back from the extraction (Sizing of lna_sky130, Sizing with kouzin size). Pass 1 moved the least extracted S21 from 9.18 to 9.75 dB. With the supply wires in the network, pass 4 moved the worst S11 to -9.34 dB at the cost of S21 (8.70 dB least); the network reads S21 0.9 to 1.2 dB above the extraction. | partly; `lna_sky130:spec:s11`, `lna_sky130:spec:s21`, `open:sizing-gain-prediction` |
| DR-11 sizes file generated and corrected by hand | `sizes/sky130.spice` is written only by `kouzin size sky130` from `sizes/sky130.fixed` and `sizes/sky130.parasitics`, which `kouzin readback sky130 --write` renews. make never rewrites it, and signoff's rebuilt check holds it to the copy that `make` writes in `build/rebuilt` (`signoff/lna_sky130.toml`). `tests/test_size.py` runs the command twice and compares the bytes. | covered |
| DR-12 worst supply current on a crossing | `python -m kouzin.bias sky130` runs the block's schematic at 81 combinations of process (tt, ss, ff), passives (low, typ, high), supply (1.62, 1.8, 1.98 V) and temperature (-40, 27, 125 C). On pass 4 the greatest supply current is 4.61 mA at ss with low passives, 1.98 V and 125 C, above the 4.50 mA of the worst locked point (ff_hv, 125 C), and M1's least gm is 23.0 mS at ff with high passives, 1.62 V and 125 C. The current crossing is a corner of the project's own configuration (`signoff/lna_sky130.toml`), where the extracted block of pass 4 draws 4.41 mA at 125 C. The gm crossing, run once as a corner on pass 1, gave S21 of 9.15 dB and an S21 spread of 3.02 dB against the goal of 3, so it stands as `open:corner-least-gm` until the spread comes down. M1's gm spreads 1.68 times against the aim of 1.3. The best cell found on the schematic, a cascoded replica core of M1's own fingers (`tests/cases/bias_replica_core.spice`), reaches 1.37 times and 3.87 mA, and is not drawn. | partly; `open:corner-least-gm`, `lna_sky130:spec:s21` |
| DR-13 a diode of another size kept the bench's hidden capacitance | The SG13G2 board model adds the capacitance that the antenna-diode models hide at 5.25 GHz at RFIN and at LS as an expression of the sizes file's esd_w and esd_l, with per-area and per-perimeter figures from `kouzin characterise sg13g2` (0.917 fF/um2 and 0.0092 fF/um for dantenna at 0 V, 0.547 fF/um2 and 0.0219 fF/um for dpantenna 1.2 V reverse), the dantenna's part to VSS and the dpantenna's to VDD. `tests/test_bench_sg13g2.py` runs the element in ngspice from a copy of the sizes file, holds it to a hand calculation (54.53 fF for 1.3 by 27.7 um), and with esd_w tripled finds the area part tripled. | covered |
| DR-14 gate resistance over the channel | Magic's resistance extraction on SKY130 does give the channel poly, with each finger's gate terminal lumped at mid-channel, so the premise of the finding was wrong and no pending row is needed. `python -m kouzin.gate sky130 NETLIST` computes M1's gate resistance from the path as `layout/lna.py` draws it, with the kit's sheet and cut resistances from Magic's sky130A technology file. For the 32 fingers of pass 4 it is 7.58 ohm with the channel distributed (R_f/12 a finger) and 15.96 ohm with the terminal at mid-channel (R_f/4), 5.1% above the extracted 15.18 ohm. `tests/test_gate.py` draws and extracts the block and holds the two within 15%. At tt and 27 C on the schematic of pass 1 the extracted figure costs 0.60 dB of NF and 0.43 dB of S21 and the physical one 0.30 dB and 0.21 dB (`docs/calc/gate_resistance_nf.py`, Gate resistance of M1). | covered; signoff carries Magic's lumped figure, about 0.3 dB of NF pessimistic at tt |

## Second review of the plan

| Case | Run that shows it | Outcome |
|---|---|---|
| SR-1 Ls has no lower bound | `python docs/calc/second_review.py`: with the exact network the gain rises from 7.8 dB at 1 nH to 12.2 dB at 0.3 nH, S11 below -10 dB throughout, so a search for gain ends at a wire too short to bond. The case holds. `kouzin size` searches Ls from one 1 mm wire (1 nH) up, and `tests/test_size.py` holds its grid. | covered for SKY130; parallel wires on several LS pads are not drawn |
| SR-2 IIP3 from the weaker IM3 product | The arithmetic of the case (-9 dBm against -11 dBm) holds by inspection. | not built yet: the rule is in `docs/planned-parts.md`; `open:bench-ip3` |
| SR-3 stability sweep stops below the capacitive region | The rf bench sweeps mu a second time from 7.2 GHz to where a twin of M1 at the corner's bias loses power gain, found in the same run (Benches), and the project's stability row states -40, 27 and 125 C and runs at every corner; the least mu of pass 4 is 1.003 at 45 GHz, where \|S22\| is 0.99. | fixed; the figure is a floor set by the output, `open:stability-above-band` |
| SR-4 hand-over views lack the hidden ESD capacitance | `python docs/calc/second_review.py`: Lg 4.67 nH on the die against 6.49 nH from a view that lacks 60 fF, and S11 -5.3 dB with the latter. The case holds. | not built yet: the rule is in `docs/planned-parts.md`; `open:view-s2p`, `open:view-verilog-a` |
| SR-5 start-up ramps too fast to need the start-up path | The powerup bench of both builds ramps the supply from zero in 10 ns, 10 us and 10 ms through the board's supply model at every locked corner and at -40, 27 and 125 C on the extracted block, and the project's startup row holds the settled supply current within 0.95 to 1.05 of its operating point: 0.99891 at worst on lna_sky130 (ss_lv, -40 C) and 0.999956 on lna_sg13g2. With MS1 removed on a copy (`tests/faults/powerup_ms1_removed.patch`) the SKY130 cell stays off at tt and -40 C (ratio 1.9e-6) and the row fails (`tests/test_powerup.py`). At tt and 27 C it starts without MS1, because the board's 10 nH feed rings the die supply up to 3.15 V after the 10 ns ramp, and the SG13G2 cell starts without MS1 to MS3 at every point (Benches). | covered on SKY130; on SG13G2 the row does not show the start-up path is needed |
| SR-6 the LS pad has no ESD path | `tests/test_ls_esd_path.py`: 1 mA into LS with RFIN and both rails grounded drives LS 165 V above the gate without LS diodes and 0.85 V with them. The case held. | fixed: LS has a diode to VSS and a diode to VDD of the RFIN size, and their capacitance is in the schematic and the layout from this first cut |

Stability note. The second sweep of SR-3 has a weakness of its own. Near its top S21 vanishes and |S11| approaches 1, so mu approaches 1/|S22| from above, and the least mu of that sweep is a floor set by the output rather than a margin.

Powerup note. `docs/calc/powerup_study.sh` ramps VDD from zero in 10 ns, 10 us and 10 ms on the schematic netlist of the first cut's pmos-referenced cell at tt and 27 C, with and without the start-up devices MS1 to MS3, and reads the supply current at three times the ramp. With them that cell reached 2.49 mA after each ramp, and without them it stayed off after each ramp, at 3.9 nA, 0.60 nA and 0.042 nA. On the repaired nmos-referenced cell the same script gives 2.80 mA with them, and without them the cell stays off only after the 10 ns ramp and starts after the 10 us and 10 ms ramps. The case's claim is therefore wrong for these cells at this point, but its rule is sound and kept: the powerup bench runs all three ramps at every corner and at -40, 27 and 125 C.
