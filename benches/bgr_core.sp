* bgr_core: I_PTAT and V_CTAT with the loop closed by a bench amplifier

* SUPPLY AND CONTROL
vdd vddi 0 {vdd}
vss vss 0 0
vpwrup pwrup 0 {vdd}

* DEVICE UNDER TEST
xdut vddi vss pwrup vg vctat vr1 vptat ita itb ibias bgr_core

* BENCH AMPLIFIER
* Behavioural, with a gain of 2000 around a 1 V output, clipped to the rails.
bamp vg 0 v = max(0, min(v(vddi), 1.0 + 2000 * (v(vr1) - v(vctat))))

* LOADS
* ITA is held near the middle of its ramp, and its current is the reported I_PTAT.
vita ita 0 0.6
vitb itb 0 0.6
vibias ibias 0 0.6

.nodeset v(vg)=0.9 v(vctat)=0.65 v(vr1)=0.65

.control
set num_threads=1
op
let iptat_ua = i(vita) * 1e6
let vctat_v = v(vctat)
let vptat_v = v(vptat)
print iptat_ua vctat_v vptat_v
.endc
.end
