* lna_sky130 powerup bench

* the rf bench's board, with its ports as 50 ohm
rsource src 0 50
xblock_in src lg_in board_dc_block
xlg lg_in rfin board_lg
xls ls 0 board_ls
xdut rfin ls rfout vdd_pin vss_die lna_sky130
xsupply vdd_die vss_die vdd board_supply
xblock_out rfout out board_dc_block
rload out 0 50

* supply current at the block's VDD pin
* Read at the source, it also carries the ringing of the board's decoupling (5 MHz, falling by e in 0.4 us),
* which after the 10 ns ramp takes about 6 us to fall below 0.1% of the block's current.
vpin vdd_die vdd_pin dc 0

* held at {vdd} for the operating point, ramped from zero in the transients
.param powerup_ramp=10n
vsupply vdd 0 dc {vdd} pwl(0 0 {powerup_ramp} {vdd})

* The pd2nw diodes carry a series resistance of 600e-12 ohm, and at the default abstol of 1 pA
* Newton takes about 50 iterations a step while the supply is low: the 10 ms ramp on the extracted
* block had reached 1.2 ms after 3.5 minutes. With 1 nA it takes about 10 s, and the ratios at tt
* and 27 C move by less than 2e-4 against the default on the schematic.
.option abstol=1e-9

.control
set num_threads=1

* operating point
op
let ibias_operating_ma = i(vpin)*1000
print ibias_operating_ma
* the const plot keeps it for the transients' plots
set operating_plot = $curplot
setplot const
let operating_ma = {$operating_plot}.ibias_operating_ma

* KLU runs these transients about six times faster than the default solver, but its operating
* point of the extracted block does not converge and ngspice goes on from zero with a warning,
* so the operating point above keeps the default. reset restores the deck's solver.

* 10 ns ramp
option klu
tran 1n 5.01u 0 1n uic
let ibias_settled_ma_10ns = i(vpin)[length(time)-1]*1000
print ibias_settled_ma_10ns
let ibias_ratio_10ns = ibias_settled_ma_10ns / operating_ma
print ibias_ratio_10ns

* 10 us ramp
alterparam powerup_ramp=10u
reset
option klu
tran 1u 15u 0 1u uic
let ibias_settled_ma_10us = i(vpin)[length(time)-1]*1000
print ibias_settled_ma_10us
let ibias_ratio_10us = ibias_settled_ma_10us / operating_ma
print ibias_ratio_10us

* 10 ms ramp
alterparam powerup_ramp=10m
reset
option klu
tran 1m 10.005m 0 1m uic
let ibias_settled_ma_10ms = i(vpin)[length(time)-1]*1000
print ibias_settled_ma_10ms
let ibias_ratio_10ms = ibias_settled_ma_10ms / operating_ma
print ibias_ratio_10ms
.endc
.end
