* ideal LC tank with a limiting negative conductance, for the ISF tests
l1 a 0 1n
c1 a 0 4p
r1 a 0 200
b1 a 0 i=-2m*tanh(v(a)/0.2)
iseed 0 a pwl(0 0 1n 0 1.05n 1m 1.1n 0)
{kicks}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(a)
tran 4p {tstop} 0 4p
wrdata {output} v(a)
quit
.endc
.end
