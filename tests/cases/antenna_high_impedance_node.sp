reverse-biased antenna diodes on a node fed through 21 kohm of rppd, SG13G2 models
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
v1 b 0 dc 0.6
xr1 b a 0 rppd w=0.5u l=40u
v2 c 0 dc 1.2
xdn 0 a dantenna w=1.3u l=27.7u
xdp a c dpantenna w=1.3u l=27.7u
.control
set num_threads=1
op
let offset_v = v(a) - v(b)
echo "offset_v = $&offset_v"
.endc
.end
