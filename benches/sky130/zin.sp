lna_sky130 zin bench, port at RFIN, Cex swept at 2.4 GHz on the schematic netlist
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sizes/sky130.spice
.include benches/sky130/board.spice
.include build/netlist/lna_sky130.raw.spice
.param vdd=1.8
.param cp_added=0

vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
xls ls 0 board_ls
xdut rfin ls rfout vdd 0 lna_sky130
xblock_out rfout out board_dc_block
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
vsupply vdd 0 {vdd}

* bench capacitance at RFIN, which moves the peak of Re(Zin) into the sweep
cadded rfin 0 {cp_added}

* capacitance that the diode models hide at this frequency, computed by kouzin from the drawn diodes
.param cp_hidden=0
chidden rfin 0 {cp_hidden}

.control
set num_threads=1
op
let m1_gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let m1_vgs = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs]
let m1_vds = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]
let m1_id = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let m2_vgs = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vgs]
let m2_vds = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]
echo "m2_vgs = $&m2_vgs"
echo "m2_vds = $&m2_vds"
echo "m1_gm = $&m1_gm"
echo "m1_vgs = $&m1_vgs"
echo "m1_vds = $&m1_vds"
echo "m1_id = $&m1_id"

* cex sides in um, as drawn and with 200 fF added at RFIN
foreach added 0 200f
  alterparam cp_added=$added
  foreach side 1 2 3 4 5 6 8 10 12 14 17 20 24 28
    alterparam cex_w=$side
    alterparam cex_l=$side
    reset
    sp lin 1 2.4g 2.4g
    let zin = 50 * (1 + s_1_1) / (1 - s_1_1)
    let zin_re = real(zin)
    let zin_im = imag(zin)
    echo "zin_point $added $side $&zin_re $&zin_im"
  end
end
.endc
.end
