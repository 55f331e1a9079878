* matched 3 dB pad between the rf bench ports

* t pad of power loss 2, so nf = 10 log10(1 + T/290)
.param pad_k={sqrt(2)}
.param pad_series={50*(pad_k-1)/(pad_k+1)}
.param pad_shunt={50*2*pad_k/(pad_k*pad_k-1)}

vp1 src 0 dc 0 ac 1 portnum 1 z0 50
r1 src mid {pad_series}
r2 mid 0 {pad_shunt}
r3 mid out {pad_series}
vp2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

sp lin 711 0.1g 7.2g
let s21_trace = db(s_2_1)
meas sp s21_db find s21_trace at=2.4g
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
