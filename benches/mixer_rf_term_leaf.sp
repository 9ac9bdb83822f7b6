* RF termination leaf bench, input return loss at 2.5 GHz from 50 ohm per side

* RF FROM 50 OHM PER SIDE, ANTIPHASE, 1 V DIFFERENTIAL EMF
vrfp RFSP 0 dc 0 ac 0.5 0
vrfn RFSN 0 dc 0 ac 0.5 180
rrfp RFSP RF_P 50
rrfn RFSN RF_N 50

xterm RF_P RF_N 0 mixer_rf_term

.ac lin 1 2.5g 2.5g

.control
set num_threads=1
run
let zin = (v(rf_p) - v(rf_n))/i(vrfp)*(-1)
let zin_real_ohm = real(zin)
let gamma = (zin - 100)/(zin + 100)
let return_loss_db = -20*log10(abs(gamma))
let pin_to_emf_db = 20*log10(abs(v(rf_p) - v(rf_n)))
print zin_real_ohm return_loss_db pin_to_emf_db
.endc
.end
