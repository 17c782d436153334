thaboost drive fixture: the static pins' levels
* the test puts .param vdd and vcore, the fixture's .include and .param code=K trim=T after the title
rlb2 B2 0 1meg
rlb1 B1 0 1meg
rlb0 B0 0 1meg
rlt3 T3 0 1meg
rlt2 T2 0 1meg
rlt1 T1 0 1meg
rlt0 T0 0 1meg
rlen EN 0 1meg
rlvb VDDB 0 10k
rlvc VDDC 0 10k
.control
op
let b2 = v(b2)
let b1 = v(b1)
let b0 = v(b0)
let t3 = v(t3)
let t2 = v(t2)
let t1 = v(t1)
let t0 = v(t0)
let vb = v(vddb)
echo "pins $&b2 $&b1 $&b0 $&t3 $&t2 $&t1 $&t0 $&vb" > pins.txt
.endc
.end
