* hand-written reference of lna_sg13g2, which the schematic must match in devices, models, nets and sizes
.subckt lna_sg13g2 RFIN LS RFOUT VDD VSS
* rf pair: M1 input with the kit's rf variant, M2 cascode
xm1 cas gate LS VSS sg13_lv_nmos w={m1_wf*m1_nf*1e-6} l={m1_l*1e-6} ng={m1_nf} rfmode=1
xm2 RFOUT vcas cas VSS sg13_lv_nmos w={m2_wf*m2_nf*1e-6} l={m2_l*1e-6} ng={m2_nf}
xcex gate LS cap_cmim w={cex_w*1e-6} l={cex_l*1e-6}
xrl VDD RFOUT VSS rppd w={rl_w*1e-6} l={rl_l*1e-6}
xrg vbn gate VSS rppd w={rg_w*1e-6} l={rg_l*1e-6}
* input coupling, bottom plate on RFIN, and RFIN held at VSS
xcc gate RFIN cap_cmim w={cc_w*1e-6} l={cc_l*1e-6}
xrp RFIN VSS VSS rppd w={rp_w*1e-6} l={rp_l*1e-6}
* esd at RFIN and at LS, each a diode to VSS and a diode to VDD
xdn VSS RFIN dantenna w={esd_w*1e-6} l={esd_l*1e-6}
xdp RFIN VDD dpantenna w={esd_w*1e-6} l={esd_l*1e-6}
xdsn VSS LS dantenna w={esd_w*1e-6} l={esd_l*1e-6}
xdsp LS VDD dpantenna w={esd_w*1e-6} l={esd_l*1e-6}
* constant-gm bias cell referenced to M1's type with long L, under a fingered pmos mirror
xmp1 ncore vbp VDD VDD sg13_lv_pmos w={mp_w*mp_nf*1e-6} l={mp_l*1e-6} ng={mp_nf}
xmp2 vbp vbp VDD VDD sg13_lv_pmos w={mp_w*mp_nf*1e-6} l={mp_l*1e-6} ng={mp_nf}
xmn1 ncore ncore VSS VSS sg13_lv_nmos w={mn_w*mn1_nf*1e-6} l={mn_l*1e-6} ng={mn1_nf}
xmn2 vbp ncore nr VSS sg13_lv_nmos w={mn_w*mn2_nf*1e-6} l={mn_l*1e-6} ng={mn2_nf}
xrb VSS nr VSS rppd w={rb_w*1e-6} l={rb_l*1e-6}
xmp3 vcas vbp VDD VDD sg13_lv_pmos w={mp_w*mp_nf*1e-6} l={mp_l*1e-6} ng={mp_nf}
xmp4 vbn vbp VDD VDD sg13_lv_pmos w={mp_w*mp_nf*1e-6} l={mp_l*1e-6} ng={mp_nf}
* replica of one M1 finger sets the gate bias of M1
xmr vbn vbn VSS VSS sg13_lv_nmos w={m1_wf*1e-6} l={m1_l*1e-6} ng=1
* cascode gate bias: a diode-connected nmos over a poly resistor
xmc vcas vcas nc VSS sg13_lv_nmos w={mc_w*1e-6} l={mc_l*1e-6} ng=1
xrc VSS nc VSS rppd w={rc_w*1e-6} l={rc_l*1e-6}
* start-up: ms3 pulls st high while vcas is low, and ms1 then pulls vbp down
xms1 vbp st VSS VSS sg13_lv_nmos w={ms_w*1e-6} l={ms_l*1e-6} ng=1
xms2 st vcas VSS VSS sg13_lv_nmos w={ms_w*1e-6} l={ms_l*1e-6} ng=1
xms3 st VSS VDD VDD sg13_lv_pmos w={msp_w*1e-6} l={msp_l*1e-6} ng=1
* decoupling
xcdn vbn VSS cap_cmim w={cdec_w*1e-6} l={cdec_l*1e-6}
xcdc vcas VSS cap_cmim w={cdec_w*1e-6} l={cdec_l*1e-6}
xcdv vdv VSS cap_cmim w={cdv_w*1e-6} l={cdv_l*1e-6}
* RD damps CDV against the supply wires
xrd VDD vdv VSS rppd w={rd_w*1e-6} l={rd_l*1e-6}
.ends
