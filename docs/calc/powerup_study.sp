power-up of the lna_sky130 schematic from zero at tt, 27 C, with and without the start-up path
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sizes/sky130.spice
.include NETLIST
.param ramp=RAMP
vsupply vdd 0 pwl(0 0 {ramp} 1.8)
xdut rfin ls rfout vdd 0 lna_sky130
rls ls 0 0.3
.control
set num_threads=1
tran STEP STOP uic
let idd = -i(vsupply)
meas tran idd_end find idd at=STOP
.endc
.end
