* Trim DAC transfer over codes 0 to 15

.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

vdd VDD 0 {vdd}
iref VDD IREF 50u
vtrim0 TRIM0 0 {vdd*bit0}
vtrim1 TRIM1 0 {vdd*bit1}
vtrim2 TRIM2 0 {vdd*bit2}
vtrim3 TRIM3 0 {vdd*bit3}

xbias VDD 0 IREF VB_MAIN VB_QUAD VB_BLEED VB_N VB_DAC VB_T IB_LO mixer_bias
xdac VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 VB_DAC IAUX mixer_trim_dac

* auxiliary replica of mixer_gm as the load
xmnx IAUX IAUX 0 0 sg13_lv_nmos w=24u l=0.13u ng=12

.control
* CODE SWEEP
* The currents are collected in the const plot because every op opens a plot of its own.
setplot const
let aux = vector(16)
let k = 0
while k < 16
  alterparam code=$&k
  reset
  op
  let aux[k] = @n.xmnx.nsg13_lv_nmos[ids]*1e6
  set name = dac_code{$&k}_ua
  let $name = aux[k]
  print $name
  let k = k + 1
end

* STEPS
setplot const
let step = aux[2,15] - aux[1,14]
let dac_pedestal_ua = aux[1] - aux[0]
let dac_step_min_ua = vecmin(step)
let dac_step_max_ua = vecmax(step)
let dac_monotonic = vecmin(step) gt 0
print dac_pedestal_ua dac_step_min_ua dac_step_max_ua dac_monotonic
.endc
.end
