* bgr: closed-loop I_PTAT, V_CTAT and V_PTAT, loop gain by combined injection at VG, power-down current and the ideal law over temperature

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vss vss 0 0
vpwrup pwrup 0 {vdd}

* DEVICE UNDER TEST
xdut vdd vss pwrup vddi vg otaout vctat vr1 vptat ita itb bgr

* LOOP PROBE
* The cell leaves the OTA output and the mirror gate apart, and the level above joins them.
* Here vprobe joins them, and with iinj it injects the voltage and the current of the loop
* gain. Both are zero at DC.
vprobe otaout vg dc 0 ac 0
iinj 0 vg dc 0 ac 0

* LOADS
* ITA is held near the middle of its ramp, and its current is the reported I_PTAT. Both
* timing outputs are held at 0 V in power-down, as the discharged capacitors hold them.
vita ita 0 0.6
vitb itb 0 0.6

* The nodeset puts VG in the middle of its range for the first iterations, where the loop
* has its working point. reltol is tightened so that the law's points agree with single
* operating points to 1e-5.
.option reltol=1e-5
.nodeset v(vg)={vdd - 1.25}

.control
set num_threads=1

* POWER-DOWN
* The leakage point needs gmin of 1e-15. The active points run at 1e-12, because at 1e-15
* the operating point at ff_rchigh_1v9 and 25 C failed every stepping and landed on a false
* root (2 mA in ITA), and 1 pA a node is nothing against their microamps.
option gmin=1e-15
alter vpwrup dc = 0
alter vita dc = 0
alter vitb dc = 0
op
let ipd_na = -i(vdd) * 1e9
let vg_pd_v = v(vg)
let vddi_pd_v = v(vddi)
print ipd_na vg_pd_v vddi_pd_v
reset

* ACTIVE
option gmin=1e-12
op
let iptat_ua = i(vita) * 1e6
let vctat_v = v(vctat)
let vptat_v = v(vptat)
let vr1_vctat_mv = (v(vr1) - v(vctat)) * 1e3
let header_drop_mv = (v(vdd) - v(vddi)) * 1e3
let iact_ua = -i(vdd) * 1e6
let vg_v = v(vg)
let startup_gate_v = v(xdut.sub)
print iptat_ua vctat_v vptat_v vr1_vctat_mv header_drop_mv iact_ua vg_v startup_gate_v

* LOOP GAIN
* Voltage injection gives Tv = -v(otaout) / v(vg), current injection Ti = i(driver side) /
* i(load side), and T = (Tv Ti - 1) / (Tv + Ti + 2) holds both sides loaded. Voltage
* injection alone reads the margin 8 to 10 degrees high on this loop.
alter vprobe acmag = 1
ac dec 20 0.1 1e9
let voltage_ratio = -v(otaout) / v(vg)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 20 0.1 1e9
let current_ratio = -i(vprobe) / (1 + i(vprobe))
let loop = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_gain_db find loop_db at=0.1
meas ac loop_ugf_hz when loop_db=0
meas ac phase_dc find loop_phase at=0.1
meas ac phase_ugf find loop_phase at=loop_ugf_hz
let phase_margin_deg = 180 - (phase_dc - phase_ugf)
print phase_margin_deg
reset
option gmin=1e-12

* IDEAL LAW OVER TEMPERATURE
* As in the bgr_core bench, with the loop closed by the OTA: f goes as I_T / (V_CTAT + V_PTAT)
* with ideal ramps, and the line runs through 25 and 85 C, the fourth and seventh points. Each
* point is its own operating point from the nodeset, because a dc sweep of temperature carried
* one point's solution into the next and fell onto false roots from 25 C on.
let law_temps = vector(9)
let law_reading = vector(9)
let law_vptat = vector(9)
let point = 0
set law_plot = $curplot
foreach temp_now -40 -15 0 25 40 60 85 105 125
  set temp = $temp_now
  op
  let reading_now = i(vita) / (v(vctat) + v(vptat))
  let vptat_now = v(vptat)
  echo law_point $temp_now $&reading_now $&vptat_now
  set op_plot = $curplot
  setplot $law_plot
  let law_temps[point] = $temp_now
  let law_reading[point] = {$op_plot}.reading_now
  let law_vptat[point] = {$op_plot}.vptat_now
  let point = point + 1
end
let law_estimate = 25 + (law_reading - law_reading[3]) * 60 / (law_reading[6] - law_reading[3])
let law_err2pt_c = vecmax(abs(law_estimate - law_temps))
let vptat_max_v = vecmax(law_vptat)
print law_err2pt_c vptat_max_v
.endc
.end
