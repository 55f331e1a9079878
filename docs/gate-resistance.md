# Gate resistance of M1

M1 of lna_sky130 is 32 fingers of 5 um by 0.15 um (pass 4 of `kouzin size`). Each finger is contacted at both ends, in a row above and a row below the diffusion. In each row, poly pieces join the fingers in pairs across their shared source, and each piece carries four poly contacts and four mcon. A met1 strap 0.6 um wide runs along each row, and met1 and met2 risers join the two straps at both ends. Four met4 stripes come down from the top plate of CC through stacks of via3, via2 and via1 onto the upper strap. The lower strap is fed only through the risers.

## Model

`python -m kouzin.gate sky130` takes this path as `layout/lna.py` draws it. The rf pair and the stripes record their fingers, pieces, cut counts, straps, risers and stripes while they draw, so the model reads the drawn counts and lengths rather than its own copy of them. The sheet and cut resistances are the kit table in kouzin's kits, which holds the nominal values of the extract section of Magic's sky130A technology file (48.2 ohm a square for poly, 152 ohm for one poly contact, 9.3 ohm for one mcon, 4.5 ohm for one via1 and 3.41 ohm for one via2 or via3). `tests/test_gate.py` reads the technology file and holds the table to it. An array of n cuts is one cut's resistance over n.

The command solves the network from the top plate to the gates of all the fingers. Each part's share is the power that 1 A dissipates in its resistors, so the shares add up to the total. The poly from the diffusion edge to the first contact is taken at the finger's own width. The top plate of CC is taken as one node, and the strap is taken in met1 alone under the via stacks.

The channel has two models. A finger of sheet resistance R_sq, width W and length L has R_f = R_sq W / L from end to end, 1607 ohm here. Fed from both ends, with the gate current drawn evenly along it, it behaves as R_f / 12 (134 ohm). Magic's resistance extraction puts each finger's gate terminal at mid-channel, which gives R_f / 4 (402 ohm) seen from both ends. The distributed model is the physical one, and the lumped one is the model to hold against the extraction.

## Figures

`python -m kouzin.gate sky130 NETLIST`, on the extraction with wiring resistance of the pass 4 signoff run (`build/signoff/lna_sky130/netlists/lna_sky130.spice`), gives:

| Part | Distributed channel | Lumped channel |
|---|---|---|
| met4 stripes | 0.057 ohm | 0.057 ohm |
| via stacks | 0.377 ohm | 0.377 ohm |
| met1 straps | 0.325 ohm | 0.344 ohm |
| risers | 0.065 ohm | 0.069 ohm |
| mcon | 0.070 ohm | 0.070 ohm |
| poly contacts | 1.147 ohm | 1.148 ohm |
| poly stubs | 1.335 ohm | 1.332 ohm |
| channel poly | 4.199 ohm | 12.562 ohm |
| total | 7.576 ohm | 15.959 ohm |

The extracted figure of the path from CC's top plate to M1's gates is 15.183 ohm (`python -m kouzin.wiring` on the same extraction). The lumped total lies 5.1% above it, inside the 15% that `tests/test_gate.py` allows. That test draws and extracts the block afresh each time. The extracted figure exceeds the distributed total by 7.61 ohm, and the channel accounts for 8.36 ohm of the difference. The extraction therefore puts M1's gate resistance at about twice its physical value. The shares shift a little between the two columns because the lumped channel spreads the current more evenly over the fingers. The 40-finger first cut read 6.41 ohm distributed, 13.13 ohm lumped and 12.46 ohm extracted, and the 28 fingers of pass 1 8.48, 18.05 and 17.19 ohm. `kouzin size` scales the read-back figure by the finger count, which these three hold within 4%.

Only the totals are compared with the extraction. Magic's network does not split into the same parts: its resistor from each finger's terminal to the contact row is 922.5 ohm, against 888.5 ohm for half the channel and the stub here.

## Effect on NF and S21

`.venv/bin/python docs/calc/gate_resistance_nf.py` ran the rf bench on the schematic netlist of pass 1 (28 fingers, Lg 11 nH, Ls 1 nH) at tt and 27 C, with a resistor in series with M1's gate. CC and Cex stay on the gate net.

| Gate resistance | NF | S21 | S11 |
|---|---|---|---|
| none | 1.504 dB | 11.151 dB | -4.55 dB |
| 8.477 ohm, distributed | 1.808 dB | 10.940 dB | -4.72 dB |
| 17.188 ohm, extracted | 2.102 dB | 10.725 dB | -4.86 dB |

The extracted figure costs 0.60 dB of NF and 0.43 dB of S21 against no gate resistance, and the physical figure costs 0.30 dB and 0.21 dB. An extraction with wiring resistance therefore overstates the gate's cost by about 0.29 dB of NF and 0.21 dB of S21 at this point. S11 is poor here because Lg is tuned for the extracted cell with its supply wires, not for the schematic.

A resistor R at 27 C in series with the gate adds R (300.15 / 290) / R_src to the noise factor, where R_src is the source's share of the resistance seen from the gate. Through Lg (11 nH, a 10 nH part with 5.03 ohm of loss), the input bondwire with its 15 fF, and the 82.6 fF of the diodes at RFIN, the gate sees 95.9 ohm, of which 85.4 ohm is the source's. This gives 0.103 and 0.208 more noise factor for the two figures, where the bench gives 0.103 and 0.209 (from 1.414 to 1.516 and 1.623). S21 has no such hand check. It falls in proportion to the resistance, by 0.211 dB for 8.477 ohm and 0.426 dB for 17.188 ohm.
