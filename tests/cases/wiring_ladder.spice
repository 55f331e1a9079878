* a hand-solved ladder in the form of Magic's resistance extraction
.subckt ladder A B
R1 A__1 A__2 2
R2 A__2 A__3 3
R3 A__2 A__4 6
R4 B__1 B__2 1
X1 A__3 g s B__2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
