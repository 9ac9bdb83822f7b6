* LO source with a garbled time point
vlop LOSP 0 pwl(0 0 20p 0.3 380p 0.3 42O0p -0.3 980p -0.3 1n 0) r=0
vlon LOSN 0 pwl(0 0 20p -0.3 380p -0.3 420p 0.3 980p 0.3 1n 0) r=0
.tran 2p 9n 0 2p
