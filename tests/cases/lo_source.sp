* LO sources in the two-tone testbench's form at 1 GHz and 40 % duty, one line continued
vlop LOSP 0 pwl(0 0 20p 0.3 380p 0.3 420p -0.3
+ 980p -0.3 1n 0) r=0
vlon LOSN 0 pwl(0 0 20p -0.3 380p -0.3 420p 0.3 980p 0.3 1n 0) r=0
rlop LOSP LO_P 50
rlon LOSN LO_N 50
.tran 2p 9n 0 2p
