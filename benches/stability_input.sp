lift_input loop gain from the closed-loop response

.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Rref vdd iref 100meg
Xbias vdd 0 iref ib_dac ib_q1 ib_q2 ib_out ib_in ib_cmp lift_bias
Xtaps vdd 0 vdd tap_hi tap_mid tap_lo vmid lift_taps
Vin vin_src 0 {vdd/2}
Rin vin_src vin 1k

* the ac probe sits in vmid, which enters the same pair side as the fed-back u; cal and settle are high so
* that vmid is the reference and the centre tap the input
Vprobe vmid_in vmid dc 0 ac 1
Xdut vdd 0 vin tap_hi tap_mid tap_lo vmid_in vdd vdd 0 ib_in u vcm lift_input

* geomean p-input gates
XLu1 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu2 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu3 vdd u 0 0 sg13_lv_nmos w=1u l=4u
XLu4 vdd u 0 0 sg13_lv_nmos w=1u l=4u
CLu u 0 40f

* other bias outputs into their receivers
Rdac vdd ib_dac 150k
XRq1 ib_q1 ib_q1 0 0 sg13_lv_nmos w=2u l=2u
XRq2 ib_q2 ib_q2 0 0 sg13_lv_nmos w=2u l=2u
XRout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=2u
XRcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u

* replica loop: ac currents into its only two nodes, one at a time. With the
* impedances zij that they give, the loop gain is -z12 z21/(z11 z22).
Ind 0 xdut.nd dc 0 ac 0
Irep 0 xdut.vrep dc 0 ac 0

.control
set num_threads=1
save u vmid_in vmid xdut.nd xdut.vrep
op
ac dec 40 10k 2g
wrdata si_loop.txt v(u) v(vmid_in) v(vmid)

* replica loop: ac currents into its two nodes in turn
alter vprobe acmag=0
alter ind acmag=1
ac dec 40 10k 2g
wrdata si_replica_nd.txt v(xdut.nd) v(xdut.vrep)
alter ind acmag=0
alter irep acmag=1
ac dec 40 10k 2g
wrdata si_replica_rep.txt v(xdut.nd) v(xdut.vrep)
.endc
.end
