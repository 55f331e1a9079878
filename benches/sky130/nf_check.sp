* lna_sky130 nf_check bench

* noise of the 50 ohm source at 290 K, 4 k 290 Rs
.param source_noise_v2_hz={4*1.380649e-23*290*50}

* transient length
.param noise_step=100p settle=100n window=10u
.csparam noise_step={noise_step}
.csparam settle={settle}
.csparam window={window}
.csparam stop={settle+window}
.csparam record_start={settle-noise_step}
.csparam largest_step={noise_step/4}

* trnoise draws a gaussian value of rms na every noise_step and joins the values by straight lines,
* which is a one-sided density of 2 na^2 noise_step sinc^4(f noise_step)
.func noise_rms(density) {sqrt(density/(2*noise_step))}

* source port, its ac value is the emf behind z0, with the source noise and the tones in series
vp1 emf 0 dc 0 ac 1 portnum 1 z0 50
vsource_noise source_noise emf dc 0 trnoise({noise_rms(source_noise_v2_hz)} {noise_step} 0 0)
xblock_in src lg_in board_dc_block
xlg lg_in rfin board_lg
xls ls_wire 0 board_ls
vls_sense ls ls_wire dc 0
xdut rfin ls rfout vdd_die vss_die lna_sky130
xsupply vdd_die vss_die vdd board_supply
xblock_out rfout out board_dc_block
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
vsupply vdd 0 {vdd}

* tones from source_noise to src and one current source across each noisy device, from kouzin.nf_check
.include nf_check_sources.spice

.control
set num_threads=1
set numdgt=15
echo "noise_step $&noise_step" > nf_check_terms.txt
echo "settle $&settle" >> nf_check_terms.txt
echo "window $&window" >> nf_check_terms.txt
save v(out)
tran $&largest_step $&stop $&record_start $&largest_step
wrdata nf_check_output.txt v(out)
.endc
.end
