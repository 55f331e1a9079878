* written by kouzin size sg13g2, from sizes/sg13g2.fixed and sizes/sg13g2.parasitics; edit those, not this file
.param m1_l=0.13 m2_l=0.13 cc_w=25 cc_l=25 rp_w=0.5 rp_l=40
.param rg_w=0.5 rg_l=20 rb_l=8 mn_w=8 mn_l=1 mn1_nf=4
.param mn2_nf=16 mp_w=10 mp_l=1 mp_nf=16 mc_w=1 mc_l=0.13
.param rc_w=1 rc_l=12 ms_w=1 ms_l=0.5 msp_w=0.3 msp_l=10
.param esd_w=1.3 esd_l=27.7 cdec_w=30 cdec_l=30 cdv_w=40 cdv_l=120
.param rd_w=40 rd_l=2 wire_mm=1 m1_nf=44 m1_wf=2 m2_nf=44
.param m2_wf=2 cex_w=3.61 cex_l=3.61 rl_w=4 rl_l=1.41 rb_w=1.43
.param lg_nh=2.8 ls_nh=1.3
