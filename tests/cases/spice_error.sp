deck with a source on an undefined node model
v1 a 0 dc 1
x1 a 0 no_such_subcircuit
.control
op
.endc
.end
