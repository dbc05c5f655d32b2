* bgr_startup: time from PWRUP rising to I_PTAT within 0.1 % of its final value, from the zero-current state with every node at 0 V

* SUPPLY AND CONTROL
* Two runs, chosen by wake. With wake = 0 the supply ramps from 0 V in 1 us with PWRUP tied to
* it, as a hub that holds PWRUP high leaves it, and every node starts at 0 V. With wake = 1
* the supply is up and PWRUP rises at 1 us after a power-down, which holds every node of the
* core at 0 V. The timing outputs follow PWRUP, as the released capacitors let them.
.param wake = 0
.param edge_start = {wake ? 1u : 1p}
.param edge_end = {wake ? 1.01u : 1u}
vdd vdd 0 dc {vdd} pwl(0 {wake * vdd} 1u {vdd})
vss vss 0 0
vpwrup pwrup 0 dc {vdd} pwl(0 0 {edge_start} 0 {edge_end} {vdd})

* DEVICE UNDER TEST
* OTAOUT and VG are joined here as the level above joins them.
xdut vdd vss pwrup vddi vg otaout vctat vr1 vptat ita itb bgr
vjoin otaout vg 0

* LOADS
vita ita 0 dc 0.6 pwl(0 0 {edge_start} 0 {edge_end} 0.6)
vitb itb 0 dc 0.6 pwl(0 0 {edge_start} 0 {edge_end} 0.6)

* The final value comes from an operating point with the supply up and VG near its working
* level, so that it is the working point even where no start-up acts. Gear integration,
* because trapezoidal steps left a 0.4 % ripple on the ITA current that never settled.
.option reltol=1e-5 method=gear
.nodeset v(vg)={vdd - 1.25} v(vctat)=0.7 v(vr1)=0.7 v(vptat)=0.55 v(xdut.sub)=0

.control
set num_threads=1
* kept lives in the constants plot, and has two elements because ngspice treats a one-element
* vector as a scalar that cannot be indexed.
let kept = vector(2)

* FINAL VALUE
op
let iptat_final_ua = i(vita) * 1e6
let kept[0] = i(vita)
let kept[1] = v(vdd) / 2
print iptat_final_ua

* STARTS
* The start time is the last time outside the 0.1 % band less the time that PWRUP crosses
* half the supply. A run that never settles gives the whole window, which fails the row, and
* so does a final value under 0.1 uA, the zero-current root that the operating point can find
* where no start-up acts (at -40 C with the start-up removed).
foreach wake 0 1
  alterparam wake = $wake
  reset
  tran 10n 31u 0 25n
  let outside = (abs(i(vita) / kept[0] - 1) gt 1e-3) * time
  let half_supply = kept[1]
  meas tran pwrup_edge_s when v(pwrup)=$&half_supply rise=1
  let settled_s = vecmax(outside)
  if kept[0] < 1e-7
    let settled_s = time[length(time) - 1]
  end
  let start_us = (settled_s - pwrup_edge_s) * 1e6
  if $wake = 0
    let startup_us = start_us
    print startup_us
  else
    let wake_us = start_us
    print wake_us
  end
end
.endc
.end
