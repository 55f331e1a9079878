lna_sg13g2 zin bench, port at RFIN, Cex swept at 5.25 GHz on the schematic netlist
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include sizes/sg13g2.spice
.include benches/sg13g2/board.spice
.include build/netlist/lna_sg13g2.raw.spice
.param vdd=1.2
.param cp_added=0

vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
xls ls 0 board_ls
xdut rfin ls rfout vdd 0 lna_sg13g2
xblock_out rfout out board_dc_block
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
vsupply vdd 0 {vdd}

* bench capacitance at RFIN, which moves the peak of Re(Zin) into the sweep
cadded rfin 0 {cp_added}

* capacitance that the diode models hide at this frequency, computed by kouzin from the drawn diodes,
* at RFIN and at LS, whose diodes are of one size
.param cp_hidden=0
chidden rfin 0 {cp_hidden}
chidden_ls ls 0 {cp_hidden}

.control
set num_threads=1
op
let m1_gm = @n.xdut.xm1.nsg13_lv_nmos[gm]
let m1_vgs = v(xdut.gate) - v(ls)
let m1_vds = v(xdut.cas) - v(ls)
let m1_id = @n.xdut.xm1.nsg13_lv_nmos[ids]
let m2_vgs = v(xdut.vcas) - v(xdut.cas)
let m2_vds = v(rfout) - v(xdut.cas)
echo "m2_vgs = $&m2_vgs"
echo "m2_vds = $&m2_vds"
echo "m1_gm = $&m1_gm"
echo "m1_vgs = $&m1_vgs"
echo "m1_vds = $&m1_vds"
echo "m1_id = $&m1_id"

* cex sides in um, as drawn and with 200 fF added at RFIN
foreach added 0 200f
  alterparam cp_added=$added
  foreach side 2 3 4 5 6 7 8 10 12 14 17 20
    alterparam cex_w=$side
    alterparam cex_l=$side
    reset
    sp lin 1 5.25g 5.25g
    let zin = 50 * (1 + s_1_1) / (1 - s_1_1)
    let zin_re = real(zin)
    let zin_im = imag(zin)
    echo "zin_point $added $side $&zin_re $&zin_im"
  end
end
.endc
.end
