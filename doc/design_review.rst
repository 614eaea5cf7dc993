Design review
=============

The plan was reviewed before any circuit was designed, the first transistor cut was reviewed against the
plan, and the review of its landing changed the plan (findings 9 to 14). Each finding below is a failing
case, the fix that the design carries, and the test or run that shows the fix. A finding whose fix is not
built yet says so.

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
       must converge by plain Newton (a short run held in INIT, and an operating point from its end, seed the
       first point), and the RECORD point must lie within 50 mV of VREF. Each testbench prints the
       VOUT - VREF that it used.
     - a figure for every transistor row at tt, slow and fast in CI; tests/test_settle.py
   * - 10
     - First wake-up at tt: vx started 0.17 V off, RESTORE moved ELEC by 0.22 V, and VOUT drifted by
       about 10 mV/ms as the electrode relaxed.
     - high
     - INIT starts every wake-up. A PMOS switch across CF (well on VREF, minimum size), closed by the new
       control init through an eighth level shifter, makes ota_fc a follower and sets vx with the
       electrode undriven. That PMOS has since become an NMOS T-switch (finding 15).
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

Review of the built channel
---------------------------

The channel as signed off was read again as a whole: the netlists, the testbenches, the waveforms, the
model and the sequencer. The cases below were run at tt outside CI with one change each. Findings 22 and
23 concern the electrode range, whose repairs and rows are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - After the negative phase vx sits about 0.58 V below VREF, so in DISCHARGE ota_fc drives VOUT up
       until the INIT switch's p+ drain on VOUT forward-biases into its well on VREF. VOUT was held at
       VREF + 0.854 V and the well carried up to 1.97 uA for about 150 us (0.28 nC a pulse). On silicon
       the switch's p+ on vx, beside it, collects a fraction as a lateral PNP, and 0.1 % of it is 37 mV of
       held electrode voltage. PSP models no such bipolar, so no testbench showed it.
     - high
     - INIT is an NMOS T-switch in the substrate on VSS: two series devices from VOUT through init_mid
       to vx, closed by init, and a shunt that holds init_mid at VREF while they are open. Every junction
       left on vx is an n+ in the substrate, which vx (0.90 V or more) never takes below VSS. On VOUT the
       only p+ junctions are a hold device in the VDD well, which VOUT never passes, and ota_fc's XM10
       in a well on its own source, which VOUT reaches only while XM10 pulls it up. VOUT now runs up to
       VDD for about 136 us of DISCHARGE instead of clamping (design note "INIT switch clamped VOUT
       beside vx").
     - vref_pin_wake_na and vref_pin_recovery_na (rows of the project's own, at most 10 nA at every
       corner); a recovery run at tt outside CI with the switch's nodes probed
   * - 16
     - ota_fb's splitter returned 39/40 of its source-side current into VREF: 21.5 nA in INIT and SETTLE,
       0.11 nA in RECORD and none in hold. With VREF fed through 10 kohm the wake-up never settled (wake
       3 ms, the whole watch).
     - medium
     - xsplit_ref still returns into inn, and a copy of the source side's NMOS mirror draws the same
       current back out of inn, so the pin carries only their mismatch, at most 1.1 nA in any mode at tt.
       Two attempts with a follower that held the splitter's return node failed: the first stepped VOUT by
       3.4 mV at the handover, and the second added its offset to the splitter's ratio, which put RECORD
       points beyond the settling check's 50 mV (design note "VREF pin current that stepped with the
       mode"). With VREF through 10 kohm, wake took 0.621 ms and recovery 0.595 ms at tt. Through
       200 kohm recovery did not settle.
     - vref_pin_wake_na and vref_pin_recovery_na; the wake and recovery runs with kilohms at VREF,
       recorded in the design note
   * - 17
     - rst_n takes the sequencer to OFF at once, so a reset in STIM_NEG leaves about 1.8 nC on the
       electrode with no DISCHARGE. A clock that stops during a phase leaves ELEC driven at VSTP or VSTN
       for as long as it is stopped. Neither case was exercised.
     - medium
     - A clockless timer (stim_timer) between the level shifters and the buffer charges a capacitor
       from each phase edge and forces the buffer's enable low about 500 us after it, while a normal
       phase reaches half its threshold (design note "Electrode held at a stimulation level while the
       clock is stopped"). The datasheet states what a reset in each mode leaves on the electrode.
     - clock_stop, a row of the project's own (stim_drive_us at most 1000 us at every corner: 507,
       462 and 552 us at tt, slow and fast in ``signoff sim`` runs). tests/rtl/seq_tb.sv applies rst_n in each of the 14 modes, in Icarus and Verilator.
   * - 18
     - Nine MOS devices lay outside the PSP cards' valid range (L from 0.45 um for NMOS and 0.40 um for
       PMOS to 10 um, W from 0.3 to 10 um a finger): the bias block's XMCD and XMD (L = 25 um), which set
       ota_fb's current and so fHP, the discharge amplifier's mirrors (18 um), the stimulation buffer's
       slow enable inverters (20 um) and ota_fb's xlag (14 um fingers).
     - medium
     - Series stacks of devices inside the range (5 x 5 um for XMCD and XMD, 2 x 9 um for the mirrors,
       2 x 10 um for the inverters) and xlag as 10 fingers of 9.8 um, each with its figures rerun.
     - tests/test_device_range.py, which reads every MOS in circuits/
   * - 19
     - preamp_pm, init_pm and discharge_pm ran on a schematic replica of the recording path with typed-in
       wire loads, while the README and the datasheet said that every analog figure came from the
       extracted core.
     - medium
     - The discharge loop is broken at ELEC, a pin of the drawn core, with the extracted core in place
       (benches/stab_discharge.sp): 63.29 deg at tt against 63.42 deg on the replica. The loops of
       preamp_pm and init_pm close inside the core, so they stay on the replica and are labelled as the
       schematic with the extraction's loads.
     - discharge_pm at every corner, on the extraction
   * - 20
     - model_wake counted from the wake request, and 545 us of the transistors' 620 us wake-up are the
       sequencer's fixed timing, so any model whose SETTLE excursion lasted up to about 168 us passed.
       model_record_noise took the channel's own noise density and supply rejection, so it equalled the
       transistors' figures whatever the model did.
     - medium
     - The model computes its noise from block runs as in the first reference's Section II-B-1 and its
       supply ripple through the bias block's and the core's own supply sensitivities (design note
       "Behavioural model that echoed the transistors").
     - model_noise_err and model_settle_err (rows of the project's own, at most 15 %), and the planted
       fault iref_switch_nmos_only on model_record_blocks
   * - 21
     - stim_limit only had a maximum, the stimulation testbench took the largest of whatever currents were
       printed, and its runs ignored "iteration limit reached", "simulation(s) aborted" and "solution
       failed". A sample whose buffer never drove met the row.
     - medium
     - The testbench prints each phase's electrode level and drive for every load, and the figure needs
       all six currents, electrode levels within 50 mV of VSTP and VSTN and a drive of the right sign.
       Every run fails on an abort message.
     - tests/test_measure.py and tests/test_settle.py, stim at every corner
   * - 22
     - The discharge loop's gain above the electrode zero is about gm Rs CI / CF (11 at 10 kohm), so it
       crosses over near 0.68 MHz, ten times above the preamplifier's low-pass, and its margin falls as Rs
       rises (-19.4 deg at 100 kohm). A 16 nF electrode holds 9.6 nC after a pulse, 960 us at the 10 uA
       limit, against DISCHARGE's 500 us.
     - high
     - not built yet
     - none yet: the electrode range rows are still to be written
   * - 23
     - Each pulse moves the held electrode voltage by 0.47 mV at tt (0.10 to 0.89 mV over the samples, of
       one sign), because the loop releases VOUT at the discharge amplifier's offset and the edges put
       charge on vx. An electrode with no leak walks by that much every pulse.
     - medium
     - not built yet
     - none yet: elec_held_shift_mv is printed but has no row under 0.2 mV
   * - 24
     - The crossings never ran ss with VDD at 3.6 V and VDDD at 1.08 V, the level shifters' worst case,
       nor the wake, recovery and psrr testbenches. The datasheet's port table held a copy of a results
       row for wake, the sequencer's header claimed that every control edge is broken before the next,
       the counter could wrap silently on a long duration, and a design note took CF as 100 fF.
     - low
     - The crossing ss_shift (ss, 3.6 V, 0 C, VDDD 1.08 V) and the three testbenches are in
       ``make crossings``. The header and the datasheet name the three edges that share a clock, the
       counter is as wide as the longest duration needs and a zero duration stops elaboration, and the
       note uses CF near 150 fF. Every figure in the README and the datasheet names the commit of its run.
     - doc/crossings.md; the planted fault no_settle, whose patch was remade for the sequencer as it is
   * - 25
     - CI took 2662 s on 8 cores. The stim_mirror_ratio fault reran stim_limit's 30 runs, the
       iref_switch_nmos_only fault ran the transistor wake-up, and the wake, recovery and seq decks kept
       every node of the channel.
     - medium
     - stim_mirror_ratio fails a nominal row (stim_limit_nominal) of three runs, iref_switch_nmos_only a
       model testbench without the wake-up, and the three decks save only the nodes that their figures
       read, with steps up to 2 us (wake at tt from 12996 to 9002 points, at the same wake-up time to
       within 1 us).
     - CI's printed wall time; ci_wall_time in the pending list while it is over 30 minutes
   * - 26
     - VDD up with VDDD at 0 V leaves controls undefined, and ELEC can be driven; an unlimited IREF
       source left on in OFF rises volts above VDD.
     - medium
     - Pins tables state the supply order and IREF's limit.
     - none
