* IF follower gain, swing and sink headroom

* 0.56 mA peak gives about 0.2 V peak per side on the 375 ohm load. The DC is the quad's rest
* current per side in the mixer at the part's code, about 0.37 mA at tt (the main current less the
* bleed; the headroom bench prints each switch pair's current at rest). Below the trough the ideal
* source would take current out of the load, which the quad cannot; the sink margin is read at the
* other extreme, where the load carries the DC and the peak.
.param irest=0.37m isig=0.56m

vdd VDD 0 {vdd}
iref VDD IREF 50u

xbias VDD 0 IREF VB_MAIN VB_QUAD VB_BLEED VB_N VB_DAC VB_T IB_LO mixer_bias

* QUAD OUTPUT CURRENT, ANTIPHASE
iflp IFL_P 0 sin({irest} {isig} 250meg)
ifln IFL_N 0 sin({irest} {-isig} 250meg)
xload VDD 0 IFL_P IFL_N mixer_load

* The buffer has a supply branch of its own so that its current can be read.
vifsupply VDD VDD_IF 0
xif VDD_IF 0 IFL_P IFL_N IF_P IF_N VB_N mixer_if_buffer

* SINK MARGIN
* A copy of one 5 um finger of the IF_P sink, its drain held at IF_P and its gate on VB_N, where
* the filtered sink gate sits, reads the sink's Vds - Vdsat: a drawn cell names its fingers
* x0, x1, ...
esinkcopy SINKD 0 IF_P 0 1
xsinkcopy SINKD VB_N 0 0 sg13_lv_nmos w=5u l=1u

* NEXT STAGE
rnextp IF_P VGNEXT 1k
rnextn IF_N VGNEXT 1k
cnextp IF_P 0 0.5p
cnextn IF_N 0 0.5p

.tran 5p 12n 0 5p

.control
save v(if_p) v(if_n) v(ifl_p) v(ifl_n) vifsupply#branch @n.xsinkcopy.nsg13_lv_nmos[vsat]
run

* FIGURES, 4 TO 12 NS
let ifsupply = vifsupply#branch*1e3
let sinkmargin = @n.xsinkcopy.nsg13_lv_nmos[vsat]*1e3
let ifdiff = v(if_p) - v(if_n)
let ifldiff = v(ifl_p) - v(ifl_n)
meas tran if_dc_v avg v(if_p) from=4n to=12n
meas tran if_p_max_v max v(if_p) from=4n to=12n
meas tran if_p_min_v min v(if_p) from=4n to=12n
meas tran if_diff_max_v max ifdiff from=4n to=12n
meas tran if_diff_min_v min ifdiff from=4n to=12n
meas tran ifl_diff_max_v max ifldiff from=4n to=12n
meas tran ifl_diff_min_v min ifldiff from=4n to=12n
meas tran if_sink_margin_mv min sinkmargin from=4n to=12n
meas tran if_supply_ma avg ifsupply from=4n to=12n
let if_swing_v = (if_p_max_v - if_p_min_v)/2
let if_gain_db = 20*log10((if_diff_max_v - if_diff_min_v)/(ifl_diff_max_v - ifl_diff_min_v))
print if_swing_v if_gain_db
.endc
.end
