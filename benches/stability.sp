LIFT stability: every feedback loop of the core and of the input stage
.options reltol=1e-4

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias stand-in for lift_bias
iref irefn vss {iref}
xbref irefn irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbref2 irefn irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbout ib_out irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xbg ib_g irefn vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

* vmid divider and the state level
xrm1 vdd vmid vss rppd w=0.5e-6 l=192e-6 m=1 b=0
xrm2 vmid vss vss rppd w=0.5e-6 l=192e-6 m=1 b=0
cmid vmid vss 2p
irep vdd vsr {0.76*iref}
xrep vsr vsr vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
est vsb 0 vsr 0 1
rst vsb v2 1k
cst v2 vss 2p

* lift_output opened at vfb: dc closes through the inductor, ac enters through the capacitor
xout vdd vss v2 vmid ib_out vfb vout lift_output
lbreak vout vfb 1e6
cbreak vfb vinj 1
vinj vinj 0 dc 0 ac 1
cload vout vss 1p
xravg vout avg1 vss rhigh w=0.5e-6 l=294e-6 m=1 b=0
xcavg avg1 vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcmp cmpd vout cmps vss sg13_lv_nmos w=6u l=2u ng=1 m=1
vcmpd cmpd 0 {vdd}
icmp cmps vss 1u

* geomean at I0 = 0.76 iref with an ac current on ix and an ac voltage on vp
ii0 i0n vss {0.76*iref}
xi0d i0n i0n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xi0o ix i0n vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
cdac ix vss 0.3p
iac 0 ix dc 0 ac 1u
vpac vpg vsb dc 0 ac 1
rvp vpg vp 100
rvn vsb vn 100
xg vdd vss ix vp vn ib_g gout lift_geomean
vgo gout vsb 0


* lift_input with its own supply, bias and taps

Vdd_i vddi 0 {vdd}
Iref_i vddi irefi {iref}
Rref_i vddi irefi 100meg
Xbias_i vddi 0 irefi ibi_dac ibi_q1 ibi_q2 ibi_out ibi_in ibi_cmp lift_bias
Xtaps_i vddi 0 vddi tapi_hi tapi_mid tapi_lo vmidi lift_taps
Vin_i vini_src 0 {vdd/2}
Rin_i vini_src vini 1k

* the ac probe sits in vmid, which enters the same pair side as the fed-back u; cal and settle are high so
* that vmid is the reference and the centre tap the input
Vprobe_i vmidi_in vmidi dc 0 ac 1
Xdut_i vddi 0 vini tapi_hi tapi_mid tapi_lo vmidi_in vddi vddi 0 ibi_in ui vcmi lift_input

* geomean p-input gates
XLu1_i vddi ui 0 0 sg13_lv_nmos w=1u l=4u
XLu2_i vddi ui 0 0 sg13_lv_nmos w=1u l=4u
XLu3_i vddi ui 0 0 sg13_lv_nmos w=1u l=4u
XLu4_i vddi ui 0 0 sg13_lv_nmos w=1u l=4u
CLu_i ui 0 40f

* other bias outputs into their receivers
XRdac_i ibi_dac ibi_dac 0 0 sg13_lv_nmos w=2u l=2u
XRq1_i ibi_q1 ibi_q1 0 0 sg13_lv_nmos w=2u l=2u
XRq2_i ibi_q2 ibi_q2 0 0 sg13_lv_nmos w=2u l=2u
XRout_i ibi_out ibi_out 0 0 sg13_lv_nmos w=2u l=2u
XRcmp_i ibi_cmp ibi_cmp 0 0 sg13_lv_nmos w=2u l=2u

* replica loop: ac currents into its only two nodes, one at a time. With the
* impedances zij that they give, the loop gain is -z12 z21/(z11 z22).
Ind_i 0 xdut_i.nd dc 0 ac 0
Irep_i 0 xdut_i.vrep dc 0 ac 0


.control
set num_threads=1
save vout vfb xg.vx xg.xyp xg.yp ui vmidi_in vmidi xdut_i.nd xdut_i.vrep
op
ac dec 50 1k 1g
wrdata st_nodes.txt v(vout) v(vfb) v(xg.vx) v(xg.xyp) v(xg.yp) v(ui) v(vmidi_in) v(vmidi)

* lift_input's replica loop: ac currents into its two nodes in turn
alter vprobe_i acmag=0
alter vinj acmag=0
alter iac acmag=0
alter vpac acmag=0
alter ind_i acmag=1
ac dec 50 1k 1g
wrdata st_replica_nd.txt v(xdut_i.nd) v(xdut_i.vrep)
alter ind_i acmag=0
alter irep_i acmag=1
ac dec 50 1k 1g
wrdata st_replica_rep.txt v(xdut_i.nd) v(xdut_i.vrep)
.endc
.end
