ip3 bench lines around a block of known third-order nonlinearity
* The block takes its input across a matched 50 ohm, so each tone's available power stands there,
* and its output is y = a1 x + a3 x^3. The intercept is where a1 A = (3/4) |a3| A^3 for a tone of
* amplitude A at x, 10 log10((4/3) (a1 / |a3|) / (2 * 50) / 1 mW) = -4.771 dBm for a1 = 3 and a3 = -120.
.param tone_dbm=-30
.param tone_emf={sqrt(8*50*1m*pwr(10, tone_dbm/10))}
.param a1=3 a3=-120

vp1 src tone2 dc 0 ac 0 sin(0 {tone_emf} 2.40g) portnum 1 z0 50
vtone2 tone2 0 dc 0 sin(0 {tone_emf} 2.42g)
rin src 0 50
bpolynomial out_emf 0 v={a1}*v(src) + {a3}*v(src)*v(src)*v(src)
rout out_emf out 1m
vp2 out 0 dc 0 ac 0 portnum 2 z0 50

.options klu rshunt=1e12

.control
set num_threads=1
set norefvalue

* two-tone transient
* The window holds 120 periods of 2.40 GHz and 121 of 2.42 GHz. It starts 20 ns after the tones,
* once the input network has settled; the output DC block is still charging then, and the post
* script takes out its drift.
* Steps of 5 ps read -6.03 dBm on the extracted block at tt and 27 C, against -5.81 dBm at 2 ps
* and -5.43 dBm at 10 ps.
let window_start = 20n
let window_stop = window_start + 50n
let run_start = window_start - 1n
tran 5p $&window_stop $&run_start 5p

set wr_vecnames
wrdata ip3_out.txt v(out)
let tone = @vp1[sin]
let tone1_hz = tone[2]
let tone1_emf = tone[1]
let tone = @vtone2[sin]
let tone2_hz = tone[2]
let tone2_emf = tone[1]
echo "tone1_hz $&tone1_hz" > ip3_terms.txt
echo "tone2_hz $&tone2_hz" >> ip3_terms.txt
echo "tone1_emf_v $&tone1_emf" >> ip3_terms.txt
echo "tone2_emf_v $&tone2_emf" >> ip3_terms.txt
echo "source_ohm $&@vp1[z0]" >> ip3_terms.txt
echo "window_start_s $&window_start" >> ip3_terms.txt
echo "window_stop_s $&window_stop" >> ip3_terms.txt
.endc
.end
