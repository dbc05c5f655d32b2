Design review
=============

The first review of the sensor plan found eleven cases (R1 to R11), and a second reading of the plan and the specification found three more (S1 to S3). The review of the first cell and of the resistor change found nine (R12 to R20), and the review of the comparator plan and of the joined bandgap eleven (R21 to R31). Each row below gives the case, the fix that the plan adopted, and the test or run that shows the fix. A test marked *present* runs in CI now. One marked *to come* belongs to a cell or bench that is not built yet, and its item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - R1
     - high
     - With one Q2 unit the output falls from about 2 MHz to 75 kHz, the bench window holds no edge pair and the run is voided instead of failing ``err2pt``.
     - The ``osc`` bench lengthens its window by a fixed factor a bounded number of times and takes the period from its edges.
     - ``signoff sim`` of ``osc`` on a copy with ``pnp_ratio_1to1`` prints ``err2pt_c`` above 5. To come with the ``osc`` bench.
   * - R2
     - high
     - A single capacitor with a reset held by the comparator starts the next ramp at the new reference, and a timed reset pulse leaves 1.35 C of curvature.
     - Ping-pong oscillator: each capacitor is held reset for the whole of the other half-cycle.
     - A ``relax`` bench at -40, 40 and 125 C prints the lowest capacitor voltage at each ramp start and each half-cycle against C V/I_T. To come with ``relax``.
   * - R3
     - medium
     - Switching the comparator reference kicks about 9.6 fC into the OTA input at V_CTAT, a 70 mV step whose sign changes with temperature.
     - Nothing switches on V_CTAT or V_PTAT, and V_PTAT carries a small MIM capacitor.
     - The ``osc`` bench at tt, -40, 40 and 125 C with and without an ideal reference buffer, reporting the period difference. To come with ``osc``.
   * - R4
     - medium
     - No plain input pair covers the comparator's 0.49 to 0.835 V range at ss, -40 C and 1.7 V.
     - A wide ``pfet_01v8_lvt`` pair, and WALTS checks comparator and OTA headroom at every corner.
     - For the OTA, present: WALTS checks the tail of the input pair at the lowest V_CTAT of each temperature with the largest V_GS, the pair's drain at the highest V_CTAT, and the output at the lowest and highest VG, at every locked corner and at -40, 27 and 125 C, before it accepts a size. ``tests/test_walts_ota.py`` holds each check just inside and just past its limit, moved from either side. Every device is read from the gm/ID tables at its own V_DS. The tail check sets the input pair (18 fingers a side of 4/1 um, 0.206 V for 0.203 V at ss_rclow_1v7 and 125 C, in the `.ci/run` of commit 1b36f8f). For the comparator, and the crossings study at ``ss_1v7`` and ``ss_rclow_1v7``: to come with the comparator sizing.
   * - R5
     - medium
     - Comparator delay and reset time add curvature that the per-corner line keeps, and rounding K to whole segments adds up to 0.84 C.
     - A two-point error budget, a delay limit of 1/20 of a half-cycle, and a segment grid on which one R_P segment moves K by 0.25 or less.
     - The segment grid is present: ``walts size`` takes the least R1 segment count whose K step is within 0.25, with unit tests at 0.25 and 0.24. The ``osc`` comparison with ideal and real comparator is to come.
   * - R6
     - high
     - N-well leakage to the substrate passes 1 nA at 125 C, and the extracted netlist has no well diode.
     - A long-channel PMOS header feeds VDD_INT, only the header and the PWRUP stage keep a well on VDD_1V8, and the ``power`` bench adds the kit's junction diodes from measured wells.
     - The well-measurement script against a hand calculation, and the ``power`` bench with the diodes: to come. What the ``bgr`` power-down point covers so far, present: the header (8 fingers of 5/1 um) and the PWRUP inverter (1/1 um) are the only devices between VDD and VSS in power-down, none of minimum length, and they share the only n-well on VDD. The row ``bgr_pd_current`` reads the extracted cell's current from VDD with PWRUP low at gmin 1e-15: at most 4 pA at -40 and 27 C, and 0.34 to 0.35 nA at 125 C at every corner (0.354 nA at ``ff_1v9``), the reverse current of the header's drain junctions, against 0.4 nA. The extracted netlist holds no well diode, so the header well's diode is not in that figure.
   * - R7
     - low
     - The planning leakage table read ngspice's gmin floor.
     - Leakage points run with gmin at 1e-15 or less.
     - Present for ``bgr``: its power-down point runs at gmin 1e-15, and ``tests/test_walts_bgr.py`` holds the off header at ff, 125 C and 1.9 V at gmin 1e-15 against the same run at 1e-18 (within 1 %). The ``power`` bench: to come.
   * - R8
     - medium
     - Quantisation alone can fail the counted row at the ``ff_rchigh_1v9`` corner.
     - The counted row is budgeted with the extrapolation gain of about 2.1.
     - A case in ``tests/cases/`` with the ``ff_rchigh`` counts for the count and line-fit code. To come with the counted row.
   * - R9
     - high
     - About 560 transients from cold start would pass 60 minutes on 2 cores.
     - Each ``osc`` point starts near the oscillating state, a bench sweeps its temperatures in one run, and each landing records the CPU time of its sign-off run.
     - The CPU time of ``signoff run`` is printed by ``make test`` and recorded in each closing note (present). The 2-core run is to come with the ``osc`` bench.
   * - R10
     - medium
     - Faults aimed at spec rows fail CI while their rows still fail without the fault.
     - Each spec-row fault lands with the change that first meets its row on the extracted sensor.
     - The ``faults`` check in that landing's CI. Present for ``ln8_as_8`` and ``no_pnp_guard_ring``, to come for the three spec-row faults.
   * - R11
     - low
     - The one-point row misses by about 31 C at ``ss_rclow_1v7`` because the frequency scales as 1/(R1 C).
     - None in the frequency reading. The duty-cycle reading, which depends on neither R nor C, is printed beside it.
     - The ``osc`` bench printing ``err1pt_c`` at every corner. To come.

Second review
-------------

These cases were found by reading the plan. None of the parts they concern is built yet, so the arithmetic below is all that was run. Each rule now stands in the reason of the pending row named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Case
     - Severity
     - Failing case
     - Rule
     - Pending row, status
   * - S1
     - high
     - The hub counts right after power-up, but ``osc`` starts near the oscillating state and settling has no tolerance. A frequency 5 % off at 15 us that decays with 20 us is 2.6 % off on average over the next 30.52 us, which is 6 C at 233 K.
     - Settling ends when every output period stays within 0.1 % of its final value. It is measured from PWRUP_1V8 at every corner and temperature, and the worst is the hub's wait.
     - ``tempsens:spec:iavg``. Not built yet.
   * - S2
     - high
     - At power-up both ramps can lead their references. A NOR latch with set and reset both high drives both outputs low, both reset switches open, both capacitors charge to the rail and the sensor stops.
     - Set and reset both high must close both reset switches, and a ``relax`` bench case that starts with both capacitors above their references must reach oscillation.
     - ``brief:cell:relax``. Not built yet.
   * - S3
     - medium
     - The hub's window is not synchronous with the output, so it counts 271 or 272 edges for 271.5 half-cycles. With counts of 215, 271 and 326 at -40, 25 and 85 C the line reads -36.1 C (3.9 C error), but 216, 271 and 327 read -33.9 C (6.1 C error).
     - The counted row takes the worst two-point error over every window phase at 25 C, 85 C and the test temperature, and the resolution is set from that.
     - ``brief:stretch:err2pt_counted``. Not built yet.

Review of the first cell
------------------------

The extracted ``bgr_core`` was run at every locked corner, its bench, layout and sizing were read, and one more reader then worked the resistor law through both of the kit's model sets (R12 to R20). R19 corrects R6.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - R12
     - high
     - The combined models that the sign-off loads drop the temperature coefficient of ``res_xhigh_po``, so an R_P in that material passes the flat view (0.75 C) and misses the card view (5.89 C).
     - R_P mixes ``res_xhigh_po`` with a positive-coefficient kit resistor, and a card-view make target stands in for what ``signoff`` cannot see.
     - Present: ``make card`` runs in ``make test`` (worst 1.96 C, card view, ll and lh, -40 C), ``signoff/pending`` holds the 'tool:' row ``brief:tool:card_view``, and pytest runs ``tests/cases/res_segment_views.sp`` in both views against a hand calculation from the model card (``doc/bgr_core.md``).
   * - R13
     - medium
     - One mirror finger per branch leaves about 4 % sigma between the timing currents.
     - At least four fingers per branch, ITA with ITB and VCTAT with VR1 in common centroid.
     - Present: rows ``bgr_core_mirror_sigma`` (sigma of ITB/ITA over 20 samples at -40 C, at most 1 %, 0.80 %) and ``bgr_core_vptat_max_mc`` (0.779 V at most). Four 2/12 um fingers per branch in two common-centroid rows.
   * - R14
     - medium
     - VG sits near 0.41 V at sf, -40 C and 1.7 V.
     - WALTS checks the OTA output range against the lowest VG of every corner.
     - Present: WALTS's output-range checks (the sink at the lowest VG, the output device at the highest) at every locked corner and temperature, with unit tests on each side of the limit in ``tests/test_walts_ota.py``. The longer mirror (L = 12 um for R13) lowers VG to 0.326 V at ss_rclow_1v7 and -40 C, where the check finds 0.307 V against the 0.143 V that the sink needs. The ``bgr_ota`` bench sets its output at the VG of a reference ``bgr_core`` and holds at least 79.7 dB of gain there. The ``bgr`` benches at the crossings, present: at ``sf_1v7`` and ``fs_1v7`` at -40 C, in both model views, the loop holds with a phase margin of at least 61 degrees and starts within 9.6 us (``doc/bgr.md``).
   * - R15
     - low
     - The bench amplifier's gain of 2000 left VR1 0.14 to 0.22 mV below VCTAT, an error of 0.2 to 0.5 % in I_PTAT that changes with temperature.
     - A bench gain of 1e6, and the R1-branch current printed beside the ITA copy.
     - Present: the row ``bgr_core_loop_offset`` holds the error within 0.01 % at every corner and temperature, and the bench prints ``ir1_ua``.
   * - R16
     - medium
     - VG floats when VDDI collapses behind the header.
     - ``bgr`` drives VG to a defined level in power-down and at power-up.
     - Present: MNV and MNG pull VDDI and VG to VSS while PWRUP is low. The ``bgr`` power-down point prints VG (``vg_pd_v``, within 0.13 nV of 0 V at every corner and temperature in the sign-off run) and the supply current (``bgr_pd_current``). The binding rows ``bgr_startup`` and ``bgr_wake`` start from every node at 0 V, after a supply ramp and after a power-down, and hold 20 us at every corner and temperature (14.38 and 14.04 us at worst, ``ss_1v7``, 125 C). The fault ``no_startup`` fails ``bgr_startup``.
   * - R17
     - high
     - The mixed R_P reaches about 2 C, and the card set's resistor corners set the worst case.
     - The law is budgeted at 2.0 C over both views and every corner, and the comparator headroom check takes references up to 0.95 V.
     - Present: ``walts size`` prints both views' error at every corner, ``make card`` runs both views at every locked corner and at ll, hh, hl and lh, and the rows ``bgr_core_law`` (at most 2.0 C) and ``bgr_core_vptat_max`` (at most 0.95 V) hold the flat view at every locked corner. The comparator headroom check comes with ``cmp``.
   * - R18
     - medium
     - The ratio of the two resistor materials moves with no corner.
     - WALTS and the card target print the ratio case at plus and minus 16 %.
     - Present: ``walts size`` and ``make card`` print the ratio case (2.50 C in ``walts size`` and 2.52 C in ``make card`` at worst), WALTS prefers among close mixes the one with the smaller ratio error, and pytest holds the sheet factor of the law against a hand calculation.
   * - R19
     - high
     - The plan's well diode was the p+ to n-well junction, not the n-well to substrate one.
     - The ``power`` bench uses ``diode_ps2nw`` with its corner multipliers.
     - The well-measurement script against a hand calculation, and a single-diode run. To come. The ``bgr_core`` and ``bgr`` power-down currents (present, rows ``bgr_core_pd_current`` and ``bgr_pd_current``) have no well diode in them.
   * - R20
     - low
     - The plan said that R1 falls by 11 % over temperature in the card view, where it falls by 20 %.
     - The sentence was corrected.
     - Present: the hand comparison of R12 (the card segment of ``res_xhigh_po`` falls by 20 % from -40 to 125 C).

Review of the comparator plan and of the joined bandgap
-------------------------------------------------------

A planning sweep of a ramp comparator, a loop-gain run of the joined ``bgr_core`` and ``bgr_ota``, and a planning oscillator around the two cells gave R21 to R31.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - R21
     - high
     - The comparator sweep scaled the ramp slope with the transistor corner, so its corners were not the locked corners.
     - The plan names ``ss_rclow_1v7`` at 125 C as the worst delay point and ``ff_rchigh_1v9`` as the worst counted resolution.
     - The ``cmp`` bench at every locked corner with its delay row. To come with ``cmp``.
   * - R22
     - high
     - Five microamps a comparator does not meet the 1/20 rule.
     - n = 5 with a low-threshold mirror, and the rule holds comparator, latch and reset switch.
     - The ``cmp`` delay row and the ``relax`` bench. To come.
   * - R23
     - medium
     - The counted row needs about 5.7 MHz, and 4 MHz meets neither it nor the delay rule.
     - The plan states the frequency that the row needs, and WALTS prints the trade.
     - WALTS's trade table and the counted row. To come.
   * - R24
     - medium
     - The comparator current left out its bias diode.
     - The budget counts the diodes and names ``ss_rclow_1v7`` at 125 C.
     - Present in part: WALTS sizes the ``bgr`` header for the budget's 73 uA at that point (8 fingers, 44.2 mV predicted, and a pytest holds the drop within 10 % in ngspice). The ``cmp`` and ``power`` currents: to come.
   * - R25
     - medium
     - Voltage injection alone reads the bandgap's phase margin 8 to 10 degrees high.
     - The ``bgr`` bench measures the loop gain by combined voltage and current injection.
     - Present: ``benches/bgr.sp`` breaks the loop at VG between the ports OTAOUT and VG, and its phase margin, the binding row ``bgr_phase_margin``, comes from both injections combined (Middlebrook's formula). The same two runs give the margins of voltage injection alone and of current injection alone, which the bench prints beside it at every corner and temperature. At the check point (extracted ``bgr``, tt_1v8, 27 C) the combined margin is 64.59 degrees, voltage injection alone reads 73.23 degrees (8.65 degrees high) and current injection alone 79.59 degrees, in the sign-off of the ``.ci/run`` of commit d428743 on a clean clone and in ``signoff sim signoff/tempsens.toml bgr --corner tt_1v8 --at temp=27`` on the working tree of commit 60ce5d7. Over the locked corners and temperatures of that sign-off, voltage injection alone reads 7.5 to 9.3 degrees high. The bench therefore stays on combined injection. ``tests/test_walts_bgr.py`` runs the bench's own lines on a toy loop (a 100 kOhm driver into 1 MOhm and 1 pF, with a pole in the amplifier) and holds each of the three margins within 0.5 degrees of its hand formula from the two-port admittances, and the combined one of the toy's own transfer function. The row holds at least 45 degrees at every locked corner and temperature (61.2 degrees at worst, ``ss_rclow_1v7``, -40 C).
   * - R26
     - high
     - A K chosen on the law alone leaves about 1 C of the oscillator's own error.
     - WALTS chooses K with its oscillator model in both views.
     - The ``cmp`` and ``relax`` benches and the ``osc`` bench at the chosen K. To come.
   * - R27
     - high
     - The card check had no share of the CI budget.
     - The card check gets about 40 core-minutes and records its CPU time.
     - To come with the ``osc`` bench in the card check.
   * - R28
     - high
     - A K chosen from the extracted oscillator closes a loop through layout.
     - WALTS sizes in two stages.
     - To come with ``relax``.
   * - R29
     - medium
     - No K met the error budget line by line.
     - One budget line of 3.5 C.
     - The ``osc`` bench in both views. To come.
   * - R30
     - medium
     - Mirror mismatch acts as an error of K.
     - The ``bgr`` and ``osc`` benches print the sigma of I_VPTAT/I_B beside ITB/ITA.
     - Present for ``bgr_core``: the 20-sample row ``bgr_core_mirror_sigma``. The ``bgr`` sigma rows and ``err2pt_mc``: to come.
   * - R31
     - low
     - The plan stated the sense of the K correction backwards.
     - A WALTS test holds the sense.
     - To come with the second sizing stage.
