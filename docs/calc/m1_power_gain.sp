power gain of the bare M1 of lna_sky130 at its schematic bias, against frequency
* run by docs/calc/m1_power_gain.py, which finds where U falls through 1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include SIZES

* bias through ideal chokes and blocks, as in the zin bench op (vgs 0.78 V, vds 0.57 V)
vgate gbias 0 dc 0.779
lgate gbias g 10u
vdrain dbias 0 dc 0.569
ldrain dbias d 10u
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
cin in g 10n
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
cout out d 10n
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 l={m1_l} w={m1_wf*m1_nf} nf={m1_nf}

.control
set num_threads=1
op
sp dec 20 1g 3t
* mason's unilateral gain from the y parameters of the two port
let z0 = 50
let den = (1 + s_1_1)*(1 + s_2_2) - s_1_2*s_2_1
let y11 = ((1 - s_1_1)*(1 + s_2_2) + s_1_2*s_2_1) / den / z0
let y12 = -2*s_1_2 / den / z0
let y21 = -2*s_2_1 / den / z0
let y22 = ((1 + s_1_1)*(1 - s_2_2) + s_1_2*s_2_1) / den / z0
let u = mag(y21 - y12)^2 / (4*(real(y11)*real(y22) - real(y12)*real(y21)))
let unilateral = real(u)
wrdata unilateral.txt unilateral
.endc
.end
