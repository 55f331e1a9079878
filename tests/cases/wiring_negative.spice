* a resistor value that is not positive
.subckt ladder A B
R1 A__1 A__2 2
R2 A__2 A__3 -3
.ends
