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
* vin carries seven 2 mV tones from the start; the mux passes them only after done
vsrc src 0 pwl(0 0 1u {vdd/2})
vt01 src t01 sin(0 2m 100k)
vt07 t01 t07 sin(0 2m 700k)
vt09 t07 t09 sin(0 2m 900k)
vt11 t09 t11 sin(0 2m 1.1meg)
vt13 t11 t13 sin(0 2m 1.3meg)
vt15 t13 t15 sin(0 2m 1.5meg)
vt17 t15 t17 sin(0 2m 1.7meg)
rsrc t17 vin 1k
cload vout 0 1p
xtop vdd 0 vin vout iref clk en done code6 code5 code4 code3 code2 code1 code0 lift_top

* a 1 TOhm and a 0.1 fF shunt on every node (0.6 pA at mid-rail against microamps in every branch, and
* 0.1 fF against 5 fF or more on every node) keep the step from collapsing where the comparator's latch
* resolves a difference of a fraction of a millivolt near the end of the search (doc/notes/lift_top.md)
.option rshunt=1e12 cshunt=1e-16

* I0 is the sum of the drain currents of every switch that feeds i0a, so the drawn core needs no probe
.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices; at 1 d_cosim reports XSPICE's time
* behind its own after rejected steps, and 7 let the step collapse at slow and slow_hot
set xtrtol=3
save @n.xtop.xch.xdac.xms_a6o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a5o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a4o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a3o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a2o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a1o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a0o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_abase.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_aroundo.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_acorro.nsg13_lv_pmos[ids]
save vdd en done xtop.xch.vmid code6 code5 code4 code3 code2 code1 code0 vin vout vsupply#branch
+ xtop.xch.mean xtop.xch.tone xtop.xch.strobe xtop.xch.cmp xtop.xch.cal
tran 10n 48u 0 2.5n
let isupply = -i(vsupply)
wrdata cal_wave.txt v(en) v(done) v(vdd) isupply v(xtop.xch.vmid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata cal_i0.txt @n.xtop.xch.xdac.xms_a6o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a5o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a4o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a3o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a2o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a1o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_a0o.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_abase.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_aroundo.nsg13_lv_pmos[ids] @n.xtop.xch.xdac.xms_acorro.nsg13_lv_pmos[ids]
wrdata cal_plot.txt v(vout) v(xtop.xch.mean) v(xtop.xch.tone) v(xtop.xch.strobe) v(xtop.xch.cmp) v(xtop.xch.cal)
wrdata cal_tones.txt v(vin) v(vout)
.endc
.end
