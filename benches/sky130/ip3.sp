* lna_sky130 ip3 bench

* two tones of tone_dbm each, available from the source's 50 ohm
* At -20 dBm a tone the ESD diode models stop the transient at 0.32 ns with a time step too small
* at M1's node, with trap and gear alike, and the run goes through only with the diodes taken out.
* At -30 dBm the IM3 products rise 3 dB for each dB of input: on the first cut a step from -40 to
* -30 dBm a tone moved them from -101.1 to -71.1 dBm.
.param tone_dbm=-30
.param tone_emf={sqrt(8*50*1m*pwr(10, tone_dbm/10))}

* source port, with the second tone in series behind it
* the tones are 20 MHz apart, not 10, so that the window and the run time are half, for the budget of CI
vp1 src tone2 dc 0 ac 0 sin(0 {tone_emf} 2.40g) portnum 1 z0 50
vtone2 tone2 0 dc 0 sin(0 {tone_emf} 2.42g)
xblock_in src lg_in board_dc_block
xlg lg_in rfin board_lg
xls ls_wire 0 board_ls
vls_sense ls ls_wire dc 0
xdut rfin ls rfout vdd_die vss_die lna_sky130
xsupply vdd_die vss_die vdd board_supply
xblock_out rfout out board_dc_block
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
vsupply vdd 0 {vdd}

* solver
* Sparse 1.3 spends about 10 ms on each factorisation of the extracted block, KLU about 1.3 ms.
* KLU finds the operating point of the extracted block only with a shunt at every node, and
* 1e12 ohm moves the supply current by less than 10 ppm.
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
