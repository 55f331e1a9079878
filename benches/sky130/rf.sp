* lna_sky130 rf bench

* source port, its ac value is the emf behind z0
vp1 src 0 dc 0 ac 1 portnum 1 z0 50
xblock_in src lg_in board_dc_block
xlg lg_in rfin board_lg
xls ls_wire 0 board_ls
vls_sense ls ls_wire dc 0
xdut rfin ls rfout vdd_die vss_die lna_sky130
xsupply vdd_die vss_die vdd board_supply
xblock_out rfout out board_dc_block
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
vsupply vdd 0 {vdd}

* a bare twin of M1 at M1's bias, for the frequency where it loses power gain: the Ls current into a
* diode-connected twin, and two more twins at its vgs with the gate or the drain driven
fprobe 0 probe_d vls_sense 1
lprobe probe_d probe_g 1
xprobe probe_d probe_g 0 0 sky130_fd_pr__nfet_01v8 l={m1_l} w={m1_wf*m1_nf} nf={m1_nf}
vgate_g gate_g 0 dc 0 ac 1
vgate_d gate_d 0 dc 0 ac 0
xgate gate_d gate_g 0 0 sky130_fd_pr__nfet_01v8 l={m1_l} w={m1_wf*m1_nf} nf={m1_nf}
vdrain_g drain_g 0 dc 0 ac 0
vdrain_d drain_d 0 dc 0 ac 1
xdrain drain_d drain_g 0 0 sky130_fd_pr__nfet_01v8 l={m1_l} w={m1_wf*m1_nf} nf={m1_nf}

.control
set num_threads=1

op
let idd_ma = -i(vsupply)*1000
print idd_ma

sp lin 711 0.1g 7.2g
let s11_trace = db(s_1_1)
let s21_trace = db(s_2_1)
meas sp s11_db find s11_trace at=2.4g
meas sp s21_db find s21_trace at=2.4g
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - (s_1_1*s_2_2 - s_1_2*s_2_1)*conj(s_1_1)) + mag(s_1_2*s_2_1))
meas sp mu_min min mu

* stability above the band
* Above the resonance of Ls with the LS node the degeneration is capacitive and the gate can show
* negative resistance, so the second sweep runs on to where M1 at this corner's bias loses
* power gain (Mason's U falls through 1). mu_min is printed once for each sweep and the lower line is
* the figure.
setplot op1
let probe_vgs = v(probe_g)
alter vgate_g dc = $&probe_vgs
alter vgate_d dc = $&probe_vgs
alter vdrain_g dc = $&probe_vgs
alter vdrain_d dc = $&probe_vgs
ac dec 20 10g 3t
let y11 = -i(vgate_g)
let y21 = -i(vgate_d)
let y12 = -i(vdrain_g)
let y22 = -i(vdrain_d)
let unilateral = real(mag(y21 - y12)^2 / (4*(real(y11)*real(y22) - real(y12)*real(y21))))
let gain_top_hz = vecmax(real(frequency) * (unilateral gt 1))
print gain_top_hz
sp dec 100 7.2g $&gain_top_hz
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - (s_1_1*s_2_2 - s_1_2*s_2_1)*conj(s_1_1)) + mag(s_1_2*s_2_1))
meas sp mu_min min mu

* noise figure terms
ac lin 1 2.4g 2.4g
let gain_from_emf = mag(v(out)) / @vp1[acmag]
echo "gain_from_emf $&gain_from_emf" > nf_terms.txt
noise v(out) vp1 lin 1 2.4g 2.4g
let output_noise = onoise_spectrum^2
echo "output_noise_v2_hz $&output_noise" >> nf_terms.txt
echo "source_ohm $&@vp1[z0]" >> nf_terms.txt
.endc
.end
