* lna_sky130's connectivity with SG13G2 devices at the sizes of tests/cases/lna_sg13g2_draft_sizes.spice, standing in
* for the netlist of xschem/sg13g2/lna_sg13g2.sch
.subckt lna_sg13g2 RFIN LS RFOUT VDD VSS
XM1 cas gate LS VSS sg13_lv_nmos w=60u l=0.13u ng=30
XM2 RFOUT vcas cas VSS sg13_lv_nmos w=60u l=0.13u ng=30
XCex gate LS cap_cmim w=4u l=4u
XRL VDD RFOUT VSS rppd w=4u l=2u
XRG vbn gate VSS rppd w=0.5u l=20u
XCC gate RFIN cap_cmim w=25u l=25u
XRP RFIN VSS VSS rppd w=0.5u l=40u
XDN VSS RFIN dantenna w=1.3u l=27.7u
XDP RFIN VDD dpantenna w=1.3u l=27.7u
XDSN VSS LS dantenna w=1.3u l=27.7u
XDSP LS VDD dpantenna w=1.3u l=27.7u
XMP2 vbp vbp VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMP1 ncore vbp VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMN2 vbp ncore nr VSS sg13_lv_nmos w=80u l=1u ng=8
XMN1 ncore ncore VSS VSS sg13_lv_nmos w=20u l=1u ng=2
XRB VSS nr VSS rppd w=1u l=2u
XMP4 vbn vbp VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMR vbn vbn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP3 vcas vbp VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMC vcas vcas nc VSS sg13_lv_nmos w=4u l=1u ng=1
XRC VSS nc VSS rppd w=0.5u l=12u
XMS3 st VSS VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XMS2 st vcas VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMS1 vbp st VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XCDN vbn VSS cap_cmim w=30u l=30u
XCDC vcas VSS cap_cmim w=30u l=30u
XCDV vdv VSS cap_cmim w=35u l=140u
XRD VDD vdv VSS rppd w=40u l=0.55u
.ends lna_sg13g2
