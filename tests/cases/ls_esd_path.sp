positive current into LS with RFIN, VDD and VSS at ground, as on an unpowered die
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include SIZES
.include NETLIST
vrf rfin 0 0
vdd vdd 0 0
ils 0 ls dc 1m
xdut rfin ls rfout vdd 0 lna_sky130
.control
set num_threads=1
op
let ls_v = v(ls)
let oxide_v = v(ls) - v(xdut.gate)
echo "ls_v = $&ls_v"
echo "oxide_v = $&oxide_v"
.endc
.end
