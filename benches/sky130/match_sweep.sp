input match sweep of the lna_sky130 schematic at tt, 27 C, over Cex and Lg, on the netlist that xschem writes with the sizes as expressions
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sizes/sky130.spice
.include benches/sky130/board.spice
.include build/netlist/lna_sky130.raw.spice
.param vdd=1.8
vp1 src 0 dc 0 ac 1 portnum 1 z0 50
xblock_in src lg_in board_dc_block
xlg lg_in rfin board_lg
xls ls 0 board_ls
xdut rfin ls rfout vdd 0 lna_sky130
xblock_out rfout out board_dc_block
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
vsupply vdd 0 {vdd}
.control
set num_threads=1
op
let idd_ma = -i(vsupply)*1000
echo "idd_ma = $&idd_ma"
echo "cex_um lg_nh s11_db s21_db"
foreach side 2 3 4 5 6
  alterparam cex_w=$side
  alterparam cex_l=$side
  foreach lg 11 11.5 12 12.5 13 13.5
    alterparam lg_nh=$lg
    reset
    sp lin 1 2.4g 2.4g
    let s11 = db(s_1_1)
    let s21 = db(s_2_1)
    echo "$side $lg $&s11 $&s21"
  end
end
.endc
.end
