* divider: two resistors, one printed figure
v1 a 0 1.8
r1 a b 1k
r2 b 0 2k
.control
op
let vb = v(b)
print vb
.endc
.end
