lift_output loop gain and lift_geomean inner loops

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

.save v(vout) v(vfb) v(xg.vx) v(xg.xyp) v(xg.yp) v(vp)
.control
set num_threads=1
ac dec 50 1k 1g

* output loop: T = -vout/vfb
let t = -v(vout)/v(vfb)
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tmag=0 fall=1
meas ac phase_u find tph at=fu
let output_pm = 180 + phase_u
let output_pm_deg = output_pm - 360*floor(output_pm/360)
let fu_mhz = fu/1e6
echo "output_ugf_mhz = $&fu_mhz"
echo "output_loop_pm_deg = $&output_pm_deg"

* closed-loop peaking to margin, second-order relation; no peaking is taken as zeta = 0.707
let hx = mag(v(xg.vx))/mag(v(xg.vx)[0])
let hm = mag(v(xg.xyp))/mag(v(xg.xyp)[0])
let hr = mag(v(xg.yp))/mag(v(xg.yp)[0])
meas ac peak_fvf max hx
meas ac peak_avg max hm
meas ac peak_rep max hr
let mp = vector(3)
let mp[0] = peak_fvf
let mp[1] = peak_avg
let mp[2] = peak_rep
let margin = vector(3)
let k = 0
while k < 3
  let m = mp[k]
  if m > 1.0001
    let z2 = (1 - sqrt(1 - 1/(m*m)))/2
  else
    let z2 = 0.5
  end
  let z = sqrt(z2)
  let margin[k] = 180/pi*atan(2*z/sqrt(sqrt(1 + 4*z2*z2) - 2*z2))
  let k = k + 1
end
let fvf_pm = margin[0]
let avg_pm = margin[1]
let rep_pm = margin[2]
echo "fvf_loop_pm_deg = $&fvf_pm"
echo "averager_loop_pm_deg = $&avg_pm"
echo "replica_averager_pm_deg = $&rep_pm"
let worst = output_pm_deg
if fvf_pm < worst
  let worst = fvf_pm
end
if avg_pm < worst
  let worst = avg_pm
end
if rep_pm < worst
  let worst = rep_pm
end
echo "phase_margin_deg = $&worst"
.endc
.end
