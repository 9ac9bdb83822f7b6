* LO buffer swing at the quad gates

vdd VDD 0 {vdd}
iref VDD IREF 50u

* LO trapezoid, 40 ps edges, 0.6 V peak-to-peak EMF per side, starting at its mean
vlop LOSP 0 pwl(0 0 20p 0.3 202.2222222p 0.3 242.2222222p -0.3 424.4444444p -0.3 444.4444444p 0) r=0
vlon LOSN 0 pwl(0 0 20p -0.3 202.2222222p -0.3 242.2222222p 0.3 424.4444444p 0.3 444.4444444p 0) r=0
rlop LOSP LO_P 50
rlon LOSN LO_N 50

xbias VDD 0 IREF VB_MAIN VB_QUAD VB_BLEED VB_N VB_DAC VB_T IB_LO mixer_bias

* The buffer has a supply branch of its own so that its current can be read.
vlosupply VDD VDD_LO 0
xlo VDD_LO 0 LO_P LO_N LOB_P LOB_N VB_T IB_LO mixer_lo_buffer

* QUAD ON ITS REAL TRANSCONDUCTOR AND LOAD, RF AT REST
* the part's code on the DAC pins
.include "spice/part.spice"
.param bit0={part_code-2*floor(part_code/2)} bit1={floor(part_code/2)-2*floor(part_code/4)}
.param bit2={floor(part_code/4)-2*floor(part_code/8)} bit3={floor(part_code/8)}
vtrim0 TRIM0 0 {vdd*bit0}
vtrim1 TRIM1 0 {vdd*bit1}
vtrim2 TRIM2 0 {vdd*bit2}
vtrim3 TRIM3 0 {vdd*bit3}
xdac VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 VB_DAC IAUX mixer_trim_dac
xterm RF_P RF_N 0 mixer_rf_term
xgm VDD 0 RF_P RF_N GM_P GM_N VB_MAIN IAUX VB_BLEED mixer_gm
rrfp RF_P 0 50
rrfn RF_N 0 50
xquad 0 LOB_P LOB_N GM_P GM_N IFL_P IFL_N VB_QUAD mixer_quad
xload VDD 0 IFL_P IFL_N mixer_load

.tran 2p 8.1n 0 2p

.control
save v(xquad.qp) v(xquad.qn) v(LOB_P) v(xlo.lgp) vlosupply#branch
run

* SWING AND SUPPLY, 4 TO 8 NS
let losupply = vlosupply#branch*1e3
meas tran qp_max_v max v(xquad.qp) from=4n to=8n
meas tran qp_min_v min v(xquad.qp) from=4n to=8n
meas tran qn_max_v max v(xquad.qn) from=4n to=8n
meas tran qn_min_v min v(xquad.qn) from=4n to=8n
* the buffer's own output and its input gate, to tell the coupling loss from the pair's
meas tran lob_max_v max v(LOB_P) from=4n to=8n
meas tran lob_min_v min v(LOB_P) from=4n to=8n
meas tran lg_max_v max v(xlo.lgp) from=4n to=8n
meas tran lg_min_v min v(xlo.lgp) from=4n to=8n
meas tran lo_supply_ma avg losupply from=4n to=8n
let lo_swing_p_v = (qp_max_v - qp_min_v)/2
let lo_swing_n_v = (qn_max_v - qn_min_v)/2
let lo_swing_v = lo_swing_p_v lt lo_swing_n_v ? lo_swing_p_v : lo_swing_n_v
let lob_swing_v = (lob_max_v - lob_min_v)/2
let lo_gate_swing_v = (lg_max_v - lg_min_v)/2
print lob_swing_v lo_gate_swing_v lo_swing_p_v lo_swing_n_v lo_swing_v
.endc
.end
