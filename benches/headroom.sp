LIFT core headroom under the calibration tone
.include $ROOT/build/netlist/lift_biquad_schematic.spice

vsupply vdd 0 {vdd}
iref vdd iref {iref}

* logic levels through kit buffers; the code nearest 1 MHz comes from the search that runs this deck, as
* .param code, and the top code is set by alter
vcal cal_s 0 0
vsettle settle_s 0 0
vdone done_s 0 {vdd}
vstrobe strobe_s 0 0
vtone tone_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
vc6 c6_s 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc5 c5_s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0_s 0 {vdd*(code-2*floor(code/2))}
xbcal cal cal_s vdd 0 sg13g2_buf_2
xbset settle settle_s vdd 0 sg13g2_buf_2
xbdone done done_s vdd 0 sg13g2_buf_2
xbstb strobe strobe_s vdd 0 sg13g2_buf_2
xbtone tone tone_s vdd 0 sg13g2_buf_2
xb6 code6 c6_s vdd 0 sg13g2_buf_2
xb5 code5 c5_s vdd 0 sg13g2_buf_2
xb4 code4 c4_s vdd 0 sg13g2_buf_2
xb3 code3 c3_s vdd 0 sg13g2_buf_2
xb2 code2 c2_s vdd 0 sg13g2_buf_2
xb1 code1 c1_s vdd 0 sg13g2_buf_2
xb0 code0 c0_s vdd 0 sg13g2_buf_2

* vin at vdd/2 through 1 kOhm, ac for the code search
vsrc src 0 dc {vdd/2} ac 1
rsrc src vin 1k

xbias vdd 0 iref ib_dac ib_q1 ib_q2 ib_out ib_in ib_cmp lift_bias
xdac vdd 0 ib_dac code6 code5 code4 code3 code2 code1 code0 done i0a i0b lift_dac
xtaps vdd 0 cal tap_hi tap_mid tap_lo vmid lift_taps
xinput vdd 0 vin tap_hi tap_mid tap_lo vmid cal settle tone ib_in u lift_input
xcore vdd 0 u i0a i0b ib_q1 ib_q2 ib_out vmid settle v1 v2 vout lift_biquad_schematic
xavg vdd 0 vout settle mean lift_averager
xcmp vdd 0 vout mean strobe cal ib_cmp cmp lift_comparator
cload vout 0 1p

* wire loads as in lift_channel
cw_u u 0 15f
cw_i0a i0a 0 10f
cw_i0b i0b 0 10f
cw_vmid vmid 0 20f
cw_vout vout 0 15f
cw_mean mean 0 10f

.csparam final={final}
.control
set num_threads=1
* device probes need the schematic's instance names, so the core is its schematic copy, lift_biquad_schematic
set wr_vecnames
set wr_singlescale
save vdd vout vin v1 v2 u
+ @n.xcore.xcell1.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmpb.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmpb.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmpbd.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmpbd.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmcpb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmcpb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmcpn.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmcpn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmx.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfx.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfxp0.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmfxp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfrp0.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmfrp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfrd.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfrd.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfxn.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfxn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt1_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_pm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_pm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_pr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_pr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_nm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_nm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_nr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_nr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmxyp0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmxyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmxyn0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmxyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmyp0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmyn0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmab.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmac.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmbb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmbb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmbc.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmbc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmoab.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmoab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmoac.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmoac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmobb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmobb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmobc.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmobc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfold.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfold.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmsink.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmpb.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmpb.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmpbd.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmpbd.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmcpb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmcpb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmcpn.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmcpn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmx.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfx.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfxp0.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmfxp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfrp0.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmfrp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfrd.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfrd.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfxn.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfxn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt1_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_pm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_pm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_pr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_pr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_nm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_nm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_nr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_nr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmxyp0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmxyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmxyn0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmxyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmyp0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmyn0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmab.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmac.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmbb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmbb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmbc.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmbc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmoab.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmoab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmoac.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmoac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmobb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmobb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmobc.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmobc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfold.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfold.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmsink.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xout.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmpref.nsg13_lv_nmos[vds] @n.xcore.xout.xmpref.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmprep0.nsg13_lv_pmos[vds] @n.xcore.xout.xmprep0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmrep0.nsg13_lv_pmos[vds] @n.xcore.xout.xmrep0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmrep.nsg13_lv_nmos[vds] @n.xcore.xout.xmrep.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmfol.nsg13_lv_nmos[vds] @n.xcore.xout.xmfol.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmfolsink.nsg13_lv_nmos[vds] @n.xcore.xout.xmfolsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xma1.nsg13_lv_nmos[vds] @n.xcore.xout.xma1.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xma2.nsg13_lv_nmos[vds] @n.xcore.xout.xma2.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmb1.nsg13_lv_nmos[vds] @n.xcore.xout.xmb1.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmb2.nsg13_lv_nmos[vds] @n.xcore.xout.xmb2.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmta.nsg13_lv_nmos[vds] @n.xcore.xout.xmta.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmtb.nsg13_lv_nmos[vds] @n.xcore.xout.xmtb.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xml1.nsg13_lv_pmos[vds] @n.xcore.xout.xml1.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xml2.nsg13_lv_pmos[vds] @n.xcore.xout.xml2.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmo0.nsg13_lv_pmos[vds] @n.xcore.xout.xmo0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmos0.nsg13_lv_nmos[vds] @n.xcore.xout.xmos0.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_pref.nsg13_lv_nmos[vds] @n.xinput.xmn_pref.nsg13_lv_nmos[vdss]
+ @n.xinput.xmp_prep1.nsg13_lv_pmos[vds] @n.xinput.xmp_prep1.nsg13_lv_pmos[vdss]
+ @n.xinput.xmp_rep1.nsg13_lv_pmos[vds] @n.xinput.xmp_rep1.nsg13_lv_pmos[vdss]
+ @n.xinput.xmn_rep.nsg13_lv_nmos[vds] @n.xinput.xmn_rep.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_fol.nsg13_lv_nmos[vds] @n.xinput.xmn_fol.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_folsink.nsg13_lv_nmos[vds] @n.xinput.xmn_folsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xma1_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_nr.nsg13_lv_nmos[vds]

op
let vddv = v(vdd)
set vddvar = "$&vddv"

unset wr_vecnames
unset wr_singlescale
ac dec 40 10k 30meg
wrdata code_ac.txt v(vout)
if final > 0.5
set wr_vecnames
set wr_singlescale

* operating point at rest, vin selected
op
wrdata hr_dc.txt
+ @n.xcore.xcell1.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmpb.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmpb.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmpbd.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmpbd.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmcpb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmcpb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmcpn.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmcpn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmx.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfx.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfxp0.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmfxp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfrp0.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmfrp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfrd.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfrd.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfxn.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfxn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt1_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_pm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_pm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_pr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_pr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_nm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_nm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_nr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_nr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmxyp0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmxyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmxyn0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmxyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmyp0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmyn0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmab.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmac.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmbb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmbb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmbc.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmbc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmoab.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmoab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmoac.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmoac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmobb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmobb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmobc.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmobc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfold.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfold.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmsink.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmpb.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmpb.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmpbd.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmpbd.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmcpb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmcpb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmcpn.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmcpn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmx.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfx.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfxp0.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmfxp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfrp0.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmfrp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfrd.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfrd.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfxn.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfxn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt1_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_pm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_pm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_pr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_pr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_nm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_nm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_nr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_nr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmxyp0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmxyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmxyn0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmxyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmyp0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmyn0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmab.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmac.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmbb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmbb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmbc.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmbc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmoab.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmoab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmoac.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmoac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmobb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmobb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmobc.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmobc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfold.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfold.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmsink.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xout.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmpref.nsg13_lv_nmos[vds] @n.xcore.xout.xmpref.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmprep0.nsg13_lv_pmos[vds] @n.xcore.xout.xmprep0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmrep0.nsg13_lv_pmos[vds] @n.xcore.xout.xmrep0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmrep.nsg13_lv_nmos[vds] @n.xcore.xout.xmrep.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmfol.nsg13_lv_nmos[vds] @n.xcore.xout.xmfol.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmfolsink.nsg13_lv_nmos[vds] @n.xcore.xout.xmfolsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xma1.nsg13_lv_nmos[vds] @n.xcore.xout.xma1.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xma2.nsg13_lv_nmos[vds] @n.xcore.xout.xma2.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmb1.nsg13_lv_nmos[vds] @n.xcore.xout.xmb1.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmb2.nsg13_lv_nmos[vds] @n.xcore.xout.xmb2.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmta.nsg13_lv_nmos[vds] @n.xcore.xout.xmta.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmtb.nsg13_lv_nmos[vds] @n.xcore.xout.xmtb.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xml1.nsg13_lv_pmos[vds] @n.xcore.xout.xml1.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xml2.nsg13_lv_pmos[vds] @n.xcore.xout.xml2.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmo0.nsg13_lv_pmos[vds] @n.xcore.xout.xmo0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmos0.nsg13_lv_nmos[vds] @n.xcore.xout.xmos0.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_pref.nsg13_lv_nmos[vds] @n.xinput.xmn_pref.nsg13_lv_nmos[vdss]
+ @n.xinput.xmp_prep1.nsg13_lv_pmos[vds] @n.xinput.xmp_prep1.nsg13_lv_pmos[vdss]
+ @n.xinput.xmp_rep1.nsg13_lv_pmos[vds] @n.xinput.xmp_rep1.nsg13_lv_pmos[vdss]
+ @n.xinput.xmn_rep.nsg13_lv_nmos[vds] @n.xinput.xmn_rep.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_fol.nsg13_lv_nmos[vds] @n.xinput.xmn_fol.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_folsink.nsg13_lv_nmos[vds] @n.xinput.xmn_folsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xma1_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_nr.nsg13_lv_nmos[vds]
alter vcal dc = $vddvar
tran 2n 8u 0 5n
wrdata hr_code.txt
+ @n.xcore.xcell1.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmpb.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmpb.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmpbd.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmpbd.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmcpb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmcpb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmcpn.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmcpn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmx.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfx.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfxp0.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmfxp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfrp0.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmfrp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfrd.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfrd.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfxn.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfxn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt1_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_pm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_pm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_pr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_pr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_nm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_nm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_nr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_nr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmxyp0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmxyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmxyn0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmxyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmyp0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmyn0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmab.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmac.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmbb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmbb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmbc.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmbc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmoab.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmoab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmoac.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmoac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmobb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmobb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmobc.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmobc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfold.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfold.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmsink.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmpb.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmpb.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmpbd.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmpbd.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmcpb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmcpb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmcpn.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmcpn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmx.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfx.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfxp0.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmfxp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfrp0.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmfrp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfrd.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfrd.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfxn.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfxn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt1_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_pm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_pm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_pr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_pr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_nm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_nm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_nr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_nr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmxyp0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmxyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmxyn0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmxyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmyp0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmyn0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmab.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmac.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmbb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmbb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmbc.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmbc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmoab.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmoab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmoac.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmoac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmobb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmobb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmobc.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmobc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfold.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfold.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmsink.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xout.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmpref.nsg13_lv_nmos[vds] @n.xcore.xout.xmpref.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmprep0.nsg13_lv_pmos[vds] @n.xcore.xout.xmprep0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmrep0.nsg13_lv_pmos[vds] @n.xcore.xout.xmrep0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmrep.nsg13_lv_nmos[vds] @n.xcore.xout.xmrep.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmfol.nsg13_lv_nmos[vds] @n.xcore.xout.xmfol.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmfolsink.nsg13_lv_nmos[vds] @n.xcore.xout.xmfolsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xma1.nsg13_lv_nmos[vds] @n.xcore.xout.xma1.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xma2.nsg13_lv_nmos[vds] @n.xcore.xout.xma2.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmb1.nsg13_lv_nmos[vds] @n.xcore.xout.xmb1.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmb2.nsg13_lv_nmos[vds] @n.xcore.xout.xmb2.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmta.nsg13_lv_nmos[vds] @n.xcore.xout.xmta.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmtb.nsg13_lv_nmos[vds] @n.xcore.xout.xmtb.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xml1.nsg13_lv_pmos[vds] @n.xcore.xout.xml1.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xml2.nsg13_lv_pmos[vds] @n.xcore.xout.xml2.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmo0.nsg13_lv_pmos[vds] @n.xcore.xout.xmo0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmos0.nsg13_lv_nmos[vds] @n.xcore.xout.xmos0.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_pref.nsg13_lv_nmos[vds] @n.xinput.xmn_pref.nsg13_lv_nmos[vdss]
+ @n.xinput.xmp_prep1.nsg13_lv_pmos[vds] @n.xinput.xmp_prep1.nsg13_lv_pmos[vdss]
+ @n.xinput.xmp_rep1.nsg13_lv_pmos[vds] @n.xinput.xmp_rep1.nsg13_lv_pmos[vdss]
+ @n.xinput.xmn_rep.nsg13_lv_nmos[vds] @n.xinput.xmn_rep.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_fol.nsg13_lv_nmos[vds] @n.xinput.xmn_fol.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_folsink.nsg13_lv_nmos[vds] @n.xinput.xmn_folsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xma1_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_nr.nsg13_lv_nmos[vds]
alter vc6 dc = $vddvar
alter vc5 dc = $vddvar
alter vc4 dc = $vddvar
alter vc3 dc = $vddvar
alter vc2 dc = $vddvar
alter vc1 dc = $vddvar
alter vc0 dc = $vddvar
tran 2n 8u 0 5n
wrdata hr_top.txt
+ @n.xcore.xcell1.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmpb.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmpb.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmpbd.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmpbd.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmcpb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmcpb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmcpn.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmcpn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmx.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfx.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfxp0.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmfxp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfrp0.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmfrp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfrd.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfrd.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmfxn.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfxn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt1_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_pm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_pm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_pm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_pr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_pr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_pr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_nm.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_nm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_nm.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmt1_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt1_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt2_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt2_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt3_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt3_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmt4_nr.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmt4_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmm1_nr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm1_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmm3_nr.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmm3_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmxyp0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmxyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmxyn0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmxyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmyp0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmyn0.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmab.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmac.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmbb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmbb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmbc.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmbc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmoab.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmoab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmoac.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmoac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmobb.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmobb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmobc.nsg13_lv_pmos[vds] @n.xcore.xcell1.xmobc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell1.xmfold.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmfold.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xmsink.nsg13_lv_nmos[vds] @n.xcore.xcell1.xmsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmpb.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmpb.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmpbd.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmpbd.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmcpb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmcpb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmcpn.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmcpn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmx.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfx.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfx.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfxp0.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmfxp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfrp0.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmfrp0.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfrd.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfrd.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmfxn.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfxn.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt1_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_pm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_pm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_pm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_pm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_pm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_pr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_pr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_pr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_pr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_pr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_nm.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_nm.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_nm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_nm.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_nm.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmt1_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt1_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt2_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt2_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt3_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt3_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmt4_nr.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmt4_nr.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmm1_nr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm1_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmm3_nr.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmm3_nr.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmxyp0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmxyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmxyn0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmxyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmyp0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmyp0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmyn0.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmyn0.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmab.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmac.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmbb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmbb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmbc.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmbc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmoab.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmoab.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmoac.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmoac.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmobb.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmobb.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmobc.nsg13_lv_pmos[vds] @n.xcore.xcell2.xmobc.nsg13_lv_pmos[vdss]
+ @n.xcore.xcell2.xmfold.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmfold.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell2.xmsink.nsg13_lv_nmos[vds] @n.xcore.xcell2.xmsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmbias0.nsg13_lv_nmos[vds] @n.xcore.xout.xmbias0.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmpref.nsg13_lv_nmos[vds] @n.xcore.xout.xmpref.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmprep0.nsg13_lv_pmos[vds] @n.xcore.xout.xmprep0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmrep0.nsg13_lv_pmos[vds] @n.xcore.xout.xmrep0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmrep.nsg13_lv_nmos[vds] @n.xcore.xout.xmrep.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmfol.nsg13_lv_nmos[vds] @n.xcore.xout.xmfol.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmfolsink.nsg13_lv_nmos[vds] @n.xcore.xout.xmfolsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xma1.nsg13_lv_nmos[vds] @n.xcore.xout.xma1.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xma2.nsg13_lv_nmos[vds] @n.xcore.xout.xma2.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmb1.nsg13_lv_nmos[vds] @n.xcore.xout.xmb1.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmb2.nsg13_lv_nmos[vds] @n.xcore.xout.xmb2.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmta.nsg13_lv_nmos[vds] @n.xcore.xout.xmta.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xmtb.nsg13_lv_nmos[vds] @n.xcore.xout.xmtb.nsg13_lv_nmos[vdss]
+ @n.xcore.xout.xml1.nsg13_lv_pmos[vds] @n.xcore.xout.xml1.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xml2.nsg13_lv_pmos[vds] @n.xcore.xout.xml2.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmo0.nsg13_lv_pmos[vds] @n.xcore.xout.xmo0.nsg13_lv_pmos[vdss]
+ @n.xcore.xout.xmos0.nsg13_lv_nmos[vds] @n.xcore.xout.xmos0.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_pref.nsg13_lv_nmos[vds] @n.xinput.xmn_pref.nsg13_lv_nmos[vdss]
+ @n.xinput.xmp_prep1.nsg13_lv_pmos[vds] @n.xinput.xmp_prep1.nsg13_lv_pmos[vdss]
+ @n.xinput.xmp_rep1.nsg13_lv_pmos[vds] @n.xinput.xmp_rep1.nsg13_lv_pmos[vdss]
+ @n.xinput.xmn_rep.nsg13_lv_nmos[vds] @n.xinput.xmn_rep.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_fol.nsg13_lv_nmos[vds] @n.xinput.xmn_fol.nsg13_lv_nmos[vdss]
+ @n.xinput.xmn_folsink.nsg13_lv_nmos[vds] @n.xinput.xmn_folsink.nsg13_lv_nmos[vdss]
+ @n.xcore.xcell1.xma1_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma1_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma2_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma3_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell1.xma4_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_pm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_pr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_nm.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma1_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma2_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma3_nr.nsg13_lv_nmos[vds]
+ @n.xcore.xcell2.xma4_nr.nsg13_lv_nmos[vds]
end
.endc
.end
