* one of each primitive of layout/primitives.py on SG13G2, as layout/probe.py draws them
.subckt probe_sg13g2 PAD VDD VSS G1 G2 S C D GATE SOURCE DRAIN PGATE PSOURCE PDRAIN RA RB CT CB
* diode strips of 25 um2 on the pad, each in its own ring
XDN VSS PAD dantenna w=2.5u l=10u
XDP PAD VDD dpantenna w=2.5u l=10u
* rf_pair: M1 under the cascode M2, four fingers each
XM1 C G1 S VSS sg13_lv_nmos w=12u l=0.13u ng=4
XM2 D G2 C VSS sg13_lv_nmos w=12u l=0.2u ng=4
* transistor, one of each kind
XMN DRAIN GATE SOURCE VSS sg13_lv_nmos w=3u l=0.13u ng=3
XMP PDRAIN PGATE PSOURCE VDD sg13_lv_pmos w=3u l=0.13u ng=3
XR RA RB VSS rppd w=0.5u l=4u
XC CT CB cap_cmim w=5u l=5u
.ends probe_sg13g2
