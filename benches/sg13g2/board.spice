* lna_sg13g2 board and package, ideal bench elements around the block
* lg_nh, ls_nh, wire_mm, esd_w and esd_l come from the sizes file, or from the bench while no sizes file exists

.param board_f0=5.25g
.param board_w0={2*3.14159265359*board_f0}
.param board_q=30
* a small wirewound part of 4.7 nH self-resonates near 1.5 times 5.25 GHz, and a larger one lower
.param board_lg_most_nh=4.7
.param board_block_c=100p
.param wire_nh_per_mm=1
.param wire_ohm_per_mm=0.3
* a 25 um wire about 250 um over the board's ground plane: 2 pi e0 / acosh(h/r) = 15 fF per mm
.param wire_ff_per_mm=15
.param board_supply_mm=1
.param board_decap_c=100n board_decap_l=0.5n board_decap_r=0.05 board_feed_l=10n

* capacitance that the antenna-diode models hide at 5.25 GHz
* The models put about 2e5 ohm um2 in series with the junction, so their capacitance at 5.25 GHz
* is a few percent of the junction's. These figures are the 1 MHz capacitance less the 5.25 GHz one,
* per um2 of area and per um of perimeter, dantenna at 0 V and dpantenna at 1.2 V reverse, from
* kouzin characterise sg13g2 (tt, 27 C, squares of 10 by 10 um and strips of 1 by 100 um).
.param hidden_dantenna_ff_per_um2=0.91716 hidden_dantenna_ff_per_um=0.0092314
.param hidden_dpantenna_ff_per_um2=0.54702 hidden_dpantenna_ff_per_um=0.021879

* dc block, used at the source and at the load
.subckt board_dc_block a b
c1 a b {board_block_c}
.ends

* bondwire, with its capacitance to the ground plane split between its ends
.subckt board_bond a b mm=1
l1 a m {mm*wire_nh_per_mm*1n}
r1 m b {mm*wire_ohm_per_mm}
c1 a 0 {mm*wire_ff_per_mm*0.5f}
c2 b 0 {mm*wire_ff_per_mm*0.5f}
.ends

* input bondwire
.subckt board_wire a b
x1 a b board_bond mm={wire_mm}
.ends

* lg: board inductor in series with one input bondwire
.subckt board_lg a b
l1 a m1 {(lg_nh - wire_mm*wire_nh_per_mm)*1n}
r1 m1 m2 {board_w0*(lg_nh - wire_mm*wire_nh_per_mm)*1n/board_q}
x1 m2 b board_wire
.ends

* ls: bondwire from the source pad to board ground
.subckt board_ls a b
x1 a b board_bond mm={ls_nh/wire_nh_per_mm}
.ends

* supply: one bondwire each for VDD and VSS, and the board supply decoupled by a capacitor with its own series L
.subckt board_supply vdd_die vss_die supply
xvdd vdd_die board_vdd board_bond mm={board_supply_mm}
xvss vss_die 0 board_bond mm={board_supply_mm}
c1 board_vdd m1 {board_decap_c}
l1 m1 m2 {board_decap_l}
r1 m2 0 {board_decap_r}
l2 supply board_vdd {board_feed_l}
.ends

* hidden diode capacitance at one pad, beside its dantenna to VSS and its dpantenna to VDD
.subckt board_esd_hidden pad vdd_die vss_die
cn pad vss_die {(hidden_dantenna_ff_per_um2*esd_w*esd_l + hidden_dantenna_ff_per_um*2*(esd_w + esd_l))*1f}
cp pad vdd_die {(hidden_dpantenna_ff_per_um2*esd_w*esd_l + hidden_dpantenna_ff_per_um*2*(esd_w + esd_l))*1f}
.ends
