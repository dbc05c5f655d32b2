* bgr_core: I_PTAT, V_CTAT and V_PTAT with the loop closed by a bench amplifier, mirror compliance, power-down current and the ideal law over temperature

* SUPPLY AND CONTROL
vdd vddi 0 {vdd}
vss vss 0 0
vpwrup pwrup 0 {vdd}

* DEVICE UNDER TEST
xdut vddi vss pwrup vg vctat vr1 vptat ita itb ibias bgr_core

* BENCH AMPLIFIER
* A linear gain of 1e6 keeps VR1 within about 1 uV of VCTAT. Its output reaches VG through
* 1 Meg and a pair of clamp diodes that hold it within about 0.6 V of the rails, so that no
* Newton step takes VG to hundreds of volts. An unclamped amplifier let some operating points
* land on a false root with VG near -650 V, and its steps overflowed the resistor models.
* The clamps have their own supply, so their leakage stays out of the VDDI current.
* The output resistor is opened for the power-down point.
eamp vgamp 0 vr1 vctat 1e6
rout vgamp vgclip 1meg
vclip clip 0 {vdd}
dlow 0 vgclip dclip
dhigh vgclip clip dclip
.model dclip d is=1e-14
ramp vgclip vg 1

* R1 BRANCH CURRENT
* A replica of one Q2 unit held at V(E2) carries one eighth of the R1 current.
bq2 eq2 0 v = v(xdut.e2)
xq2 vss vss eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* LOADS
* ITA is held near the middle of its ramp, and its current is the reported I_PTAT.
vita ita 0 0.6
vitb itb 0 0.6
vibias ibias 0 0.6

* POWER-DOWN HOLDS
* With the mirror off, VCTAT and VR1 are held by junction leakage alone, which at -40 C is
* far below gmin, and the operating point fell back on a transient op that read 1 uA. They
* are held at 0.6 V in power-down, like the other branch outputs, and open otherwise.
vhold hold 0 0.6
rhold_ctat vctat hold 1e18
rhold_r1 vr1 hold 1e18

* Each operating point, and each point of the temperature sweep, starts from scratch. The
* nodeset puts VG in the middle of its range (0.39 to 0.74 V over the corners) for the first
* iterations. Without it, about one mismatch sample in ten landed on a false root at one
* temperature (V_PTAT near 2.8 V) or overflowed the resistor models on a Newton step.
* reltol is tightened so that the law's points agree with single operating points to 1e-5.
.option gmin=1e-15 reltol=1e-5
.nodeset v(vg)={vdd - 1.25}

.control
set num_threads=1
* reset re-reads the deck and undoes every alter. kept lives in the constants plot, and has
* two elements because ngspice treats a one-element vector as a scalar that cannot be indexed.
let kept = vector(2)

* POWER-DOWN
* Taken first, from a cold start, with the amplifier's output opened.
alter vpwrup dc = 0
alter ramp = 1e18
alter rhold_ctat = 1
alter rhold_r1 = 1
op
let ipd_na = -i(vdd) * 1e9
let vg_pd_v = v(vg)
print ipd_na vg_pd_v
reset

* ACTIVE
op
let iptat_ua = i(vita) * 1e6
let ir1_ua = -8 * i(bq2) * 1e6
let vctat_v = v(vctat)
let vptat_v = v(vptat)
let loop_offset_pct = (v(vr1) - v(vctat)) / (v(vctat) - v(xdut.e2)) * 100
let vg_v = v(vg)
let kept[0] = iptat_ua
print iptat_ua ir1_ua vctat_v vptat_v loop_offset_pct vg_v

* ITA AT THE TOP OF THE HIGHEST RAMP
alter vita dc = 0.9
op
let ita_0v9_ua = i(vita) * 1e6
let ita_droop_pct = (1 - ita_0v9_ua / kept[0]) * 100
print ita_0v9_ua ita_droop_pct
reset

* IDEAL LAW OVER TEMPERATURE
* The oscillator's frequency goes as I_T / (V_CTAT + V_PTAT) with ideal ramps. The sweep
* runs after a reset, which undoes the alters above.
* The line runs through 25 and 85 C, the fourth and seventh of the nine points.
* ITB / ITA is read at -40 C, where the mirror mismatch is largest.
dc temp -40 125 5
let reading = i(vita) / (v(vctat) + v(vptat))
let law_temps = vector(9)
let law_reading = vector(9)
let law_vptat = vector(9)
let point = 0
foreach index 0 5 8 13 16 20 25 29 33
  let temp_now = -40 + 5 * $index
  let reading_now = reading[$index]
  let vptat_now = v(vptat)[$index]
  echo law_point $&temp_now $&reading_now $&vptat_now
  let law_temps[point] = temp_now
  let law_reading[point] = reading_now
  let law_vptat[point] = vptat_now
  let point = point + 1
end
let law_estimate = 25 + (law_reading - law_reading[3]) * 60 / (law_reading[6] - law_reading[3])
let law_err2pt_c = vecmax(abs(law_estimate - law_temps))
let vptat_max_v = vecmax(law_vptat)
let itb_ita_pct = (i(vitb)[0] / i(vita)[0] - 1) * 100
print law_err2pt_c vptat_max_v itb_ita_pct
.endc
.end
