sg13g2 input stage zin bench, port at RFIN, Cex swept at 5.25 GHz
* The SG13G2 block is not drawn yet, so the bench carries the input stage of
* the SKY130 topology in kit devices: RFIN with its diodes and RP, CC to the gate,
* RG from an ideal gate bias, M1 with Cex to LS, and M2 with an ideal gate bias.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include benches/sg13g2/board.spice
.param vdd=1.2 vgate=0.7 vcas=1.15
.param ls_nh=1 wire_mm=1 lg_nh=5
.param cex_side=4 cp_added=0
.param m1_ng=30 m1_wf=2 cc_side=25 esd_w=1.3 esd_l=27.7
.param rp_w=0.5 rp_l=40 rg_w=0.5 rg_l=20

* input stage
xcc gate rfin cap_cmim w={cc_side*1u} l={cc_side*1u}
xrp rfin 0 0 rppd w={rp_w*1u} l={rp_l*1u}
xrg vbn gate 0 rppd w={rg_w*1u} l={rg_l*1u}
xdn 0 rfin dantenna w={esd_w*1u} l={esd_l*1u}
xdp rfin vdd dpantenna w={esd_w*1u} l={esd_l*1u}
xm1 cas gate ls 0 sg13_lv_nmos w={m1_ng*m1_wf*1u} l=0.13u ng={m1_ng} rfmode=1
xm2 rfout vcasn cas 0 sg13_lv_nmos w={m1_ng*m1_wf*1u} l=0.13u ng={m1_ng} rfmode=1
xcex gate ls cap_cmim w={cex_side*1u} l={cex_side*1u}
xrl vdd rfout 0 rppd w=4u l=2u

* bench bias, board and ports
vbias vbn 0 {vgate}
vcascode vcasn 0 {vcas}
vsupply vdd 0 {vdd}
xls ls 0 board_ls
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
xblock_out rfout out board_dc_block
vp2 out 0 dc 0 ac 0 portnum 2 z0 50

* bench capacitance at RFIN, which moves the peak of Re(Zin) into the sweep
cadded rfin 0 {cp_added}

* capacitance that the diode models hide at this frequency, computed by kouzin from the drawn diodes
.param cp_hidden=0
chidden rfin 0 {cp_hidden}

.control
set num_threads=1
op
let m1_gm = @n.xm1.nsg13_lv_nmos[gm]
let m1_vgs = v(gate) - v(ls)
let m1_vds = v(cas) - v(ls)
let m1_id = @n.xm1.nsg13_lv_nmos[ids]
let m2_vgs = v(vcasn) - v(cas)
let m2_vds = v(rfout) - v(cas)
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
    alterparam cex_side=$side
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
