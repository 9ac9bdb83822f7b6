* Transconductor alone, drains held at the quad-source level

vdd VDD 0 {vdd}

* DRAINS HELD AT REST
vgmp GM_P 0 0.3
vgmn GM_N 0 0.3

* RF FROM 50 OHM PER SIDE, ANTIPHASE
vrfp RFSP 0 dc 0 ac 0.5 0
vrfn RFSN 0 dc 0 ac 0.5 180
rrfp RFSP RF_P 50
rrfn RFSN RF_N 50

* BIAS STANDING IN FOR MIXER_BIAS AND THE DAC
imain VDD VB_MAIN 125u
xmreplica VB_MAIN VB_MAIN 0 0 sg13_lv_nmos w=2.5u l=0.13u
ibleed VB_BLEED 0 50u
xbreplica VB_BLEED VB_BLEED VDD VDD sg13_lv_pmos w=5u l=0.5u
iaux VDD IAUX 25u

* The termination in front, as in the mixer, so the gates see half of the EMF
xterm RF_P RF_N 0 mixer_rf_term
xgm VDD 0 RF_P RF_N GM_P GM_N VB_MAIN IAUX VB_BLEED mixer_gm

.control
* With the auxiliary and bleed currents off, the held drains carry the main devices alone.
alter @iaux[dc] = 0
alter @ibleed[dc] = 0
op
let main_p_ma = -i(vgmp)*1e3
let main_n_ma = -i(vgmn)*1e3
print main_p_ma main_n_ma

alter @iaux[dc] = 25u
alter @ibleed[dc] = 50u
ac lin 1 2.5g 2.5g
let gm_ms = abs(i(vgmp) - i(vgmn))/abs(v(rf_p) - v(rf_n))*1e3
let gate_to_emf_db = 20*log10(abs(v(xgm.gp) - v(xgm.gn)))
print gm_ms gate_to_emf_db
.endc
.end
