* an ideal block of lna_sg13g2's ports for the rf bench tests: 50 ohm into RFIN, a 6 dB tap to RFOUT, 1.2 kohm across the
* supply, and 1 kohm from VDD to LS, whose current biases the bench's probe of M1
.subckt lna_sg13g2 RFIN LS RFOUT VDD VSS
rin RFIN VSS 50
eout tap VSS RFIN VSS 1
rout tap RFOUT 50
rls VDD LS 1k
rsupply VDD VSS 1.2k
.ends
