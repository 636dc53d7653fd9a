* Deck written for the tests: an RC stage whose second load capacitor hangs from a floating node
V1 a 0 PULSE(0 1.8 10p 100p 100p 1 2)
R1 a b 1k
C1 b 0 1f
Cfloat b floating 1f

.control
set num_threads=1
tran 1p 1n
meas tran d_p1 trig v(a) val=0.9 rise=1 targ v(b) val=0.9 rise=1
.endc
.end
