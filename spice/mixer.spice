* Gilbert downconversion mixer with gm3-cancelling transconductor and 4-bit trim

.subckt mixer VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N IREF TRIM0 TRIM1 TRIM2 TRIM3

* BIAS AND TRIM
xbias VDD VSS IREF VB_MAIN VB_QUAD VB_BLEED VB_N VB_DAC VB_T IB_LO mixer_bias
xdac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VB_DAC IAUX mixer_trim_dac

* SIGNAL PATH
xterm RF_P RF_N VSS mixer_rf_term
xgm VDD VSS RF_P RF_N GM_P GM_N VB_MAIN IAUX VB_BLEED mixer_gm
xlo VDD VSS LO_P LO_N LOB_P LOB_N VB_T IB_LO mixer_lo_buffer
xquad VSS LOB_P LOB_N GM_P GM_N IFL_P IFL_N VB_QUAD mixer_quad
xload VDD VSS IFL_P IFL_N mixer_load
xif VDD VSS IFL_P IFL_N IF_P IF_N VB_N mixer_if_buffer

.ends
