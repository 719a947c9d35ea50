lift_input with the bias and the taps

.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vinp vdd_in 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 100meg
Xbias vdd 0 iref ib_dac ib_q1 ib_q2 ib_out ib_in ib_cmp lift_bias
Xtaps vdd 0 cal tap_hi tap_mid tap_lo vmid lift_taps

* vin sits 30 mV above mid-rail in the transient
Vin vin_src 0 dc {vdd/2} ac 1 pwl(0 {vdd/2+0.03} 1 {vdd/2+0.03})
Rin vin_src vin 1k

* cal 2 to 8 us, settle 2 to 4 us, then a 1 MHz tone
.param tr=2n
Vscal scal 0 pwl(0 0 2u 0 {2u+tr} {vdd} 8u {vdd} {8u+tr} 0)
Vsset sset 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0)
Vstone stone 0 pulse(0 {vdd} 4u {tr} {tr} 0.5u 1u)
Rcal scal acal 1k
Rset sset aset 1k
Rtone stone atone 1k
Xbcal cal acal vdd 0 sg13g2_buf_2
Xbset settle aset vdd 0 sg13g2_buf_2
Xbtone tone atone vdd 0 sg13g2_buf_2

Xdut vdd_in 0 vin tap_hi tap_mid tap_lo vmid cal settle tone ib_in u lift_input

* geomean p-input gates
XLu1 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu2 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu3 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu4 vdd u 0 0 sg13_lv_nmos w=1u l=4u
CLu u 0 40f

* other bias outputs into their receivers
XRdac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=2u
XRq1 ib_q1 ib_q1 0 0 sg13_lv_nmos w=2u l=2u
XRq2 ib_q2 ib_q2 0 0 sg13_lv_nmos w=2u l=2u
XRout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=2u
XRcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
save u vin vin_src vmid xdut.vrep i(vinp) @n.xdut.xmn_rep.nsg13_lv_nmos[vth] @n.xdut.xmn_rep.nsg13_lv_nmos[ids]
save @n.xdut.xmn_bias1.nsg13_lv_nmos[vds] @n.xdut.xmn_bias1.nsg13_lv_nmos[vdss] @n.xdut.xmn_vfeed.nsg13_lv_nmos[vds] @n.xdut.xmn_vfeed.nsg13_lv_nmos[vdss] @n.xdut.xmp_vdiode.nsg13_lv_pmos[vds] @n.xdut.xmp_vdiode.nsg13_lv_pmos[vdss] @n.xdut.xmp_vsrc.nsg13_lv_pmos[vds] @n.xdut.xmp_vsrc.nsg13_lv_pmos[vdss] @n.xdut.xmn_va1.nsg13_lv_nmos[vds] @n.xdut.xmn_va1.nsg13_lv_nmos[vdss] @n.xdut.xmn_pref.nsg13_lv_nmos[vds] @n.xdut.xmn_pref.nsg13_lv_nmos[vdss] @n.xdut.xmp_prep1.nsg13_lv_pmos[vds] @n.xdut.xmp_prep1.nsg13_lv_pmos[vdss] @n.xdut.xmp_rep1.nsg13_lv_pmos[vds] @n.xdut.xmp_rep1.nsg13_lv_pmos[vdss] @n.xdut.xmn_rep.nsg13_lv_nmos[vds] @n.xdut.xmn_rep.nsg13_lv_nmos[vdss] @n.xdut.xmn_fol.nsg13_lv_nmos[vds] @n.xdut.xmn_fol.nsg13_lv_nmos[vdss] @n.xdut.xmn_folsink.nsg13_lv_nmos[vds] @n.xdut.xmn_folsink.nsg13_lv_nmos[vdss] @n.xdut.xmn_taila1.nsg13_lv_nmos[vds] @n.xdut.xmn_taila1.nsg13_lv_nmos[vdss] @n.xdut.xmn_tailb1.nsg13_lv_nmos[vds] @n.xdut.xmn_tailb1.nsg13_lv_nmos[vdss] @n.xdut.xmn_a1.nsg13_lv_nmos[vds] @n.xdut.xmn_a1.nsg13_lv_nmos[vdss] @n.xdut.xmn_b1.nsg13_lv_nmos[vds] @n.xdut.xmn_b1.nsg13_lv_nmos[vdss] @n.xdut.xmp_lx.nsg13_lv_pmos[vds] @n.xdut.xmp_lx.nsg13_lv_pmos[vdss] @n.xdut.xmp_out1.nsg13_lv_pmos[vds] @n.xdut.xmp_out1.nsg13_lv_pmos[vdss] @n.xdut.xmn_out1.nsg13_lv_nmos[vds] @n.xdut.xmn_out1.nsg13_lv_nmos[vdss]

* dc: vin path, cal low
op
wrdata in_op.txt v(u) v(xdut.vrep) v(vin) v(vmid)
* operating point of every saturated device, vds and vdsat in pairs, for the note's tables
wrdata in_margin.txt @n.xdut.xmn_bias1.nsg13_lv_nmos[vds] @n.xdut.xmn_bias1.nsg13_lv_nmos[vdss] @n.xdut.xmn_vfeed.nsg13_lv_nmos[vds] @n.xdut.xmn_vfeed.nsg13_lv_nmos[vdss] @n.xdut.xmp_vdiode.nsg13_lv_pmos[vds] @n.xdut.xmp_vdiode.nsg13_lv_pmos[vdss] @n.xdut.xmp_vsrc.nsg13_lv_pmos[vds] @n.xdut.xmp_vsrc.nsg13_lv_pmos[vdss] @n.xdut.xmn_va1.nsg13_lv_nmos[vds] @n.xdut.xmn_va1.nsg13_lv_nmos[vdss] @n.xdut.xmn_pref.nsg13_lv_nmos[vds] @n.xdut.xmn_pref.nsg13_lv_nmos[vdss] @n.xdut.xmp_prep1.nsg13_lv_pmos[vds] @n.xdut.xmp_prep1.nsg13_lv_pmos[vdss] @n.xdut.xmp_rep1.nsg13_lv_pmos[vds] @n.xdut.xmp_rep1.nsg13_lv_pmos[vdss] @n.xdut.xmn_rep.nsg13_lv_nmos[vds] @n.xdut.xmn_rep.nsg13_lv_nmos[vdss] @n.xdut.xmn_fol.nsg13_lv_nmos[vds] @n.xdut.xmn_fol.nsg13_lv_nmos[vdss] @n.xdut.xmn_folsink.nsg13_lv_nmos[vds] @n.xdut.xmn_folsink.nsg13_lv_nmos[vdss] @n.xdut.xmn_taila1.nsg13_lv_nmos[vds] @n.xdut.xmn_taila1.nsg13_lv_nmos[vdss] @n.xdut.xmn_tailb1.nsg13_lv_nmos[vds] @n.xdut.xmn_tailb1.nsg13_lv_nmos[vdss] @n.xdut.xmn_a1.nsg13_lv_nmos[vds] @n.xdut.xmn_a1.nsg13_lv_nmos[vdss] @n.xdut.xmn_b1.nsg13_lv_nmos[vds] @n.xdut.xmn_b1.nsg13_lv_nmos[vdss] @n.xdut.xmp_lx.nsg13_lv_pmos[vds] @n.xdut.xmp_lx.nsg13_lv_pmos[vdss] @n.xdut.xmp_out1.nsg13_lv_pmos[vds] @n.xdut.xmp_out1.nsg13_lv_pmos[vdss] @n.xdut.xmn_out1.nsg13_lv_nmos[vds] @n.xdut.xmn_out1.nsg13_lv_nmos[vdss]
wrdata in_vov.txt v(xdut.vrep) @n.xdut.xmn_rep.nsg13_lv_nmos[vth] @n.xdut.xmn_rep.nsg13_lv_nmos[ids]
let lo = v(vmid) - 0.05
let hi = v(vmid) + 0.0501
dc Vin $&lo $&hi 0.005
wrdata in_dc.txt v(u) v(xdut.vrep) v(vin) v(vmid)

* ac: lag of u behind vin at 1 MHz
ac dec 20 10k 100meg
wrdata in_ac.txt v(u) v(vin_src)

* transient: every mux state
tran 1n 8u
wrdata in_wave.txt v(u) v(xdut.vrep) v(vin) v(vmid) i(vinp)
.endc
.end
