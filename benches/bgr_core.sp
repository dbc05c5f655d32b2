* bgr_core: I_PTAT, V_CTAT and V_PTAT with the loop closed by a bench amplifier, mirror compliance and power-down current

* SUPPLY AND CONTROL
vdd vddi 0 {vdd}
vss vss 0 0
vpwrup pwrup 0 {vdd}

* DEVICE UNDER TEST
xdut vddi vss pwrup vg vctat vr1 vptat ita itb ibias bgr_core

* BENCH AMPLIFIER
* A linear gain of 1e6 keeps VR1 within about 1 uV of VCTAT. A clipped behavioural
* amplifier of this gain did not converge at every corner with gmin at 1e-15.
* The output resistor is opened for the power-down point.
eamp vgamp 0 vr1 vctat 1e6
ramp vgamp vg 1

* R1 BRANCH CURRENT
* A replica of one Q2 unit held at V(E2) carries one eighth of the R1 current.
bq2 eq2 0 v = v(xdut.e2)
xq2 vss vss eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* LOADS
* ITA is held near the middle of its ramp, and its current is the reported I_PTAT.
vita ita 0 0.6
vitb itb 0 0.6
vibias ibias 0 0.6

* No nodeset: one at the nominal operating point kept the op from converging on a copy
* whose R1 was four times larger.
.option gmin=1e-15

.control
set num_threads=1

* ACTIVE
op
let iptat_ua = i(vita) * 1e6
let ir1_ua = -8 * i(bq2) * 1e6
let vctat_v = v(vctat)
let vptat_v = v(vptat)
let loop_offset_pct = (v(vr1) - v(vctat)) / (v(vctat) - v(xdut.e2)) * 100
print iptat_ua ir1_ua vctat_v vptat_v loop_offset_pct

* ITA AT THE TOP OF THE HIGHEST RAMP
alter vita dc = 0.9
op
let ita_0v9_ua = i(vita) * 1e6
let ita_droop_pct = (1 - ita_0v9_ua / op1.iptat_ua) * 100
print ita_0v9_ua ita_droop_pct
alter vita dc = 0.6

* POWER-DOWN
alter vpwrup dc = 0
alter ramp = 1e18
op
let ipd_na = -i(vdd) * 1e9
let vg_pd_v = v(vg)
print ipd_na vg_pd_v
.endc
.end
