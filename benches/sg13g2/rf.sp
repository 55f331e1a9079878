* lna_sg13g2 rf bench

* source port, its ac value is the emf behind z0
vp1 src 0 dc 0 ac 1 portnum 1 z0 50
xblock_in src lg_in board_dc_block
xlg lg_in rfin board_lg
xls ls 0 board_ls
xdut rfin ls rfout vdd_die vss_die lna_sg13g2
xsupply vdd_die vss_die vdd board_supply
xblock_out rfout out board_dc_block
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
vsupply vdd 0 {vdd}

* diode capacitance hidden by the models
xhidden_rfin rfin vdd_die vss_die board_esd_hidden
xhidden_ls ls vdd_die vss_die board_esd_hidden

.control
set num_threads=1

op
let idd_ma = -i(vsupply)*1000
print idd_ma

sp lin 1566 0.1g 15.75g
let s11_trace = db(s_1_1)
let s21_trace = db(s_2_1)
meas sp s11_db find s11_trace at=5.25g
meas sp s21_db find s21_trace at=5.25g
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - (s_1_1*s_2_2 - s_1_2*s_2_1)*conj(s_1_1)) + mag(s_1_2*s_2_1))
meas sp mu_min min mu

* stability above the band
* Above the resonance of Ls with the LS node the degeneration is capacitive and the
* gate can show negative resistance. The bare sg13_lv_nmos with rfmode=1, in fingers of 2 um
* at 0.6 V and 100 uA/um, loses power gain (U = 1) at 58.8 GHz at tt, 58.6 GHz at ss and
* 60.4 GHz at tt and -40 C, and at 63.0 GHz at tt with 250 uA/um (tests/cases/sg13g2_m1_power_gain.sp,
* run by tests/test_bench_sg13g2.py). The sweep therefore ends at 65 GHz. mu_min is printed
* once for each sweep and the lower line is the figure.
sp dec 100 15.75g 65g
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - (s_1_1*s_2_2 - s_1_2*s_2_1)*conj(s_1_1)) + mag(s_1_2*s_2_1))
meas sp mu_min min mu

* noise figure terms
ac lin 1 5.25g 5.25g
let gain_from_emf = mag(v(out)) / @vp1[acmag]
echo "gain_from_emf $&gain_from_emf" > nf_terms.txt
noise v(out) vp1 lin 1 5.25g 5.25g
let output_noise = onoise_spectrum^2
echo "output_noise_v2_hz $&output_noise" >> nf_terms.txt
echo "source_ohm $&@vp1[z0]" >> nf_terms.txt
.endc
.end
