* Bias generator leaf bench, least Vds - Vdsat of the mirrors at rest

vdd VDD 0 {vdd}
iref VDD IREF 50u

xbias VDD 0 IREF VB_MAIN VB_QUAD VB_BLEED VB_N VB_DAC VB_T IB_LO mixer_bias

* LO GATE REPLICA
* IB_LO feeds the replica diode of mixer_lo_buffer. The other outputs drive only gates and
* are left open.
xmr IB_LO IB_LO RS 0 sg13_lv_nmos w=1.3u l=0.13u
xrs RS 0 0 rppd w=0.5u l=12u b=0

* MIRROR COPIES
* Extraction renumbers the cell's devices, so each mirror is read on one finger of its own
* size, held at the mirror's terminal voltages by ideal copies of the cell's nets.
ecvbp COPY_VBP 0 vol='v(xbias.vbp)'
ecvbb COPY_VB_B 0 vol='v(xbias.vb_b)'
ecvbl COPY_VBL 0 vol='v(xbias.vbl)'
ecna COPY_NA 0 vol='v(xbias.na)'
ecnp COPY_NP 0 vol='v(xbias.np)'
ecdr COPY_DR 0 vol='v(xbias.dr)'
ecvbn COPY_VB_N 0 vol='v(vb_n)'
ecmain COPY_VB_MAIN 0 vol='v(vb_main)'
ecquad COPY_VB_QUAD 0 vol='v(vb_quad)'
ecdac COPY_VB_DAC 0 vol='v(vb_dac)'
ecvbt COPY_VB_T 0 vol='v(vb_t)'
ecbleed COPY_VB_BLEED 0 vol='v(vb_bleed)'
eclo COPY_IB_LO 0 vol='v(ib_lo)'

xcopy_mn1 COPY_VBP IREF 0 0 sg13_lv_nmos w=5u l=1u
xcopy_mp1 COPY_VB_N COPY_VBP VDD VDD sg13_lv_pmos w=10u l=1u
xcopy_mp2 COPY_VB_MAIN COPY_VBP VDD VDD sg13_lv_pmos w=10u l=1u
xcopy_mp3 COPY_VB_QUAD COPY_VBP VDD VDD sg13_lv_pmos w=10u l=1u
xcopy_mp5 COPY_NA COPY_VBP VDD VDD sg13_lv_pmos w=19.2u l=1u
xcopy_mp6 COPY_VB_DAC COPY_VBP VDD VDD sg13_lv_pmos w=6.4u l=1u
xcopy_mp9 COPY_VB_T COPY_VBP VDD VDD sg13_lv_pmos w=10u l=1u
xcopy_mp10 COPY_VB_B COPY_VBP VDD VDD sg13_lv_pmos w=10u l=1u
xcopy_mn3 COPY_VB_BLEED COPY_VB_B 0 0 sg13_lv_nmos w=10u l=1u
xcopy_mn7 COPY_VBL COPY_VB_B 0 0 sg13_lv_nmos w=10u l=1u
xcopy_mp7 COPY_IB_LO COPY_VBL VDD VDD sg13_lv_pmos w=10u l=1u
xcopy_mnb COPY_VB_DAC COPY_NA COPY_NP 0 sg13_lv_nmos w=2u l=1u
xcopy_mnq2 COPY_VB_MAIN VB_QUAD COPY_DR 0 sg13_lv_nmos w=20u l=0.13u

.control
op
let margin = vector(13)
let margin[0] = @n.xcopy_mn1.nsg13_lv_nmos[vsat]
let margin[1] = @n.xcopy_mp1.nsg13_lv_pmos[vsat]
let margin[2] = @n.xcopy_mp2.nsg13_lv_pmos[vsat]
let margin[3] = @n.xcopy_mp3.nsg13_lv_pmos[vsat]
let margin[4] = @n.xcopy_mp5.nsg13_lv_pmos[vsat]
let margin[5] = @n.xcopy_mp6.nsg13_lv_pmos[vsat]
let margin[6] = @n.xcopy_mp9.nsg13_lv_pmos[vsat]
let margin[7] = @n.xcopy_mp10.nsg13_lv_pmos[vsat]
let margin[8] = @n.xcopy_mn3.nsg13_lv_nmos[vsat]
let margin[9] = @n.xcopy_mn7.nsg13_lv_nmos[vsat]
let margin[10] = @n.xcopy_mp7.nsg13_lv_pmos[vsat]
let margin[11] = @n.xcopy_mnb.nsg13_lv_nmos[vsat]
let margin[12] = @n.xcopy_mnq2.nsg13_lv_nmos[vsat]
let mirror_margin_mv = vecmin(margin)*1e3
* MP3, the VB_QUAD feed, has the least margin at ss_cold
let mp3_margin_mv = margin[3]*1e3
let lo_feed_ua = @n.xmr.nsg13_lv_nmos[ids]*1e6
print mirror_margin_mv mp3_margin_mv lo_feed_ua
.endc
.end
