LIFT calibration from power-up, then f0 and f3db from tones at vin
.include $ROOT/spice/lift_top.spice

* the channel with its logic: supply, reference and clock from power-up
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 1
iref vdd iref pwl(0 0 1u {iref})
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd})
ren en_src en 1k
* vin carries ten small tones from the start; the mux passes them only after done
vsrc src 0 pwl(0 0 1u {vdd/2})
vt050 src t050 sin(0 6m 50k)
vt075 t050 t075 sin(0 6m 750k)
vt085 t075 t085 sin(0 6m 850k)
vt095 t085 t095 sin(0 6m 950k)
vt105 t095 t105 sin(0 6m 1.05meg)
vt115 t105 t115 sin(0 6m 1.15meg)
vt125 t115 t125 sin(0 6m 1.25meg)
vt135 t125 t135 sin(0 6m 1.35meg)
vt145 t135 t145 sin(0 6m 1.45meg)
vt155 t145 t155 sin(0 6m 1.55meg)
rsrc t155 vin 1k
cload vout 0 1p
xtop vdd 0 vin vout iref clk en done code6 code5 code4 code3 code2 code1 code0 lift_top

.control
set num_threads=1
save vdd en done xtop.xch.vmid code6 code5 code4 code3 code2 code1 code0 vin vout vsupply#branch
+ xtop.xch.mean xtop.xch.tone xtop.xch.strobe xtop.xch.cmp xtop.xch.cal
tran 10n 58u 0 25n
let isupply = -i(vsupply)
wrdata cal_wave.txt v(en) v(done) v(vdd) isupply v(xtop.xch.vmid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata cal_plot.txt v(vout) v(xtop.xch.mean) v(xtop.xch.tone) v(xtop.xch.strobe) v(xtop.xch.cmp) v(xtop.xch.cal)
wrdata cal_tones.txt v(vin) v(vout)
.endc
.end
