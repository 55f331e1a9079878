* a pad of 100 fF to VSS and nothing else of the block, for the supply's admittance at RFIN
.subckt lna_sky130 RFIN LS RFOUT VDD VSS
C1 RFIN VSS 100f
R1 RFIN VSS 1e9
R2 RFOUT VDD 1k
R3 LS VSS 1e9
.ends
