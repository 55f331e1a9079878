* extracted with capacitance alone
.subckt ladder A B
C1 A B 1f
.ends
