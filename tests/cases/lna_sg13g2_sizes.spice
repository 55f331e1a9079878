* draft sizes of lna_sg13g2 for the tests: the sizes of sizes/sg13g2.fixed and a hand-picked M1 of 30 fingers, Cex, RL, RB, Lg and Ls
.param m1_l=0.13 m2_l=0.13
.param cc_w=25 cc_l=25 rp_w=0.5 rp_l=40
.param rg_w=0.5 rg_l=20
.param rb_l=8
.param mn_w=8 mn_l=1 mn1_nf=4 mn2_nf=16
.param mp_w=10 mp_l=1 mp_nf=16
.param mc_w=1 mc_l=0.13 rc_w=1 rc_l=12
.param ms_w=1 ms_l=0.5 msp_w=0.3 msp_l=10
.param esd_w=1.3 esd_l=27.7
.param cdec_w=30 cdec_l=30 cdv_w=40 cdv_l=120 rd_w=40 rd_l=2
.param wire_mm=1
.param m1_nf=30 m1_wf=2 m2_nf=30 m2_wf=2 cex_w=4 cex_l=4 rl_w=4 rl_l=2 rb_w=1.6 lg_nh=4.7 ls_nh=1
