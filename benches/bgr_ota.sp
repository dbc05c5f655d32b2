* bgr_ota: open-loop gain, unity-gain frequency and phase margin with the bgr_core mirror gate as load, at input levels of 0.49 and 0.84 V, and the power-down current

* SUPPLIES
* The amplifier has its own supply and PWRUP, so that its current is read alone.
vdd vddi 0 {vdd}
vddo vddo 0 {vdd}
vss vss 0 0
vpwrup pwrup 0 {vdd}
vpwrupo pwrupo 0 {vdd}

* REFERENCE CORE
* A bgr_core closed by a linear amplifier sets the operating point: its IBIAS branch biases
* the amplifier under test, and its VG is where the load's gate must sit. The amplifier's
* output reaches VG through 1 Meg and clamp diodes, as in the bgr_core bench.
xref vddi vss pwrup vgref vctat vr1 vptat ita itb ibias bgr_core
eref vgamp 0 vr1 vctat 1e6
rref vgamp vgclip 1meg
vclip clip 0 {vdd}
dlow 0 vgclip dclip
dhigh vgclip clip dclip
.model dclip d is=1e-14
rramp vgclip vgref 1
vita ita 0 0.6
vitb itb 0 0.6
vvptat vptat 0 0.6
vhold hold 0 0.6
rhold_ctat vctat hold 1e18
rhold_r1 vr1 hold 1e18

* LOAD
* A second bgr_core whose mirror gate is the amplifier's output. Its branches run at the
* reference current when VG sits at the reference VG. Every branch output is held, VCTAT
* and VR1 too, so that its PNPs and resistors take no part in the operating point. Left
* free, they let a Newton step overflow the resistor models at 125 C.
xload vddi vss pwrup vg lctat lr1 lptat lta ltb lbias bgr_core
vlctat lctat 0 0.6
vlr1 lr1 0 0.6
vlta lta 0 0.6
vltb ltb 0 0.6
vlptat lptat 0 0.6
vlbias lbias 0 0.6

* AMPLIFIER UNDER TEST
* For the operating point, efb closes a DC loop that drives INP until the output equals the
* reference VG. The loop is then opened with INP held at the same voltage, so the AC run sees
* the open-loop gain at the bandgap's operating point. A large inductor and capacitor did the
* same, but their 1e6 H and 1e6 F left the AC matrix so ill-conditioned that the gain curve
* jumped by 40 dB between points.
xdut vddo vss pwrupo ibias inp inn vg bgr_ota
vinn inn 0 0.49
vcm cm 0 0.49
efb fb cm vgref vg 1
vinp inp fb dc 0 ac 1

.option gmin=1e-15 reltol=1e-5
.nodeset v(vgref)={vdd - 1.25} v(vg)={vdd - 1.25}

.control
set num_threads=1

* POWER-DOWN
* Both cores and the amplifier are powered down, with the reference amplifier's output
* opened and the PNP emitters of the reference held, as in the bgr_core bench. VDDO stays at
* the supply and the inputs at the lower level.
alter vpwrup dc = 0
alter vpwrupo dc = 0
alter rramp = 1e18
alter rhold_ctat = 1
alter rhold_r1 = 1
alter efb gain = 0
op
let ipd_na = -i(vddo) * 1e9
let out_pd_v = v(vg)
let mirror_vsg_pd_v = v(vddi) - v(vg)
print ipd_na out_pd_v mirror_vsg_pd_v

* OPEN LOOP AT BOTH INPUT LEVELS
* Each level starts from scratch, after a reset that undoes the alters of the one before.
foreach level 0.49 0.84
  reset
  alter vinn dc = $level
  alter vcm dc = $level
  alter efb gain = 1
  alter vinp dc = 0
  op
  let input_offset = v(inp) - v(inn)
  let vg_v = v(vg)
  let vg_diff_v = v(vg) - v(vgref)
  let tail_v = v(xdut.tail)
  echo input_level $level
  print vg_v vg_diff_v tail_v input_offset
  alter efb gain = 0
  alter vinp dc = $&input_offset
  ac dec 20 0.1 1e9
  let gain = v(vg)
  let gain_mag_db = db(gain)
  let gain_phase = 180 / pi * cph(gain)
  meas ac dc_gain_db find gain_mag_db at=0.1
  meas ac ugf_hz when gain_mag_db=0
  meas ac phase_dc find gain_phase at=0.1
  meas ac phase_ugf find gain_phase at=ugf_hz
  let phase_margin_deg = 180 - (phase_dc - phase_ugf)
  print phase_margin_deg
end
.endc
.end
