reverse-biased esd diode on a node fed through 20 kohm, combined model library
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
v1 b 0 dc 0.73
r1 b a 20k
v2 c 0 dc 1.8
xd1 a c DIODE area=42 perim=59
.control
set num_threads=1
op
let offset_v = v(a) - v(b)
echo "offset_v = $&offset_v"
.endc
.end
