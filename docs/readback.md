# Readback of the extracted block

`kouzin readback KIT [--netlist FILE] [--write]` reads the netlist that `signoff extract signoff/lna_KIT.toml` writes with wiring resistance (`build/extracted/lna_KIT.spice` unless `--netlist` names another), takes from it the parasitics of the input network, and solves Cex and Lg again with the exact network. The ngspice runs go to `build/kouzin/KIT/readback` unless `--folder` names another place. With `--write` it also writes the parasitics to `sizes/KIT.parasitics`.

## Nets

Magic splits every net into pieces, named `NET__piece`, joined by resistors. It also writes resistors of megohms up to 1e15 ohm between pieces, which join nothing at 2.4 GHz. Pieces joined by resistors under 1 Mohm are taken as one node; on lna_sky130 the largest resistor that a net needs to be whole is 2.8 kohm. The readback stops when that wiring joins two names, and when a piece of RFIN or LS is not reached by its port's wiring.

## Capacitance

The capacitors of the extraction are wiring capacitance. Devices are not summed: the exact network models CC, Cex and M1 itself, and the ESD diodes are added from their sizes. A net counts as AC ground when it is VSS, VDD or a net that a MiM ties to VSS (on lna_sky130 vbn, vcas and vdv). The network takes the wiring thus:

| Wiring | Goes into |
|---|---|
| RFIN to AC ground | Cp, with the RFIN diodes |
| LS to AC ground | the source node, with the LS diodes |
| the gate (CC's other plate) to AC ground | Cgb |
| the gate to LS | Cgs, so that Cex stays the MiM alone |
| the gate to M1's drain net | Cgd |
| RFIN to the gate, across CC | CC |

Every other coupling of RFIN, LS and the gate is left out and printed by pair of nets.

## Diodes and resistance

Each diode on RFIN or LS must be the kit's n diode from VSS or its p diode to VDD. Its capacitance is the per-area and per-perimeter figure of `kouzin characterise` at 1 MHz times the area and perimeter that the extraction gives it, with the n diode at 0 V and the p diode 1.8 V reverse, both pads sitting at 0 V. The conductance at the kit's frequency joins Gp.

The resistance from CC's top plate to M1's gates taken together and from the LS pin to M1's sources taken together comes from the wiring solver of `python -m kouzin.wiring`. The network takes them as a series gate resistance and a series source resistance.

## Admittance at RFIN

Two ac runs of the extraction at tt and 27 C give the admittance at RFIN at the kit's frequency, with a 1 A source into RFIN, LS on its bondwire and RFOUT on 50 ohm behind the board's DC block. In the first VDD and VSS are ideal, in the second they come through the board's supply bondwires and decoupling (`board_supply`). The difference is what the supply wires add at the pad, and `kouzin size` puts it at the pad of its network. `tests/test_readback.py` holds both runs to a hand calculation on a pad of 100 fF to VSS, where the wire adds 2.3% of capacitance, against a tolerance of 0.01%.

## Re-solve

M1 and M2 are biased as the extraction biases them: an ngspice op of the extracted block at tt and 27 C, with RFIN at 0 V and LS to ground through its bondwire, gives the mean Vgs and Vds of each finger from its node voltages. The exact network is then built from the characterisation at that bias, as the zin comparison builds it, with the parasitics above. Cex is solved for Re(Zpad) = 50 ohm nearest the drawn Cex, and Lg for Im(Zin) = 0, as `kouzin match` solves them. Where no Cex reaches 50 ohm, the Cex of the peak of Re(Zpad) is given with its Lg and a note, and the command exits 1. A re-solved Cex is also given as the side of a square MiM, from the kit's figures per area and per perimeter.

The command exits 0 when it found a 50 ohm match and its Lg, 1 on a fault (one line on stderr) or without a match, and 2 on a usage error.

## The parasitics file

`sizes/KIT.parasitics` holds `.param` lines that `kouzin.sizes` reads. Its first line is a comment with the command, the extraction it read and the first 16 hex digits of that file's SHA-256. The file is written under a temporary name and renamed, and the same extraction gives the same bytes. A figure that is not positive is refused, because a sizes file holds positive numbers only.

| Name | Figure |
|---|---|
| rfin_shunt_ff, ls_shunt_ff | wiring capacitance of the pad to AC ground |
| rfin_diodes_ff, ls_diodes_ff | the pad's diodes at 1 MHz |
| gate_shunt_ff | wiring capacitance of the gate to AC ground |
| gate_source_ff, gate_drain_ff | the gate's wiring to LS and to M1's drain net |
| cc_parallel_ff | RFIN to the gate, across CC |
| gate_ohm, source_ohm | the two wiring paths |
| gate_fingers | M1's finger count in the extraction, to which gate_ohm belongs |
| rfin_ideal_us, rfin_ideal_ff | admittance at RFIN at the kit's frequency, supply ideal, as conductance and capacitance |
| rfin_supplied_us, rfin_supplied_ff | the same through the board's supply bondwires |

## Figures of lna_sky130

`kouzin readback sky130 --netlist NETLIST --write`, on the extraction of pass 3 of the sizing loop (Sizing of lna_sky130, Sizing with kouzin size), gives the figures below. They are the parasitics from which `kouzin size` wrote pass 4, the committed block.

| Net | To VSS | To VDD | To bypassed nets | Shunt | Diodes |
|---|---|---|---|---|---|
| RFIN | 69.07 fF | 11.26 fF | 0.10 fF | 80.43 fF | 82.60 fF |
| LS | 63.57 fF | 16.25 fF | 3.80 fF | 83.62 fF | 82.60 fF |
| gate | 17.49 fF | 0.21 fF | 11.30 fF | 29.01 fF | |

The gate couples 8.69 fF to LS and 4.75 fF to M1's drain, and RFIN couples 91.09 fF to the gate across CC. Of the about 170 fF that the extraction adds at RFIN in the sizing record (Sizing of lna_sky130, Retune on the extracted cell), 91 fF lies across CC and is not shunt. Left out are LS to M1's drain (30.0 fF), LS to RFOUT (12.4 fF) and the gate to RFOUT (2.85 fF), and couplings under 0.05 fF. The wiring resistance is 15.183 ohm at the gate and 1.294 ohm at the source, for 32 fingers.

M1 sits at Vgs 0.801 V and Vds 0.610 V and carries 2.401 mA, which gives gm 29.90 mS and, with the gate's wiring, Cgs 133.3 fF, Cgd 44.1 fF and Cgb 61.5 fF. Cp is 163.0 fF and the source node 166.2 fF. The admittance at RFIN is 1200.2 uS and 384.4 fF with the supply ideal, and 936.8 uS and 398.6 fF through the supply wires.

| Point | Cex | Lg | Re(Zpad) | Im(Zin) | S11 |
|---|---|---|---|---|---|
| drawn | 3.04 by 3.04 um, 20.35 fF | 11.000 nH | 35.63 ohm | -6.76 ohm | -18.29 dB |
| drawn Cex, Lg re-solved | 3.04 by 3.04 um, 20.35 fF | 11.449 nH | 35.63 ohm | 0 | -20.51 dB |
| peak of Re(Zpad) | 10.91 by 10.91 um, 244.53 fF | 8.100 nH | 40.19 ohm | 0 | -24.31 dB |

No Cex brings Re(Zpad) to 50 ohm: the network's peak is 40.19 ohm, so the command exits 1. S11 includes the loss of Lg at the board's Q of 30, which adds about 5 ohm to Re(Zin). The re-solve leaves the supply wires out. With them the pad's real part falls by about a quarter, which is why the signoff run reads S11 of -11.28 dB at tt where this table reads -18.29 dB.

## Checks

`tests/test_readback.py` holds the sums, the diodes and the two resistances of a hand-written extraction to figures worked by hand, and the limit of 1 Mohm just either side. The RFIN sum of the block is held against an ngspice ac run of the extraction at 1 MHz, on a fresh extraction of the block as committed that the tests make with `signoff extract`, with CC and RP taken out, CC's gate plate held at AC ground, and VDD, VSS and LS at AC ground within 1%. On the pass 0 extraction the run gave 254.158 fF where the wiring to every net and the diodes add up to 254.159 fF. The re-solved point is held against ngspice's run of the same network, and a re-solved 50 ohm match gives S11 under -50 dB there.

## Limits

The readback is a small-signal picture at tt and 27 C. It leaves out what the network cannot place: the couplings of LS to M1's drain and to RFOUT, and of the gate to RFOUT. Magic lumps M1's channel poly at mid-channel, so the gate resistance is about twice its physical value ([Gate resistance of M1](gate-resistance.md), Figures). The bondwires' own capacitance is not in the network, and the supply wires enter only through the admittance at RFIN read at tt, and the exact network's peak of Re(Zin) still misses the zin bench's (the open row zin-peak). On pass 0 the Lg re-solved at the drawn Cex, 10.14 nH, lay about 1 nH above the 9.2 nH that the retune on the signoff bench had chosen.
