* Two-tone conversion at the part's code; the bench sets the run's code and input level
.include ../spice/mixer.spice

* ossicle.sim.twotone_deck replaces the next line with each run's code and input level
.param code=0 pin=-20
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
* EMF amplitude per side for pin dBm available per tone into 100 ohm differential
.param emf={sqrt(0.8*pow(10,pin/10))/2}

* SUPPLY, REFERENCE AND CODE
vdd VDD 0 {vdd}
iref VDD IREF 50u
vtrim0 TRIM0 0 {vdd*bit0}
vtrim1 TRIM1 0 {vdd*bit1}
vtrim2 TRIM2 0 {vdd*bit2}
vtrim3 TRIM3 0 {vdd*bit3}

* RF, 50 ohm per side
vrf1p RF1P 0 sin(0 {emf} 2.50g)
vrf2p RFSP RF1P sin(0 {emf} 2.55g)
vrf1n RF1N 0 sin(0 {-emf} 2.50g)
vrf2n RFSN RF1N sin(0 {-emf} 2.55g)
rsp RFSP RF_P 50
rsn RFSN RF_N 50

* LO trapezoid, 40 ps edges, 0.6 V peak-to-peak EMF per side, starting at its mean
vlop LOSP 0 pwl(0 0 20p 0.3 202.2222222p 0.3 242.2222222p -0.3 424.4444444p -0.3 444.4444444p 0) r=0
vlon LOSN 0 pwl(0 0 20p -0.3 202.2222222p -0.3 242.2222222p 0.3 424.4444444p 0.3 444.4444444p 0) r=0
rlop LOSP LO_P 50
rlon LOSN LO_N 50

xdut VDD 0 RF_P RF_N LO_P LO_N IF_P IF_N IREF TRIM0 TRIM1 TRIM2 TRIM3 mixer

* NEXT STAGE
rnextp IF_P VGNEXT 1k
rnextn IF_N VGNEXT 1k
cnextp IF_P 0 0.5p
cnextn IF_N 0 0.5p

.tran 2p 25n 0 2p

.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(vdd) vdd#branch
run
let pvdd = -v(vdd)*vdd#branch*1000
meas tran power_mw avg pvdd from=5n to=25n
let ifd = v(if_p)-v(if_n)
let rfd = v(rf_p)-v(rf_n)
linearize ifd rfd
set wr_singlescale
set wr_vecnames
wrdata wave.txt ifd rfd
.endc
.end
