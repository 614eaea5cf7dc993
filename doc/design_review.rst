Design review
=============

The plan was reviewed before any circuit was designed, the first transistor cut was reviewed against the
plan, and the review of its landing changed the plan (findings 9 to 14). Each finding below is a failing
case, the fix that the design carries, and the test or run that shows the fix. A finding whose fix is not
built yet says so, and its case stands in the pending list (signoff/pending) until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A degenerated discharge amplifier with a loop crossover of a few kHz has about 1 uS. With VOUT clipped
       1.3 V from VREF it gives 1 to 2 uA instead of its 10 uA tail, so the 1.8 nC left on Ce after a pulse
       takes 1 to 2 ms to return and recovery misses at every corner.
     - high
     - discharge_amp is a plain OTA with tens of uS, so its 10 uA tail sets the current once VOUT is 0.1 V
       from VREF. DISCHARGE lasts 500 us.
     - recovery at every corner, recovery_mismatch, discharge_pm
   * - 2
     - Under mismatch the offsets of discharge_amp and ota_fb differ by several mV at VOUT. The output is
       released at one and settles at the other with the 16 ms high-pass time constant, so a 10 mV step
       stays outside the 5 mV band for about 7 ms.
     - high
     - SETTLE follows RESTORE and DISCHARGE. In it, fast raises ota_fb's transconductance so that the
       high-pass loop settles with a time constant of 40 us or less and clears the difference.
     - wake_mismatch and recovery_mismatch, and the planted fault no_settle (tests/faults/no_settle.patch),
       which takes SETTLE out of the sequencer. The logic testbench catches it with 11 failures in Icarus
       and in Verilator. As no_settle_recovery it is also aimed at the recovery row. With the extracted core
       at tt, recovery took 2.46 ms without SETTLE against 0.52 ms with it (``signoff sim`` of the recovery
       testbench, before ota_fb was opened in hold). Since that change the RECORD point of the unsettled
       run needs gmin stepping, so the row errors instead of failing, and that entry stands in the pending
       list. The wake-up alone still met its row without SETTLE (0.546 ms), because INIT and RESTORE
       already leave vx close to its RECORD value
   * - 3
     - The wake band was centred on VOUT just before OFF, which after the first wake is still the unsettled
       value, so the second wake could pass with an error of up to 55 mV.
     - high
     - The settled value is the RECORD operating point of the same deck, corner and sample, and the band is
       100 uV times the gain measured in the same deck. An output still outside the band at the end of its
       watch fails to measure.
     - wake, recovery and seq testbenches; tests/test_measure.py
   * - 4
     - IREF was sunk in OFF to keep ota_fb biased, which gives 1.3 uA in power-down.
     - medium
     - IREF is taken only while en_bias is high, ota_fb is off in OFF and starts in its fast state. The
       power-down figure counts the VDD, VDDD and IREF pins.
     - pd_current at 0 and 70 C, startup
   * - 5
     - A 10 Mohm next-stage load caps ota_fc's gain near 60 dB at the fast corner and costs up to 0.9 dB of
       closed-loop gain.
     - medium
     - VOUT drives 2 pF with no DC load.
     - gain (30 samples at each corner), function
   * - 6
     - The discharge loop has no DC path, so a plain operating point leaves ota_fc or ELEC clipped and the
       phase margin is read around a saturated amplifier.
     - medium
     - The stab testbench closes the loop at DC with 10 Gohm from VOUT and from ELEC to vx, and prints
       VOUT - VREF at its operating point (1 Tohm let vx's leakage at 70 C move it by 49 mV, design note
       "Discharge loop's operating point at 70 C").
     - discharge_pm, with discharge_vout_minus_vref_v in the stab log
   * - 7
     - At fHP = 60 Hz the feedback OTA contributes 4.35 uV and the noise misses the 6 uV stretch.
     - medium
     - fHP was first held to 5 to 20 Hz. The rebuilt ota_fb (finding 11) puts it near 34 Hz, because its
       normal-mode offset had to be made insensitive to leakage, and ota_fb's noise still leaves the total at
       3.96 to 4.69 uVrms at the three corners (extracted core).
     - noise and noise_stretch at every corner, hp_corner
   * - 8
     - A 1 MHz sequencer clock puts about a million time points into a wake run and CI past 40 minutes.
     - medium
     - The sequencer runs at 100 kHz. The CI wake run keeps OFF to 2 ms and watches 3 ms, and a run with
       20 ms in OFF is a make target.
     - the wall time that .ci/run prints

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OFF has no length limit and vx floats in it. A leakage of 0.1 pA moves vx by 1 V in about a minute,
       and RESTORE can move the electrode by at most 1 V (10 uA for 300 us into 3 nF), so after a long
       power-down the preamplifier may still be clipped when RECORD starts.
     - high
     - INIT starts every wake-up and brings vx to its RECORD charge with the electrode undriven, so a long
       power-down moves the electrode by only CI / (CI + Ce) of vx's drift, about 2.5 mV per volt (finding
       10 below).
     - wake, which starts with vx at the ground rail; make wake-long, with vx at the VDD rail and 20 ms
       in OFF (recorded in the note "Wake-up after a long power-down" in doc/)
   * - 2
     - VOUT ends DISCHARGE at VREF plus discharge_amp's offset and RECORD at VREF plus ota_fb's offset. The
       difference, divided by the gain, stays on the electrode as a new held voltage, so each pulse and
       wake-up adds a fraction of a millivolt of the same sign, and the electrode has no DC return.
     - medium
     - No DC return of ELEC. One to VREF would itself draw 1 nA through 100 Mohm from an electrode that
       rests 100 mV from the bath, against the 100 pA that an idle electrode may carry. Each pulse's shift
       relaxes instead through the electrode's own leakage (3 s), so a train settles where that leakage
       carries off one shift per period. The model carries the shift and prints that drift for a train of
       10 pulses per second, with the current that it drives through the electrode.
     - elec_held_shift_mv in the recovery testbench; elec_pulse_shift_mv, elec_drift_mv and elec_drift_pa in
       the model testbench at every corner
   * - 3
     - Into 10 kohm and 3 nF the largest current at the phase change is about 100 uA whatever the limiter
       does, so a buffer with no limiter, or one set to 200 uA, still meets stim_limit.
     - high
     - The stim testbench also loads ELEC with 1 kohm and with 100 ohm to VREF through both phases, and
       reports the largest current of every run. The shunt sits behind the pin's ammeter, so that the whole
       current out of ELEC is measured. With it a spike of 114 to 126 uA showed when stim_en fell, which slow
       local enables inside the buffer brought down to 81 to 85 uA at the three corners.
     - stim_limit, and the planted fault stim_mirror_ratio (output mirrors of 16 units), which gives 160 to
       200 uA
   * - 4
     - When fast falls, ota_fb's mirror gates move by about n UT ln(400) and their discharge is copied into
       vx. With 10 fF of gate capacitance that is 2 fC, or 20 mV at VOUT against a 5 mV band.
     - high
     - A balancing capacitance on ota_fb's sink-side diode returns the charge that the other side gives
       back. It is now an NMOS gate, which tracks the corners as the rebuilt ota_fb's splitter does
       (finding 11 below).
     - wake and recovery at every corner; the handover steps in the design note "Offset and charge at the
       fast-to-normal handover of ota_fb"
   * - 5
     - The sequencer had no defined power-down request. A wake level that falls during a pulse could leave
       Ce charged by up to 0.6 V through OFF.
     - medium
     - wake is a level. A started wake-up or pulse always runs through SETTLE, so a pulse is followed by
       DISCHARGE and SETTLE before OFF. The clock must run for 1.24 ms after wake falls.
     - tests/rtl/seq_tb.sv, which drops wake in every mode

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - ac, noise, psrr, stab, wake and recovery at every corner: Newton, gmin and source stepping found no
       RECORD point, and the transient fallback left VOUT at a rail, so 13 of the 20 transistor rows had
       no figure.
     - high
     - benches/settle.py settles the same netlist and seed from INIT through the wake-up, writes its node
       voltages with wrnodev and reads them back as node sets. Every run whose waveform or point is used
       must converge by plain Newton (a short run held in INIT seeds the first point), and the RECORD point
       must lie within 50 mV of VREF. Each testbench prints the VOUT - VREF that it used.
     - a figure for every transistor row at tt, slow and fast in CI; tests/test_settle.py
   * - 10
     - First wake-up at tt: vx started 0.17 V off, RESTORE moved ELEC by 0.22 V, and VOUT drifted by
       about 10 mV/ms as the electrode relaxed.
     - high
     - INIT starts every wake-up. A PMOS switch across CF (well on VREF, minimum size), closed by the new
       control init through an eighth level shifter, makes ota_fc a follower and sets vx with the
       electrode undriven.
     - wake, which starts cold with vx at the ground rail and prints elec_shift_mv; init_pm_deg in the
       stab log; make wake-long (vx at the VDD rail, 20 ms in OFF)
   * - 11
     - Fast corner: ota_fb's normal-mode offset sat about 10 mV from its fast-mode offset, from leakage
       against its 0.7 pA outputs.
     - high
     - ota_fb was rebuilt: only NMOS junctions on vx (4.5 fA at the fast corner), output currents of
       2.8 pA (fHP near 35 Hz), a normal tail whose current rises with temperature as UT does, and a MOS
       gate that balances the handover charge (design note "Offset and charge at the fast-to-normal
       handover of ota_fb").
     - wake and recovery at every corner; the handover steps recorded in the design note
   * - 12
     - RESTORE with fast and hold high: ota_fb's boosted offset current (about 60 pA) flowed into vx and
       moved ELEC by 2.4 mV in 300 us.
     - high
     - While hold is high ota_fb's fast tail is steered to VSS, so that only the normal tail reaches the
       input pair. The largest current into vx over 8 mismatch samples was 0.91 pA, or 37 uV of ELEC in
       300 us (schematic, outside CI).
       ota_fb's splitter is now also tied to VSS and its sink side opened while hold is high, so it puts no
       current into vx at all in RESTORE (design note "Held electrode voltage moved by each pulse").
     - elec_shift_mv in wake and wake_mismatch
   * - 13
     - INIT through a stronger third state of ota_fb would need about 1 uS and leave the high-pass loop
       with about 15 deg of margin.
     - medium
     - INIT uses the switch across CF, so ota_fc runs as a unity-gain follower.
     - init_pm_deg in the stab log, 70 to 73 deg at tt, slow and fast
   * - 14
     - With a tail copied from IREF, subthreshold gm falls as 1/T, so fHP would be 26% higher at 0 C
       than at 70 C.
     - medium
     - ota_fb's normal tail is a long device in weak inversion mirrored from a diode in moderate
       inversion, whose current rises about as fast as UT, so no PTAT reference is needed. fHP stays
       under 80 Hz at the corners and the crossings.
     - hp_corner at every corner; the crossings table (doc/crossings.md)
