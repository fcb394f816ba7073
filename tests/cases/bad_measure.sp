* A deck whose .measure cannot succeed: the output never crosses 0.35 V a fifth time.
VA a 0 PWL(0 0 10p 0.7)
R1 a 0 1k
.tran 1p 50p
.meas tran tr5 when v(a)=0.35 rise=5
.end
