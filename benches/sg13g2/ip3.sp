* lna_sg13g2 ip3 bench

* two tones of tone_dbm each, available from the source's 50 ohm
* The tones are at -30 dBm, as on SKY130, where the ESD diode models stop the transient near -20 dBm.
* On the extracted block at tt and 27 C a step from -40 to -30 dBm moves the stronger IM3 product
* by 30.5 dB.
.param tone_dbm=-30
.param tone_emf={sqrt(8*50*1m*pwr(10, tone_dbm/10))}

* source port, with the second tone in series behind it
vp1 src tone2 dc 0 ac 0 sin(0 {tone_emf} 5.24g) portnum 1 z0 50
vtone2 tone2 0 dc 0 sin(0 {tone_emf} 5.26g)
xblock_in src lg_in board_dc_block
xlg lg_in rfin board_lg
xls ls_wire 0 board_ls
vls_sense ls ls_wire dc 0
xdut rfin ls rfout vdd_die vss_die lna_sg13g2
xsupply vdd_die vss_die vdd board_supply
xblock_out rfout out board_dc_block
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
vsupply vdd 0 {vdd}

* diode capacitance hidden by the models
xhidden_rfin rfin vdd_die vss_die board_esd_hidden
xhidden_ls ls vdd_die vss_die board_esd_hidden

* solver
* KLU runs the extracted block in 64 s where Sparse 1.3 takes 81 s. The shunt at every node is
* kept as on SKY130, where KLU needs it for the operating point.
.options klu rshunt=1e12

.control
set num_threads=1
set norefvalue

* two-tone transient
* The window holds 262 periods of 5.24 GHz and 263 of 5.26 GHz, 20 MHz apart about f0 so that the window
* and the run time are half, for the budget of CI. It starts 20 ns after the tones,
* once the input network has settled; the output DC block is still charging then, and the post
* script takes out its drift.
* Steps of 5 ps read +0.99 dBm on the extracted block at tt and 27 C, against +0.77 dBm at 1 ps.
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
