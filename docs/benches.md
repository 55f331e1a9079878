# Benches

The SKY130 benches place the block lna_sky130 between two 50 ohm ports, on a model of the board and package built from ideal elements. The board model is a set of subcircuits in `benches/sky130/board.spice`, and signoff includes it with the sizes file ahead of every deck, so a deck only instantiates the subcircuits and the block by name. None of these elements is ever part of the block.

## Board and package model

Lg, Ls and the input bondwire length are the parameters `lg_nh`, `ls_nh` and `wire_mm` of the sizes file. The Q, the bondwire figures, the board decoupling and the DC block value are stated once, as parameters of the board model.

Every bondwire is the subcircuit board_bond: 1 nH and 0.3 ohm for each mm, with its capacitance to the board's ground plane split between its two ends. That capacitance is 15 fF for each mm, from 2 pi e0 / acosh(h/r) for a 25 um wire about 250 um over the plane. Without it the die floats far above the band, where its supply reaches the board through the VDD and VSS wires alone, and the second mu sweep reads the floor 1/|S22| of about 1 set by the output (`docs/calc/supply_wires.sp`, [Sizing of lna_sky130](sizing-sky130.md)).

| Subcircuit | Part | Model | Value |
|---|---|---|---|
| board_dc_block | DC block at the source and at the load | capacitor | 100 pF |
| board_lg | Lg, the whole input inductance | board inductor in series with one input bondwire | L = lg_nh less one bondwire, R from a Q of 30 at 2.4 GHz |
| board_bond | one bondwire | series L and R, with half of its capacitance at each end | 1 nH, 0.3 ohm and 15 fF for each mm |
| board_wire | input bondwire, inside board_lg | board_bond | wire_mm |
| board_ls | Ls, the bondwire from the LS pad to board ground | board_bond | ls_nh at 1 nH per mm |
| board_supply | VDD and VSS | one board_bond each, the board supply decoupled by a capacitor with its own series L and fed through an inductor | 1 mm wires, 100 nF with 0.5 nH and 0.05 ohm, 10 nH feed |

The input match of lna_sky130 assumes the supply bonding of board_supply, one 1 mm wire on each of VDD and VSS, and holds only with it ([README](../README.md)).

## rf bench

The rf bench drives the block from port 1 and loads it with port 2. Both ports are ngspice port sources of 50 ohm.

| Block port | Connection |
|---|---|
| RFIN | port 1 through the source DC block and Lg |
| LS | ground through Ls |
| RFOUT | port 2 through the output DC block |
| VDD | voltage source at `{vdd}` through board_supply |
| VSS | ground through board_supply |

| Analysis | Range | Figures |
|---|---|---|
| op | | idd_ma |
| sp | 0.1 to 7.2 GHz, 10 MHz steps | s11_db and s21_db at 2.4 GHz, mu_min |
| ac | 10 GHz to 3 THz, 20 points a decade, on a twin of M1 | gain_top_hz |
| sp | 7.2 GHz to gain_top_hz, 100 points a decade | mu_min |
| ac and noise | 2.4 GHz | nf_db, from the post script |

| Figure | Unit | Meaning |
|---|---|---|
| idd_ma | mA | current drawn from VDD by the whole block |
| s11_db | dB | input reflection at 2.4 GHz |
| s21_db | dB | gain at 2.4 GHz |
| nf_db | dB | noise figure from a 50 ohm source at 290 K, at 2.4 GHz |
| mu_min | | least Edwards-Sinsky factor mu = (1 - \|S11\|^2) / (\|S22 - D S11*\| + \|S12 S21\|), D = S11 S22 - S12 S21 |

mu_min is printed once for each sweep, and the lower of the two lines is the figure (signoff judges every value printed under the name). The second sweep is needed because Ls resonates with the capacitance of the LS node (1 nH with about 200 fF of diodes, pad and source junctions is 11.3 GHz), above which the degeneration is capacitive and the gate can show negative resistance. It ends where M1 at the corner's bias loses power gain. The bench holds a bare twin of M1 (its fingers, width and length) outside the block, takes the DC current of the Ls bondwire through a 0 V source into the twin diode-connected through a choke, sets two more twins to the twin's gate voltage with the drain at the same voltage, drives the gate of one and the drain of the other, and finds Mason's U from their y parameters. gain_top_hz is the highest frequency of the ac sweep where U exceeds 1, and the second sp sweep ends there. On the pass 4 block it is 742 GHz at tt and 27 C and 1.18 THz at ss_lv with low passives. The least mu of the second sweep did not move with the new end: on pass 4 at ff_hv and -40 C it is 1.0029 at 45 GHz, where \|S22\| reaches 0.991, so the figure sits on the floor 1/\|S22\| that the output sets there, not on a margin. `tests/test_bench_sg13g2.py` holds the twin of the SG13G2 bench to the bare device's own two-port at 100 uA/um within 10% (58.8 GHz) and the two benches' twins to each other.

## Noise figure

NF follows the IEEE definition with the source at 290 K. The port sources of ngspice 45 are noiseless in `.noise`, so the deck writes the output noise density N of every other part (each at the simulation temperature), the gain H from the source EMF to the output and the source resistance Rs to `nf_terms.txt` in its run folder, and the post script `python3 -m kouzin.noise_figure` prints NF = 10 log10(1 + N / (\|H\|^2 4 k 290 Rs)). The formula is used because a resistor's `temp=` and `dtemp=` give a wrong or a noiseless source in ngspice without a warning (design review, DR-4 NF referral in ngspice).

The ac value of a port source is the EMF behind its 50 ohm, so H is half of S21 between 50 ohm ports. The load port is noiseless as well, because its noise belongs to the next stage.

| Term in nf_terms.txt | Unit | Meaning |
|---|---|---|
| output_noise_v2_hz | V^2/Hz | N at the port 2 node |
| gain_from_emf | V/V | \|H\| |
| source_ohm | ohm | Rs, the z0 of port 1 |

The post script fails with a message and a non-zero exit when the file is missing, or when a term is missing, repeated, unknown, empty or not a finite number.

The arithmetic is checked on a matched 3 dB resistive pad between the same two ports, measured with exactly the lines of the rf bench. It must read 10 log10(1 + T/290) within 0.05 dB at -40, 27 and 125 C, which is 3.09 dB at 27 C.

## nf_check

nf_check takes the noise figure of the rf bench a second way, from a transient with `trnoise` sources, at one static case: tt, 1.8 V and 27 C, seed 1, on the schematic netlist `build/netlist/lna_sky130.spice` with the rf bench's board. The extracted block has a device for each finger and a resistor for each wire, and a transient of it does not fit in a CI run. signoff does not run it; `python -m kouzin.nf_check FOLDER` does, in three ngspice runs, and exits non-zero when the two figures differ by more than 0.3 dB or when an output is missing or unreadable. `tests/test_nf_check.py` runs it.

| Run | Deck | What it gives |
|---|---|---|
| noise | `benches/sky130/nf_check.sp` with its own control lines | the rf bench's noise figure lines at 2.4 GHz, the same gain and noise from 2.0 to 2.8 GHz in 5 MHz steps, and `.noise` at 2.4 GHz with the contribution of every noise generator |
| transfer | the same | for each noisy device, \|V(out)\| at 2.4 GHz for 1 A between its terminals, with the port's ac source at 0 |
| transient | `benches/sky130/nf_check.sp` | 10 us after 100 ns of settling, with every noise source as `trnoise` |

Every device with a non-zero contribution in `.noise` gets one `trnoise` current source between its terminals: drain and source of a transistor, the two ends of a resistor, diode or board resistor, 29 in all. Its density is the device's output noise at 2.4 GHz divided by \|Z\|^2, Z the transfer of that current to the output, so that the transient puts at the output what `.noise` reports for the device. The source's noise is a `trnoise` voltage in series with port 1, at 4 k 290 Rs written in the deck. `trnoise` draws a gaussian value of rms NA every noise step (100 ps) and joins the values by straight lines, which is a one-sided density of 2 NA^2 step sinc^4(f step); the deck sets NA from each density by that formula, and the analysis divides the output by sinc^4. 33 tones of 0.3 mV, 25 MHz apart from 2.0 to 2.8 GHz, in series with the source, give the gain from the EMF in the same run, and each falls on a whole bin of the window.

The output is interpolated (cubic Hermite) onto an even grid of 4.3 points a noise step, which does not lock to the `trnoise` corners, and transformed over the whole window. F at each bin is S / (\|H\|^2 4 k 290 Rs sinc^4), with \|H\|^2 interpolated between the tones and the bins within 2 of a tone left out. Both figures are the mean of F over the same bins, the `.noise` one from the rf bench's arithmetic on the sweep. A bin is one periodogram value, whose spread is its own mean, so M bins give one standard deviation of 4.34 / sqrt(M) dB: 7840 bins (10 us by 800 MHz, less the tone bins) give 0.049 dB, and 0.3 dB is six of those.

| Figure, tt and 27 C, seed 1 | Value |
|---|---|
| rf bench at 2.4 GHz, `rf.sp` on the schematic | 1.4494 dB |
| the same lines in the noise run of nf_check | 1.4561 dB |
| `.noise`, mean over 2.0 to 2.8 GHz | 1.5580 dB |
| transient, mean over 2.0 to 2.8 GHz | 1.5481 dB |
| difference | -0.010 dB |
| one standard deviation | 0.049 dB |
| gain from the EMF at 2.4 GHz, transient and ac | 1.6546 and 1.6501 |

The two figures at 2.4 GHz differ because ngspice's SPARSE solver keeps the pivot order of the first analysis of a run, which is the `sp` sweep in the rf bench and the gain sweep here; with `.option pivrel=0.9` the ac gain is smooth in frequency, and without it it jumps by up to 0.5 % every few MHz. A source injected at a device's terminals has a slightly different shape over the band from the device's own generators: from ac sweeps of each transfer, the injected noise reads 0.005 dB below `.noise` over the band. With the device sources taken out, a transient of 60 us (seed 5) reads 0.107 dB with a standard deviation of 0.020 dB where 0 is expected, so the transient adds about 2.5 % of the source's output noise of its own; the cause is not found.

A source density off by a factor of 2 is caught; these runs are 2 us long (1440 bins, 0.12 dB).

| Source density | Expected difference | Difference |
|---|---|---|
| 2 times 4 k 290 Rs | +2.30 dB | +2.58 dB |
| 0.5 times 4 k 290 Rs | -1.87 dB | -1.79 dB |

The run takes 54 s on one core, and `tests/test_nf_check.py` 80 s (`taskset -c 6 .venv/bin/python -m pytest -q tests/test_nf_check.py`).

## SG13G2 bench and board

The SG13G2 rf bench, `benches/sg13g2/rf.sp`, places lna_sg13g2 exactly as the SKY130 bench places lna_sky130, with the same port connections, the same measurement lines and the same noise terms file. signoff includes `sizes/sg13g2.spice` and `benches/sg13g2/board.spice` ahead of the deck through the `[spice]` include list of the configuration, as for SKY130. The board model holds the same subcircuits, set for 5.25 GHz.

| Subcircuit | Part | Model | Value |
|---|---|---|---|
| board_dc_block | DC block at the source and at the load | capacitor | 100 pF |
| board_lg | Lg, the whole input inductance | board inductor in series with one input bondwire | L = lg_nh less one bondwire, R from a Q of 30 at 5.25 GHz, board part at most 4.7 nH |
| board_bond | one bondwire | series L and R, with half of its capacitance at each end | 1 nH, 0.3 ohm and 15 fF for each mm |
| board_wire | input bondwire, inside board_lg | board_bond | wire_mm |
| board_ls | Ls, the bondwire from the LS pad to board ground | board_bond | ls_nh at 1 nH per mm |
| board_supply | VDD and VSS | one board_bond each, the board supply decoupled by a capacitor with its own series L and fed through an inductor | 1 mm wires, 100 nF with 0.5 nH and 0.05 ohm, 10 nH feed |
| board_esd_hidden | capacitance that the diode models hide, at RFIN and at LS | capacitor from the pad to VSS for dantenna and to VDD for dpantenna | from esd_w and esd_l, as below |

The largest board part is 4.7 nH because a small wirewound part of that value self-resonates near 1.5 times 5.25 GHz.

### Hidden diode capacitance

The SG13G2 antenna-diode models put about 2e5 ohm um2 of resistance in series with the junction, so at 5.25 GHz they show a few percent of the capacitance that they show at 1 MHz. The junction is physically there at RF, so the bench adds the difference at each pad as board_esd_hidden. Each diode is drawn as esd_w by esd_l um, and its hidden capacitance is the per-area figure times esd_w esd_l plus the per-perimeter figure times 2 (esd_w + esd_l). The figures are the 1 MHz capacitance less the 5.25 GHz capacitance from `kouzin characterise sg13g2` at tt and 27 C, with each diode at its pad's DC level: RFIN and LS are at 0 V, so dantenna is at 0 V and dpantenna is reverse biased by 1.2 V.

| Diode | Connection | Bias | Per area (fF/um2) | Per perimeter (fF/um) |
|---|---|---|---|---|
| dantenna | VSS to the pad | 0 V | 0.91716 | 0.0092314 |
| dpantenna | the pad to VDD | 1.2 V reverse | 0.54702 | 0.021879 |

The figures are taken once, at tt and 1.2 V, so the element does not follow the process or supply corners. For diodes of 1.3 by 27.7 um (36.01 um2 and 58 um) this is 33.56 fF to VSS and 20.97 fF to VDD, 54.53 fF at each pad. Tripling esd_w (the esd_triple fault) triples the area part and moves the perimeter part by its own formula. `tests/test_bench_sg13g2.py` checks both from ngspice runs of the element and holds the figures against a fresh characterisation.

### rf bench

| Analysis | Range | Figures |
|---|---|---|
| op | | idd_ma |
| sp | 0.1 to 15.75 GHz, 10 MHz steps | s11_db and s21_db at 5.25 GHz, mu_min |
| sp | 15.75 to 65 GHz, 100 points a decade | mu_min |
| ac and noise | 5.25 GHz | nf_db, from the post script |

The second sweep ends above the frequency at which the bare input device loses power gain. With rfmode=1 the kit model carries the gate resistance, so that frequency is far lower than on SKY130. The run is `tests/cases/sg13g2_m1_power_gain.sp`, 10 fingers of 2 um at 0.6 V, checked by `tests/test_bench_sg13g2.py`.

| Process | Temperature | Density | U = 1 |
|---|---|---|---|
| tt | 27 C | 100 uA/um | 58.8 GHz |
| ss | 27 C | 100 uA/um | 58.6 GHz |
| tt | -40 C | 100 uA/um | 60.4 GHz |
| tt | 27 C | 250 uA/um | 63.0 GHz |

## powerup bench

`benches/KIT/powerup.sp` places the block on the rf bench's board and supply model, with its ports as 50 ohm resistors. The supply source ramps from zero to the corner's `{vdd}` in 10 ns, 10 us and 10 ms, each a transient from zero with `uic` that runs 5 us past the end of its ramp, and holds `{vdd}` for an `op` of the same deck. The post script `python3 -m kouzin.powerup` reads the three ratios from the run's output and prints ibias_ratio, the one farthest from 1. The row startup holds it between 0.95 and 1.05 at every corner and at -40, 27 and 125 C.

The bias current is the block's supply current, not the reference current of the cell. It is read by the bench, so it needs no device or inner net of the block, which the extraction renumbers and splits; it carries M1's current, which the cell sets through the replica, so a cell that settles anywhere but its point moves it; and its operating-point value is the rf bench's idd_ma. It is read at the VDD pin through a 0 V source, because the supply source also carries the ringing of the board's decoupling (10 nH feed and 100 nF, 5 MHz, falling by e in 0.4 us), which after the 10 ns ramp takes about 6 us to fall below 0.1% of the block's current.

| Figure | Unit | Meaning |
|---|---|---|
| ibias_operating_ma | mA | supply current at the operating point |
| ibias_settled_ma_10ns, _10us, _10ms | mA | supply current at the end of each ramp's run |
| ibias_ratio_10ns, _10us, _10ms | | each ramp's settled current over the operating point |
| ibias_ratio | | the ratio farthest from 1, from the post script |

The distance from 1 is taken on the ratio, not on its logarithm. The limits lie 0.05 on either side of 1, so the pick fails the row whenever any ramp does; by the logarithm, 0.951 would be picked over 1.0501. The post script fails when an output is missing, repeated, not a number or not finite, or names a ramp the bench does not run.

| Ramp | Run | Largest step |
|---|---|---|
| 10 ns | 5.01 us | 1 ns |
| 10 us | 15 us | 1 us |
| 10 ms | 10.005 ms | 1 ms |

The largest step is a tenth of the ramp, so that the solver cannot step over a slow ramp. The transients use KLU, which on the extracted SKY130 block is about six times faster than the default solver, while the operating point keeps the default, because KLU does not converge it there and ngspice then goes on from a zero solution with only a warning. The SKY130 deck sets abstol to 1 nA: the pd2nw diodes carry a series resistance of 600e-12 ohm, and at 1 pA Newton takes about 50 iterations a step while the supply is low. With 1 nA the 10 ms run takes about 10 s, and the ratios at tt and 27 C move by less than 2e-4.

One run takes 34 s on the extracted lna_sky130 and 15 s on the extracted lna_sg13g2, at tt and 27 C on one core, so the bench adds about 5 minutes to the signoff run of lna_sky130 (21 points) and 2 minutes to that of lna_sg13g2 (18 points) on two cores.

The board shapes the fast ramp. Behind the 10 nH feed and the 100 nF decoupling, a 10 ns ramp at the source reaches the die as a 5 MHz ring that peaks at 3.15 V on the extracted lna_sky130 at tt (1.8 V) and 27 C, so the die sees neither a 10 ns edge nor a clean supply.

### Start-up

`tests/test_powerup.py` runs the bench through `signoff sim` on the schematic of lna_sky130 with MS1 removed (`tests/faults/powerup_ms1_removed.patch`). At tt and -40 C the cell stays off after the 10 ns and 10 us ramps, and ibias_ratio is 1.9e-6. On the board, at tt and 27 C, the same cell starts after all three ramps; with the supply bondwires alone, or straight on the supply as in `docs/calc/powerup_study.sh`, it stays off after the 10 ns ramp (2.1e-4 at the end of the run). Over the 21 points on the schematic, without MS1:

| Ramp | Points where the cell stays off (ratio below 1e-4) |
|---|---|
| 10 ns | every point at -40 C, tt_lv and ss_lv at 27 C (9 of 21) |
| 10 us | every point at -40 C, tt_lv, ss_lv and ss_hv_res_low at 27 C (10 of 21) |
| 10 ms | ss_lv at -40 C (1 of 21) |

The lna_sg13g2 cell starts without MS1 at all 18 points after every ramp on the board, with every ratio within 1e-4 of 1. Without MS1 to MS3 it starts as well, at tt and 27 C, tt and -40 C and ss_lv and -40 C, on the supply bondwires alone and straight on the supply; there, after the 10 ns ramp, it reaches 90% of its current in 0.17 us at tt and 27 C and in 1.1 us at ss_lv and -40 C. This bench therefore does not show that lna_sg13g2 needs its start-up path.

## ip3 bench

The ip3 bench, `benches/KIT/ip3.sp`, places the block on the board model exactly as the rf bench of its kit does, with the hidden diode capacitance at RFIN and LS on SG13G2, and drives it with two tones of -30 dBm each. The first tone is port 1 itself and the second is a sine source in series behind it, so both stand behind the port's 50 ohm, and -30 dBm is the power each one makes available (a peak EMF of 20 mV). Port 2 loads the output as in the rf bench. The transient runs 20 ns for the input network to settle and then a window of 50 ns, the shortest that holds whole periods of both tones 20 MHz apart. The plan puts the tones 10 MHz apart; 20 MHz halves the window and the run, which CI needs.

| Kit | Tones | Periods in the window | Step | Points a period of the upper tone |
|---|---|---|---|---|
| SKY130 | 2.40 and 2.42 GHz | 120 and 121 | 5 ps | 83 |
| SG13G2 | 5.24 and 5.26 GHz | 262 and 263 | 5 ps | 38 |

The tones stay at -30 dBm because the ESD diode models stop the SKY130 transient with a time step too small near -20 dBm a tone (at 0.32 ns on the first cut, at M1's node, with trap and gear alike). At -30 dBm the IM3 products follow the input 3 to 1: on the first SKY130 cut a step from -40 to -30 dBm moved them from -101.1 to -71.1 dBm, and on the extracted SG13G2 block at tt and 27 C the stronger one moves by 30.5 dB.

The deck writes the output waveform with its time points to `ip3_out.txt`, and the tone frequencies, the EMF of each tone, the port's resistance and the window to `ip3_terms.txt`, both in the run folder. The post script `python3 -m kouzin.ip3` resamples the waveform evenly over the window with a cubic through the four nearest points, takes out the straight line between the window's two ends, and takes the FFT. It prints

`IIP3 = Pin + (P_fundamental - P_IM3) / 2`

as iip3_dbm, where Pin is the available power of one tone, P_fundamental the mean level of the two tones at the output and P_IM3 the stronger of the products at 2 f1 - f2 and 2 f2 - f1, which gives the lower intercept. The straight line is the drift of the output DC block, which is still charging when the window starts; left in, the jump it makes between the two ends of the window leaks into every bin as 1/k, and in trials on the SKY130 schematic it raised the bins near the tones to about 27 dB under the IM3 products.

The post script fails with one line and a non-zero exit when the window does not hold whole periods of both tones within 1e-5 of a period, when either file is missing, garbled, out of order or does not cover the window, when the waveform has fewer than 20 points a period of the upper tone, when the tones differ in power, when either tone does not stand 10 dB above every other bin within eight tone spacings, and when the stronger IM3 product does not stand 10 dB above the other products there.

### Solver and step

The SKY130 block is extracted with 5247 wiring resistors, and Sparse 1.3 spends about 10 ms on each factorisation of it, against 1.3 ms for KLU. KLU finds the operating point of that block only with a shunt of 1e12 ohm at every node (`.options klu rshunt=1e12`), which moves the supply current by less than 10 ppm. Both decks use it.

The step sets how far the products of the solver sit under the IM3 pair. On the extracted SKY130 block they stand about 30 dB under it, and IIP3 at tt and 27 C moves with the step:

| Kit | Step | IIP3 at tt and 27 C | Run time |
|---|---|---|---|
| SKY130 | 2 ps | -5.81 dBm | 286 s |
| SKY130 | 5 ps | -6.03 dBm | 130 s |
| SKY130 | 10 ps | -5.43 dBm | 69 s |
| SG13G2 | 1 ps | +0.77 dBm | 278 s |
| SG13G2 | 5 ps | +0.99 dBm | 64 s |

Both decks take 5 ps, within about 0.2 dB of the finest run. The run times are for one ngspice thread on a loaded machine.

### Checks

`tests/test_ip3.py` holds the post script to synthetic waveforms, with the stronger IM3 product on either side, a window 10 ps short of whole periods, and missing, garbled and short files. `tests/cases/ip3_polynomial.sp` runs the measurement lines of the SKY130 deck on a block y = a1 x + a3 x^3 that takes its input across a matched 50 ohm, whose intercept is 10 log10((4/3) (a1 / \|a3\|) / (2 * 50) / 1 mW) = -4.77 dBm for a1 = 3 and a3 = -120; the bench reads -4.79 dBm. The slope of the stronger IM3 product from -40 to -30 dBm a tone is checked on the SG13G2 block extracted afresh, at tt and 27 C. On SKY130 the products of the solver beside the IM3 pair stand only about 30 dB under it at -30 dBm, as far as IM3 falls at -40 dBm, so the slope cannot be read there at this step.

### Results

From `make signoff` on commit bfbebf8, on the extracted blocks at every corner and at -40, 27 and 125 C, with the tones 20 MHz apart over a 50 ns window. The row iip3 asks for at least -10 dBm.

| Build | Least IIP3 | Where | Greatest IIP3 | Where |
|---|---|---|---|---|
| lna_sky130 | -8.28 dBm | ss_lv, -40 C | -2.93 dBm | ff_hv, 125 C |
| lna_sg13g2 | -3.55 dBm | ss_lv, -40 C | +4.03 dBm | ff_hv, 125 C |

With the tones 10 MHz apart over a 100 ns window the same blocks read -8.30 and -3.70 dBm at the least point, and one SKY130 run took 118 to 148 s. On 10 of the 21 SKY130 runs KLU reaches the operating point only through ngspice's transient fallback, which signoff notes. Where it was compared with Sparse, at tt and 27 C, the supply current of that point lay 0.07% from Sparse's, within the default reltol.

