* divider with an undefined subcircuit
R1 a b 1k
XM1 b b 0 0 no_such_model w=1u l=1u
V1 a 0 2.4
.control
op
let vref_v = v(b)
print vref_v
.endc
.end
