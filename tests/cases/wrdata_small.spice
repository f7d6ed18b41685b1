* short wrdata record, kept as written by ngspice-45

v1 rfp 0 sin(0 1m 1g)
v2 rfn 0 sin(0 -1m 1g)
r1 rfp outp 1k
r2 outp 0 1k
r3 rfn outn 1k
r4 outn 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 50p 2n
wrdata wrdata_small.txt v(outp) v(outn) v(rfp) v(rfn)
.endc
.end
