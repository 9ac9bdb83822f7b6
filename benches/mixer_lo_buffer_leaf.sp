* LO buffer leaf bench, LO swing at the buffer outputs on the quad's load

vsupply VDD 0 {vdd}

* LO trapezoid, 40 ps edges, 0.6 V peak-to-peak EMF per side, starting at its mean
vlop LOSP 0 pwl(0 0 20p 0.3 202.2222222p 0.3 242.2222222p -0.3 424.4444444p -0.3 444.4444444p 0) r=0
vlon LOSN 0 pwl(0 0 20p -0.3 202.2222222p -0.3 242.2222222p 0.3 424.4444444p 0.3 444.4444444p 0) r=0
rlop LOSP LO_P 50
rlon LOSN LO_N 50

* BIAS AS MIXER_BIAS FEEDS IT
* At tt MP9 feeds 55 uA into the tail reference MN4 (10 um by 0.5 um) and MP7 feeds
* 38.5 uA into the gate replica. Both are held at every corner.
itref VDD VB_T 55u
xmnref VB_T VB_T 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
ibias VDD IB_LO 38.5u

xlo VDD 0 LO_P LO_N LOB_P LOB_N VB_T IB_LO mixer_lo_buffer

* QUAD LOAD
* 120 fF per side is what the extracted mixer_quad shows at LOB at 2.25 GHz: 121 fF small
* signal at rest and 116 fF at 0.35 V peak, with the switches biased as in its leaf bench.
clobp LOB_P 0 120f
clobn LOB_N 0 120f

.tran 2p 8.1n 0 2p

.control
set num_threads=1
save v(lob_p) v(lob_n)
run

* SWING PER SIDE, 4 TO 8 NS
meas tran lobp_max max v(lob_p) from=4n to=8n
meas tran lobp_min min v(lob_p) from=4n to=8n
meas tran lobn_max max v(lob_n) from=4n to=8n
meas tran lobn_min min v(lob_n) from=4n to=8n
let lob_swing_p_v = (lobp_max - lobp_min)/2
let lob_swing_n_v = (lobn_max - lobn_min)/2
let lob_swing_v = lob_swing_p_v lt lob_swing_n_v ? lob_swing_p_v : lob_swing_n_v
print lob_swing_p_v lob_swing_n_v lob_swing_v
.endc
.end
