* IF buffer leaf bench, follower voltage gain at 250 MHz into the next stage

vdd VDD 0 {vdd}

* SINK BIAS
* the VB_N diode of mixer_bias, 5u/1u, fed about 50 uA
ivbn VDD VB_N 50u
xvbn VB_N VB_N 0 0 sg13_lv_nmos w=5u l=1u

* LOAD OUTPUT
* 0.1 V peak per side in antiphase, around the load's rest level, about 0.13 V under the supply
vflp IFL_P 0 dc {vdd-0.13} sin({vdd-0.13} 0.1 250meg)
vfln IFL_N 0 dc {vdd-0.13} sin({vdd-0.13} -0.1 250meg)

* The buffer has a supply branch of its own so that its current can be read.
vifsupply VDD VDD_IF 0
xif VDD_IF 0 IFL_P IFL_N IF_P IF_N VB_N mixer_if_buffer

* NEXT STAGE
rnextp IF_P VGNEXT 1k
rnextn IF_N VGNEXT 1k
cnextp IF_P 0 0.5p
cnextn IF_N 0 0.5p

.tran 5p 24n 0 5p

.control
set num_threads=1
save v(if_p) v(if_n) v(ifl_p) v(ifl_n) vifsupply#branch
run

* PHASORS OVER THE LAST 20 NS
let ifd = v(if_p) - v(if_n)
let ifld = v(ifl_p) - v(ifl_n)
let if_cos = ifd*cos(2*pi*250e6*time)
let if_sin = ifd*sin(2*pi*250e6*time)
let ifl_cos = ifld*cos(2*pi*250e6*time)
let ifl_sin = ifld*sin(2*pi*250e6*time)
meas tran if_c integ if_cos from=4n to=24n
meas tran if_s integ if_sin from=4n to=24n
meas tran ifl_c integ ifl_cos from=4n to=24n
meas tran ifl_s integ ifl_sin from=4n to=24n
let follower_gain_db = 20*log10(sqrt(if_c^2 + if_s^2)/sqrt(ifl_c^2 + ifl_s^2))

* REST LEVEL AND CURRENT
let ifsupply = vifsupply#branch*1e3
meas tran if_dc_v avg v(if_p) from=4n to=24n
meas tran if_supply_ma avg ifsupply from=4n to=24n
print follower_gain_db if_dc_v if_supply_ma
.endc
.end
