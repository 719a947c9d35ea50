LIFT model bench: geomean cell against I0 and over the state's swing, taps, input and output stages, averager, state branch
.include $ROOT/spice/lift_top.spice

* the rest level of v2 comes from the channel run that calls this deck, as .param state

vsupply vdd 0 {vdd}
iref vdd iref {iref}

* bias, DAC with done high, taps for vmid
vdone done_l 0 {vdd}
vcal cal_l 0 {vdd}
vc6 c6_l 0 0
vc5 c5_l 0 0
vc4 c4_l 0 0
vc3 c3_l 0 0
vc2 c2_l 0 0
vc1 c1_l 0 0
vc0 c0_l 0 0
xbdone done done_l vdd 0 sg13g2_buf_2
xbcal cal cal_l vdd 0 sg13g2_buf_2
xbc6 code6 c6_l vdd 0 sg13g2_buf_2
xbc5 code5 c5_l vdd 0 sg13g2_buf_2
xbc4 code4 c4_l vdd 0 sg13g2_buf_2
xbc3 code3 c3_l vdd 0 sg13g2_buf_2
xbc2 code2 c2_l vdd 0 sg13g2_buf_2
xbc1 code1 c1_l vdd 0 sg13g2_buf_2
xbc0 code0 c0_l vdd 0 sg13g2_buf_2
xbias vdd 0 iref ib_dac ib_q1 ib_q2 ib_out ib_in ib_cmp lift_bias
xdac vdd 0 ib_dac code6 code5 code4 code3 code2 code1 code0 done i0a_dac i0b lift_dac
xtaps vdd 0 cal tap_hi tap_mid tap_lo vmid lift_taps
cw_vmid vmid 0 20f

* input stage from vin through 1 kOhm into cell 1's P input
vsrc src 0 dc {vdd/2} ac 1
rsrc src vin 1k
vsettle settle 0 0
vtone tone 0 0
* the blocks are taken with lift_input's reference held at vmid, so the vin sweeps move the core; in the
* channel the reference follows vin's own dc well below the band
xinput vdd 0 vin tap_hi tap_mid tap_lo vmid cal settle tone ib_in u vcm lift_input
vhold_vcm vcm vmid 0
cw_u u 0 15f

* cell 1: P input at u, N input and output held at the rest level; the output source reads the current
vnsrc nsrc 0 dc {state} ac 0
rn nsrc vn 1k
vhold hold 0 {state} ac 0
vout1 hold out1 0
vsense_x i0a_dac i0a 0
* the P input's own current is read at vsense_p, the N input's at vnsrc
vsense_p u up 0
xcell1 vdd 0 i0a up vn ib_q1 out1 lift_geomean

* cell 2 as the load of the DAC's second output, with its inputs and output at the rest level from a source
* of its own
vq2src q2src 0 {state}
rq2 q2src q2 1k
xcell2 vdd 0 i0b q2 q2 ib_q2 out2 lift_geomean
vout2 q2src out2 0

* output stage from a source at v2's rest level, into the averager, an idle comparator and 1 pF
vv2 v2src 0 {state} ac 1
rv2 v2src v2 1k
xout vdd 0 v2 vcm ib_out vout vout lift_output
cload vout 0 1p
vsettle_avg settle_avg 0 0
xavg vdd 0 vout settle_avg mean lift_averager
vstrobe strobe 0 0
xcmp vdd 0 vout mean strobe cal ib_cmp cmp lift_comparator
cw_vout vout 0 15f
cw_mean mean 0 10f

* one state branch, lead resistor and capacitor as in lift_biquad
vbranch bsrc 0 0 ac 1
xrl bsrc bmid 0 rhigh w=1e-6 l=5.6e-6 m=1 b=0
xcb bmid 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

.control
set num_threads=1
save i(vsense_x) i(vsense_p) i(vout1) i(vout2) i(vnsrc) i(vbranch) i(vv2) vin u vn v2 vout mean vmid vdd tap_hi tap_mid tap_lo

* the taps with cal high, then cal low for the rest of the run
op
wrdata model_taps.txt v(tap_hi) v(tap_mid) v(tap_lo) v(vmid) v(vdd)
let rail = v(vdd)
set supply = $&rail
alter vcal dc = 0

* cell 1 against I0 at six codes, with the input and output stages and the branch at each; one
* operating point and one short AC a row, appended to model_gm_op.txt and model_gm_ac.txt
set appendwrite
foreach value 0 16 32 64 96 127
  let rest = $value
  foreach source vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let high = $supply*bit
    alter $source dc = $&high
  end
  op
  wrdata model_gm_op.txt i(vsense_x) i(vout1) i(vout2) v(u) v(vn) v(vout) v(mean) v(vmid) v(v2)
  ac dec 5 1k 10meg
  wrdata model_gm_ac.txt i(vout1) v(u) v(vin) v(vout) v(v2) v(mean) i(vbranch) i(vv2) i(vsense_p)
end

* at code 64 with only the N input moved, then only the held output
let high = $supply
alter vc6 dc = $&high
alter vc5 dc = 0
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter @vsrc[acmag] = 0
alter @vv2[acmag] = 0
alter @vbranch[acmag] = 0
alter @vnsrc[acmag] = 1
ac dec 5 1k 10meg
wrdata model_cell_n.txt i(vout1) v(vn) i(vnsrc)
alter @vnsrc[acmag] = 0
alter @vhold[acmag] = 1
ac dec 5 1k 10meg
wrdata model_cell_y.txt i(vout1)
unset appendwrite

* the cell over the state's swing at code 64: vin swept 0.3 V each way
dc vsrc 0.3 0.9 0.01
wrdata model_gm_dc.txt i(vout1) v(u) v(vn)

* cell 2's output current with its inputs and output moved together, at code 32
let high = $supply
alter vc6 dc = 0
alter vc5 dc = $&high
dc vq2src 0.3 0.75 0.01
wrdata model_cell_e.txt i(vout2)

* the output stage over the state's swing
dc vv2 0.3 0.75 0.01
wrdata model_out_dc.txt v(vout)
.endc
.end
