* lna_sg13g2 as Magic writes it with capacitance only: SI suffixes, diodes by width and length
.subckt lna_sg13g2 RFIN LS RFOUT VDD VSS
X0 cas gate LS VSS sg13_lv_nmos ad=0.38p pd=2.76u as=0.19p ps=1.38u w=2u l=0.13u pre_layout=0
X1 LS gate cas VSS sg13_lv_nmos ad=0.38p pd=2.76u as=0.19p ps=1.38u w=2u l=0.13u pre_layout=0
X2 RFOUT vcas cas VSS sg13_lv_nmos ad=0.38p pd=2.76u as=0.19p ps=1.38u w=2u l=0.13u pre_layout=0
X3 cas vcas RFOUT VSS sg13_lv_nmos ad=0.38p pd=2.76u as=0.19p ps=1.38u w=2u l=0.13u pre_layout=0
X4 gate RFIN cap_cmim l=25u w=25u
X5 gate LS cap_cmim l=4u w=4u
X6 vcas VSS cap_cmim l=30u w=30u
X7 VSS RFIN dantenna l=27.7u w=1.3u
X8 RFIN VDD dpantenna l=27.7u w=1.3u
X9 VSS LS dantenna l=27.7u w=1.3u
X10 LS VDD dpantenna l=27.7u w=1.3u
X11 VDD RFOUT VSS rppd l=2u w=4u
C0 RFIN VSS 3e-14
C1 RFIN VDD 2e-15
C2 LS VSS 2e-14
C3 gate VSS 5e-15
C4 gate LS 1.5e-15
.ends lna_sg13g2
