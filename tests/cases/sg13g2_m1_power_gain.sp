power gain of the bare sg13_lv_nmos of lna_sg13g2 at its bias density
* the test puts the kit's models and the temperature after this line

* 10 fingers of 2 um at 0.6 V, the gate set for 100 uA per um, biased through ideal chokes and blocks
vgate gbias 0 dc 0.8
lgate gbias g 10u
vdrain dbias 0 dc 0.6
ldrain dbias d 10u
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
cin in g 10n
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
cout out d 10n
xm1 d g 0 0 sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1

.control
set num_threads=1

* gate voltage for the density
dc vgate 0.3 1.2 0.001
let density_ua_per_um = -i(vdrain) / 20u
meas dc gate_v when density_ua_per_um=100
alter vgate dc=$&gate_v
op
let drain_ua_per_um = -i(vdrain) / 20u
print drain_ua_per_um

* mason's unilateral gain from the y parameters of the two port
* meas sp with "when" ends ngspice 45 with a segmentation fault, so the test finds U = 1 in unilateral.txt
sp dec 100 10g 200g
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
