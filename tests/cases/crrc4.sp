CR-RC^4 shaper with tau 25 ns, 300 mV step with a 1 ns edge at 100 ns
vbaseline vbl 0 0.9
vinput in 0 pwl(0 0.9 100n 0.9 101n 1.2)
cdifferentiate in stage0 1p
rdifferentiate stage0 vbl 25k
e1 buffer1 vbl stage0 vbl 1
r1 buffer1 stage1 25k
c1 stage1 vbl 1p
e2 buffer2 vbl stage1 vbl 1
r2 buffer2 stage2 25k
c2 stage2 vbl 1p
e3 buffer3 vbl stage2 vbl 1
r3 buffer3 stage3 25k
c3 stage3 vbl 1p
e4 buffer4 vbl stage3 vbl 1
r4 buffer4 out 25k
c4 out vbl 1p
.control
tran 0.2n 1u 0 2n
wrdata crrc4_paired.txt v(in) v(out)
set wr_singlescale
set wr_vecnames
wrdata crrc4_single.txt v(in) v(out)
.endc
.end
