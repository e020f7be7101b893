rc delay of a 1 ns ramp into 1k and 1p
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
C1 out 0 1p
.control
* CACHE_KEY
tran 1p 10n
meas tran t50 when v(out)=0.5 rise=1
print t50
.endc
.end
