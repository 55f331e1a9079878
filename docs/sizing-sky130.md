# First-cut sizing of lna_sky130

The first cut was sized by hand, before the design equations exist as code. Every number in `sizes/sky130.spice` came from one of the runs named below, all on the kit's combined models at tt and 27 C unless a row says otherwise. The later sizing procedure will replace this record.

## Circuit

M1 (input) and M2 (cascode) are 40 fingers of 5 um by 0.15 um each, stacked in one diffusion. The gate of M1 is coupled from RFIN through a 2 pF MiM (CC) and biased from a replica of one M1 finger (MR) through RG. RFIN itself is held at VSS by RP. The ESD network is a diode to VSS and a diode to VDD at RFIN, and the same pair at LS. Cex sits between the gate and LS. RL is a poly resistor from VDD to RFOUT. The bias cell is a constant-gm beta multiplier with its resistor RB in the source of the wide pmos, a start-up path (MS1 to MS3), and MiM decoupling on the M1 bias node and on the cascode gate.

| Port | Net in the schematic | DC level at tt |
|---|---|---|
| RFIN | pad, ESD diodes, bottom plate of CC | 0 V, through RP |
| LS | M1 source, Cex, LS diodes | 0 V, through the Ls bondwire |
| RFOUT | M2 drain, RL | about 1.4 V |
| VDD | supply | 1.8 V |
| VSS | ground and substrate | 0 V |

Three choices differ from the plan's first sketch, each for a reason found in simulation:

- The gate is AC-coupled. With diode_pd2nw_05v5 from the combined model library on a node whose DC path is a large resistor, ngspice's operating point is wrong by tens of millivolts, and the error changes when an unrelated parameter changes. With the diode at RFIN and RFIN biased through RG (10 kohm), the supply current at tt moved between 1.8 and 5.5 mA as Lg alone was swept. The library's model puts a series resistance of 6e-10 ohm (`rs_int`) in the diode, which the solver cannot resolve against the megohm-level node. The same diode on the low-impedance LS node is well behaved. With the coupling cap, M1's gate carries no such diode and the operating point is stable. The case is kept in `tests/cases/pd2nw_high_impedance_node.sp`.
- The bias cell is referenced to a pmos pair. pfet_01v8 needs 1.27 V of VSG for 50 uA at -40 C (W = 16 um, L = 0.5 um), so an nmos-referenced cell, whose diode-connected pmos is stacked on the resistor and the nmos, ran out of headroom at 1.62 V and -40 C and settled at a few microamps.
- The LS pad has its own diode pair. A positive current of 1 mA into LS with RFIN, VDD and VSS grounded drove LS to 165 V in the model without them (no path but the junction breakdown, across the gate oxide and Cex), and to 0.85 V with them. `tests/test_ls_esd_path.py` holds both cases.

## Numbers and their runs

| Size | Value | Source |
|---|---|---|
| M1 finger | 5 um by 0.15 um | `benches/sky130/op_sweep.sp`: at vgs 0.75 to 0.8 V one finger carries 37 to 74 uA with gm/id of 15.2 to 12.6 and fT of 25 to 40 GHz |
| M1 and M2 fingers | 40 each | 2 to 3 mA puts each finger near 0.78 V of vgs, gm about 28 mS for M1 |
| ESD diodes | 42 um2, 59 um perimeter each | the floor of 35 um2 and 58 um, as a 1.5 um by 28 um strip |
| Cp at RFIN, diodes only | 83 fF | ac run of the two diodes at RFIN's 0 V level: 58.8 fF (pw2nd at 0 V) and 23.8 fF (pd2nw at 1.8 V reverse) |
| Ls | 1 nH, one 1 mm bondwire | the shortest wire that reaches from a die pad to the board |
| Cex | 4 um by 4 um (about 35 fF) | hand calculation below, then `benches/sky130/match_sweep.sp` |
| Lg | 12.5 nH, of which 1 nH is the input bondwire | `benches/sky130/match_sweep.sp` |
| CC | 32 um by 32 um (about 2 pF) | ten times Cgs + Cex, so its reactance is folded into Lg |
| RL | res_high_po 5.73 um by 2.2 um (about 200 ohm) | headroom: 0.6 V of drop at 3 mA leaves M2 in saturation at 1.62 V |
| RB | res_high_po 0.69 um by 2 um | set for about 2.9 mA at tt and at most 5 mA at the hot, high-supply corners (`signoff run`, rf bench, idd_ma) |
| RG, RP | res_high_po 0.35 um by 20 um and by 40 um | large against the input network, small against leakage |
| cascode gate | diode-connected nfet over res_high_po 0.69 um by 12 um | 1.2 to 1.5 V over the corners, which keeps M1's drain near 0.45 V |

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

`ngspice -b benches/sky130/match_sweep.sp`, run from the repository root after `make netlist`, on the xschem netlist with the sizes as expressions, at tt, 27 C and 1.8 V, drew 2.87 mA and gave:

| Cex side | Lg | S11 | S21 |
|---|---|---|---|
| 2 um | 12.5 nH | -17.9 dB | 11.42 dB |
| 3 um | 12.5 nH | -21.8 dB | 11.28 dB |
| 4 um | 12.0 nH | -20.5 dB | 11.05 dB |
| 4 um | 12.5 nH | -34.2 dB | 11.07 dB |
| 4 um | 13.0 nH | -25.0 dB | 11.03 dB |
| 5 um | 12.5 nH | -25.3 dB | 10.77 dB |
| 6 um | 12.5 nH | -17.3 dB | 10.37 dB |

The figures after extraction and over the corners are those of the signoff run, not of this sweep.
