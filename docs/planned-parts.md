# Parts not built yet

These parts of the plan have no code yet. Each stands as an `open:` row in `signoff/pending`. The rules below come from the second review of the plan and bind the part when it is built.

## Sizing

The sizing never picks a bondwire shorter than one wire that reaches from a die pad over the die edge to the board, taken as 1 mm (1 nH). The exact network favours short wires (at gm = 29 mS, Ct = 103 fF, Cp = 100 fF, RL = 130 ohm and 5.25 GHz, `python docs/calc/second_review.py` gives 12.2 dB at 0.3 nH, 10.7 dB at 0.5 nH and 7.8 dB at 1 nH, each with S11 below -10 dB), so without this floor the search settles on a part that cannot be bonded. A lower Ls is reached only through several LS pads with parallel wires, drawn in the layout and modelled with their mutual inductance. The first cut of lna_sky130 holds Ls at one 1 mm wire.

## ip3 bench

IIP3 is taken from the stronger of the two IM3 products, which gives the lower IIP3: IIP3 = Pin + (P_fundamental - max(P_IM3,low, P_IM3,high)) / 2. Taking the weaker product passes a block that fails (with Pin = -30 dBm, a -20 dBm fundamental and IM3 products of -62 and -58 dBm, the weaker side gives -9 dBm and the stronger -11 dBm against the -10 dBm limit). The post script is tested with unequal sides in both orders.

## powerup bench

The supply ramps from zero in 10 ns, 10 us and 10 ms, at every corner and at -40, 27 and 125 C. The slow ramp is needed because a fast ramp pushes current through the MiM decoupling of the bias nodes (5 pF at 1.8 V in 10 us is 0.9 uA) and can start the beta multiplier even without its start-up path, while a board supply rising in 10 ms drives only 0.9 nA. The project row ibias_ratio, 0.95 to 1.05, holds for every ramp and temperature, and the startup_removed fault must fail it.

## Hand-over views

The `.s2p` and the Verilog-A model are taken at RFIN and RFOUT, with Ls included and Lg and the DC blocks excluded, and the datasheet states that reference plane. Beside that reference plane, the datasheet of lna_sky130 states the supply bonding that its figures need, as the [README](../README.md) gives it. On SG13G2 both views include the ESD capacitance that the antenna-diode models hide at RF and that the benches add at RFIN, so that a user who matches the view finds the right Lg. At gm = 29 mS, Ct = 103 fF, Ls = 0.5 nH and a true Cp of 100 fF, `python docs/calc/second_review.py` gives 4.67 nH, a view that lacks 60 fF gives 6.49 nH, and that Lg on the real die leaves S11 at -5.3 dB.
