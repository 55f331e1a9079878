* sizes for the netlist tests, with a global w that the instance's own W must hide
.param wf=1.5 fingers=4 len=0.15
.param side=7 res_w=0.35 res_l=10
.param junction=42 w=99
