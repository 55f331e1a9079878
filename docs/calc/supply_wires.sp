rf bench of the lna_sky130 schematic at tt, 27 C, with VDD and VSS fed through bondwires and board decoupling
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sizes/sky130.spice
.include benches/sky130/board.spice
.include build/netlist/lna_sky130.raw.spice
.param vdd=1.8
.param vss_nh=1
.param board_decap_c=100n board_decap_l=0.5n board_decap_r=0.05 board_feed_l=10n

vp1 src 0 dc 0 ac 1 portnum 1 z0 50
xblock_in src lg_in board_dc_block
xlg lg_in rfin board_lg
xls ls 0 board_ls
xdut rfin ls rfout vdd_die vss_die lna_sky130
xblock_out rfout out board_dc_block
vp2 out 0 dc 0 ac 0 portnum 2 z0 50

* one 1 mm wire for VDD, vss_nh of wire for VSS, board decoupling with its own series L
lvdd vdd_die mvdd {wire_nh_per_mm*1n}
rvdd mvdd board_vdd {wire_ohm_per_mm}
lvss vss_die mvss {vss_nh*1n}
rvss mvss 0 {vss_nh/wire_nh_per_mm*wire_ohm_per_mm}
cdecap board_vdd mdecap {board_decap_c}
ldecap mdecap rdecap {board_decap_l}
rdecap rdecap 0 {board_decap_r}
lfeed vdd board_vdd {board_feed_l}
vsupply vdd 0 {vdd}

.control
set num_threads=1
foreach wire 1 0.5 0.25 0.001
  alterparam vss_nh=$wire
  reset
  sp lin 711 0.1g 7.2g
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - (s_1_1*s_2_2 - s_1_2*s_2_1)*conj(s_1_1)) + mag(s_1_2*s_2_1))
  meas sp mu_least min mu
  meas sp mu_at min_at mu
  let s22 = mag(s_2_2)
  meas sp s22_most max s22
  let s11 = db(s_1_1)
  let s21 = db(s_2_1)
  meas sp s11_f0 find s11 at=2.4g
  meas sp s21_f0 find s21 at=2.4g
  echo "vss wire $wire nH: mu_least $&mu_least at $&mu_at Hz, greatest |S22| $&s22_most, S11 $&s11_f0 dB, S21 $&s21_f0 dB"
end
.endc
.end
