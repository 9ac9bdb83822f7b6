* DSB noise figure estimate with the switches held
.include ../spice/mixer.spice

* Held state: 1 holds LO_P high, -1 holds LO_N high
.param state=1 hold=0.3

vdd VDD 0 {vdd}
iref VDD IREF 50u
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 0
vtrim2 TRIM2 0 0
vtrim3 TRIM3 0 {vdd}

* RF source, noiseless, so the source noise is added at 290 K in the figure
vin RFSP 0 dc 0 ac 1
rsp RFSP RF_P 50 noisy=0
rsn 0 RF_N 50 noisy=0
rlop LO_P 0 50
rlon LO_N 0 50

xdut VDD 0 RF_P RF_N LO_P LO_N IF_P IF_N IREF TRIM0 TRIM1 TRIM2 TRIM3 mixer

* The quad gates are AC-coupled, so the only way to hold the switches is to force their gate nets.
vholdp xdut.xquad.qp VHOLDREF dc {state*hold}
vholdn xdut.xquad.qn VHOLDREF dc {-state*hold}
ebias VHOLDREF 0 xdut.vb_quad 0 1

rnextp IF_P VGNEXT 1k
rnextn IF_N VGNEXT 1k
cnextp IF_P 0 0.5p
cnextn IF_N 0 0.5p

.noise v(if_p,if_n) vin lin 1 250meg 250meg

* KLU, which the transient benches use, does not run .noise, so this deck takes the sparse solver.
.option sparse

.control
* inoise_spectrum is in V/sqrt(Hz); the model's noise estimate turns the two held states into the DSB figure.
run
alterparam state=-1
reset
run
let held_state_1 = noise1.inoise_spectrum
let held_state_2 = noise2.inoise_spectrum
print held_state_1 held_state_2
.endc
.end
