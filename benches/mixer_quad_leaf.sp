* Switching quad leaf bench, conversion current gain and LO swing at the gates

vsupply VDD 0 {vdd}

* GM SINKS
* 0.37 mA per side is the quad's rest current in the mixer at the part's code and tt, the main
* current less the bleed.
igmp GMSP 0 dc 0.37m sin(0.37m 0.2m 2.5g)
igmn GMSN 0 dc 0.37m sin(0.37m -0.2m 2.5g)
vgmp GM_P GMSP 0
vgmn GM_N GMSN 0

* IF NODES HELD
* at the load's rest level in the mixer, about 0.13 V under the supply
vifp IFL_P 0 {vdd-0.13}
vifn IFL_N 0 {vdd-0.13}

* LO BUFFER OUTPUT
* A 2.25 GHz trapezoid, 40 ps edges and 0.8 V peak-to-peak EMF per side, starting at its mean, through 290 ohm
vlop LOSP 0 pwl(0 0.8 20p 1.2 202.2222222p 1.2 242.2222222p 0.4 424.4444444p 0.4 444.4444444p 0.8) r=0
vlon LOSN 0 pwl(0 0.8 20p 0.4 202.2222222p 0.4 242.2222222p 1.2 424.4444444p 1.2 444.4444444p 0.8) r=0
rlop LOSP LOB_P 290
rlon LOSN LOB_N 290

vquad VB_QUAD 0 0.89

xquad 0 LOB_P LOB_N GM_P GM_N IFL_P IFL_N VB_QUAD mixer_quad

.tran 2p 25n 0 2p

.control
set num_threads=1
save v(xquad.qp) v(xquad.qn) i(vifp) i(vifn) i(vgmp) i(vgmn)
run

* PHASORS OVER THE LAST 20 NS
* The window holds 5 IF periods and 50 RF periods.
let ifd = i(vifp) - i(vifn)
let rfd = i(vgmp) - i(vgmn)
let if_cos = ifd*cos(2*pi*250e6*time)
let if_sin = ifd*sin(2*pi*250e6*time)
let rf_cos = rfd*cos(2*pi*2.5e9*time)
let rf_sin = rfd*sin(2*pi*2.5e9*time)
meas tran if_c integ if_cos from=5n to=25n
meas tran if_s integ if_sin from=5n to=25n
meas tran rf_c integ rf_cos from=5n to=25n
meas tran rf_s integ rf_sin from=5n to=25n
let if_ma = 2/20e-9*sqrt(if_c^2 + if_s^2)*1e3
let rf_ma = 2/20e-9*sqrt(rf_c^2 + rf_s^2)*1e3
let current_gain = if_ma/rf_ma
print if_ma rf_ma current_gain

* LO PEAK PER SIDE AT THE GATES
meas tran qp_max max v(xquad.qp) from=5n to=25n
meas tran qp_min min v(xquad.qp) from=5n to=25n
meas tran qn_max max v(xquad.qn) from=5n to=25n
meas tran qn_min min v(xquad.qn) from=5n to=25n
let lo_peak_p_v = (qp_max - qp_min)/2
let lo_peak_n_v = (qn_max - qn_min)/2
print lo_peak_p_v lo_peak_n_v
.endc
.end
