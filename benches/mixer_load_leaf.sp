* IF load leaf bench, DC resistance and IF pole per side

* the quad's rest current per side in the mixer at the part's code and tt
.param iload=0.37m

vdd VDD 0 {vdd}

* Gm and quad current drawn from each side, driven differentially
iload_p IFL_P 0 dc {iload} ac 1
iload_n IFL_N 0 dc {iload} ac 1 180

xload VDD 0 IFL_P IFL_N mixer_load

.control
op
let load_r_p_ohm = (v(vdd) - v(ifl_p))/0.37e-3
let load_r_n_ohm = (v(vdd) - v(ifl_n))/0.37e-3
print load_r_p_ohm load_r_n_ohm

ac dec 100 10meg 100g
meas ac flat_p find vdb(ifl_p) at=10meg
meas ac flat_n find vdb(ifl_n) at=10meg
let edge_p = flat_p - 3
let edge_n = flat_n - 3
meas ac pole_p when vdb(ifl_p)=edge_p fall=1
meas ac pole_n when vdb(ifl_n)=edge_n fall=1

* Both sides are judged by the same row.
let if_pole_p_ghz = pole_p/1e9
let if_pole_n_ghz = pole_n/1e9
let if_pole_ghz = if_pole_p_ghz
print if_pole_ghz
let if_pole_ghz = if_pole_n_ghz
print if_pole_ghz
print if_pole_p_ghz if_pole_n_ghz
.endc
.end
