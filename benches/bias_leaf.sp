* Bias generator and trim DAC operating point at the part's code

.include "spice/part.spice"
.param bit0={part_code-2*floor(part_code/2)} bit1={floor(part_code/2)-2*floor(part_code/4)}
.param bit2={floor(part_code/4)-2*floor(part_code/8)} bit3={floor(part_code/8)}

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

* The LO buffer, LO at rest, loads IB_LO with its gate replica as in the mixer; the other outputs
* drive only gates.
rlop LO_P 0 50
rlon LO_N 0 50
vlosupply VDD VDD_LO 0
xlo VDD_LO 0 LO_P LO_N LOB_P LOB_N VB_T IB_LO mixer_lo_buffer

.control
op
* The reference and the LO buffer are drawn from the same supply and are subtracted here.
let bias_supply_ua = (-i(vdd) - i(vlosupply) - @iref[dc])*1e6
let vb_main_v = v(vb_main)
let vb_quad_v = v(vb_quad)
let vb_n_v = v(vb_n)
let vb_dac_v = v(vb_dac)
let vb_aux_v = v(iaux)
let dac_ref_ua = abs(@n.xbias.xmpd.nsg13_lv_pmos[ids])*1e6
let aux_replica_ua = @n.xmnx.nsg13_lv_nmos[ids]*1e6
let main_replica_ua = @n.xbias.xmnr.nsg13_lv_nmos[ids]*1e6
* bleed reference and the LO gate feed, with their sinks' and sources' Vds - Vdsat
let bleed_reference_ua = @n.xbias.xmn3.nsg13_lv_nmos[ids]*1e6
let bleed_sink_margin_mv = @n.xbias.xmn3.nsg13_lv_nmos[vsat]*1e3
let lo_feed_ua = abs(@n.xbias.xmp7.nsg13_lv_pmos[ids])*1e6
let lo_feed_margin_mv = @n.xbias.xmp7.nsg13_lv_pmos[vsat]*1e3
let lo_gate_bias_v = v(ib_lo)
let lo_tail_ma = @n.xlo.xmt.nsg13_lv_nmos[ids]*1e3
print bias_supply_ua vb_main_v vb_quad_v vb_n_v vb_dac_v vb_aux_v
print dac_ref_ua aux_replica_ua main_replica_ua
print bleed_reference_ua bleed_sink_margin_mv lo_feed_ua lo_feed_margin_mv lo_gate_bias_v lo_tail_ma
.endc
.end
