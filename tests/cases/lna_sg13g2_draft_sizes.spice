* draft sizes of lna_sg13g2 for drawing and netlisting before kouzin size sg13g2 exists
.param m1_l=0.13 m2_l=0.13 m1_nf=30 m1_wf=2 m2_nf=30 m2_wf=2
.param cex_w=4 cex_l=4 cc_w=25 cc_l=25 rp_w=0.5 rp_l=40
.param rg_w=0.5 rg_l=20 rl_w=4 rl_l=2 rb_w=1 rb_l=2
.param mn_w=10 mn_l=1 mn1_nf=2 mn2_nf=8 mp_w=10 mp_l=1
.param mc_w=4 mc_l=1 rc_w=0.5 rc_l=12 ms_w=1 ms_l=0.5
.param msp_w=0.3 msp_l=8 esd_w=1.3 esd_l=27.7
.param cdec_w=30 cdec_l=30 cdv_w=35 cdv_l=140 rd_w=40 rd_l=0.55
.param lg_nh=5.7 ls_nh=1 wire_mm=1
