* divider with a known VREF of 1.2 V
R1 a b 1k
R2 b 0 1k
V1 a 0 2.4
.control
op
let vref_v = v(b)
print vref_v
.endc
.end
