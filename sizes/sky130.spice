* written by kouzin size sky130, from sizes/sky130.fixed and sizes/sky130.parasitics; edit those, not this file
.param m1_l=0.15 m2_l=0.15 cc_w=32 cc_l=32 rp_w=0.35 rp_l=40
.param rg_w=0.35 rg_l=20 rb_l=2 mn_w=20 mn_l=1 mn1_nf=2
.param mn2_nf=8 mp_w=20 mp_l=2 mc_w=4 mc_l=1 rc_w=0.69
.param rc_l=12 ms_w=1 ms_l=0.5 msp_w=0.42 msp_l=8 esd_area=42
.param esd_perim=59 cdec_w=30 cdec_l=30 cdv_w=27 cdv_l=134 rd_w=40
.param rd_l=0.55 wire_mm=1 m1_nf=32 m1_wf=5 m2_nf=32 m2_wf=5
.param cex_w=3.04 cex_l=3.04 rl_w=5.73 rl_l=2.22 rb_w=1.34 lg_nh=11
.param ls_nh=1.3
