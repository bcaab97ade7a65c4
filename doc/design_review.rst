Design review
=============

The plan of the integrator was read against the specification and the locked limits in three passes. The first pass followed normal operation at typical, the second the limits, errors and mode changes, and the third the budgets. Nothing was simulated. Every fault below came with a worked failing case, and the plan was changed to fix it.

The Covered by column names the bench and the figure that must show the fix, and gives its worst value in the sign-off run of this revision (``signoff run signoff/integrator.toml``, with the drawn core extracted, or ``signoff run signoff/schematic.toml`` for the checks that need device names). Where a check is a row of the project's own configuration, its row name is given.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ngspice solves the transient operating point with every source at its t = 0 value. A cosine that starts at its peak is 0.25 V differential at DC, which the servo cancels, so the integrator sees a 0.25 V step at t = 0. It ramps at 3.1 V/us, clips within 0.3 us and needs tens of microseconds to recover.
     - Blocks every sine row and model_thd.
     - The input is zero at the operating point and the cosine is switched on at t = 0 with a 1 ns edge. The servo time constant is at least 100 times the run, and the sine bench holds its servo after the operating point.
     - sine servo_t0_mv and dm_mean_mv, each below 5 mV (rows servo_start and dm_mean). Met: 0.0 mV and 0.51 mV at ss_cold (`signoff sim` of the sine bench at this revision).
   * - R2
     - A 40 kOhm load from each output to a fixed 0.6 V is a 40 kOhm common-mode load in place of about 5 MOhm. Stage 2 loses 42 dB and the loop gain at peak swing falls to about 18 dB. The load also holds the common mode, so the error reads low.
     - Blocks cm_loop_gain and gives a wrong cm_error.
     - The two load resistors meet at one node (the next stage's virtual ground), which reaches 0.6 V only through 4 pF. The load takes differential current and no common-mode current at DC.
     - cmloop gain_db and sine cm_error_mv at ss_cold and ff_hot. Met: 79.7 dB and 1.44 mV, both at ff_hot.
   * - R3
     - The compensation zero is at Gm1 / (2 Cc (1 + Gm1 Rc / 2)), not at 1/(Rc Cc). Above it stage 1 gains k = 1 + Gm1 Rc / 2, and a stage 2 sized for 10 MHz crosses near 20 MHz. Mc and the stage-2 gate capacitance Cb add a pole near 2/(Rc Cb), about 27 MHz. The sizing rule of the plan left 21 degrees.
     - Blocks cm_phase_margin.
     - Size with the full expressions. The zero is at a tenth of the crossover or lower, all other poles together add at most 20 degrees of lag, stage 2 is sized with k, and both Cc count as output load in both loops.
     - cmloop pm_deg and xover_mhz at every corner, balanced and at both peaks. Met: 65.2 deg at ff_hot, crossover 3.2 to 3.8 MHz at the lower peak. The design notes give the measured crossover.
   * - R4
     - With Mc between an output and Cc, its channel follows the output from 0.35 to 0.85 V while its gate is fixed. Rc changes about 4:1 over a cycle at tt, and at ss_cold an nfet_01v8 has almost no overdrive left near the upper peak. The modulated drop puts about 4 to 9 mV of 2 MHz common mode on the outputs.
     - Blocks cm_error and cm_phase_margin.
     - Two equal Cc run from the outputs to a common node, and Mc from that node to cmb, so Mc sits at the DC level of cmb. Its gate (vmc) is biased by a replica of the stage-2 gate bias.
     - sine cm_2f_mv, below 0.5 mV at tt (row cm_line_2f). cmloop pm_deg at both peaks. Met: 0.35 mV, and 65.2 deg at ff_hot. Mc was later tied to the cmg end of the same net (see below).
   * - R5
     - Stage-2 gm follows the correction current, which the plan allowed to range from 0 to 50 uA over corners. At 5 uA and at 40 uA the phase margin falls to 52 or 53 degrees.
     - Blocks cm_phase_margin at a corner.
     - The PMOS sources and NMOS sinks of the OTA are mirrored from one reference, so their ratio tracks and the correction current stays within 30 percent of nominal.
     - margins icorr_ua at every corner, balanced and at both peaks, and at the crossings (row correction_current, 25.2 to 46.8 uA, in the schematic configuration). Met: 36.7 to 37.5 uA.
   * - R6
     - Breaking the differential loop at the OTA output injects at about 10 kOhm into about 1.4 kOhm, the wrong way round for voltage injection. An inductor and capacitor break unloads the OTA and moves its crossover up by 3 to 4 times. In cmloop a DC source on cmg moves the outputs by about 1 V per mV, so the peaks have no valid operating point.
     - Wrong cm_phase_margin and dm_phase_margin figures.
     - Tian double injection with DC continuity through the break. The excitation is in phase for the common-mode loop and in antiphase for the differential loop, with the other loop closed.
     - cmloop pm_deg and the operating point at both peaks, dmloop pm_deg, and the step bench, which applies small series steps at the two breaks (rows cm_step_margin and dm_step_margin). At tt the common-mode step overshoots 0.9 percent (a second-order margin of 71 deg against 85 deg from cmloop) and the differential step 0.12 percent (73.7 deg or more against 81 deg). The comparison is loose for the common-mode loop, whose zero lies near its crossover: at ss_cold the margin is 106 deg and the overshoot 3.0 percent. Both measures keep every corner above 55 deg.
   * - R7
     - The degenerated DDA has about 25 uS of common-mode transconductance, so 1 nA of load error is 40 uV of common-mode error. Stage-1 NMOS sinks of 40 um2 at 15 uA give 5.4 mV sigma on their own, above the 4 mV budget. Matching the PMOS mirror by area (100 um2) puts its pole near 6 MHz, below the crossover.
     - Risk to cm_error_mismatch against cm_phase_margin.
     - The matching area goes into the stage-1 NMOS sinks, whose gates sit on a bias line. The PMOS mirror is degenerated with res_high_po and kept small. The design notes must give the sigma share of each device group from the mismatch parameters of the PDK.
     - sine cm_error_mv over the 20 seeds of cm_error_mismatch, and cmloop pm_deg, on the same sizes. Met: 5.55 mV worst seed, 65.2 deg. The design notes give the share of each group, 2.2 mV in all.
   * - R8
     - .noise on the top refers every source to the integrator input, where the two Rin alone give 36 nV/rtHz. vn_nv would read about 38 nV/rtHz while the OTA contributes about 9. The model would then count Rin twice and lose 3 dB of dynamic range.
     - Wrong noise and dynamic_range figures (stretch rows).
     - The noise deck holds bias and ota_core closed by Cf with an equal input capacitor, the inputs biased through 100 MOhm, and divides the output noise by the noise gain. The model counts Rin once.
     - noise vn_nv at tt, within 30 percent of the estimate of 8 nV/rtHz (row noise_estimate). Met: 9.96 nV/rtHz, after the pair took most of the folding sinks' current (design notes, noise). The model bench fits its own .noise run and counts the two Rin once (row model_noise, 9.92 nV/rtHz at tt). dynamic_range reads 73.9 dB at worst (ff_hot).
   * - R9
     - Into the 40 kOhm differential load the OTA gains only about 60. With the 500 Ohm sources the unity-gain frequency comes out near 1.85 MHz, close to the 1.8 MHz floor of function_typ.
     - Risk to function_typ.
     - Rin and Cf are sized for 2.0 MHz with the source resistance and the finite gain counted.
     - ac ugf_mhz at tt, within 2 percent of 2.0 MHz (row ugf_typ). Met: 1.994 MHz.
   * - R10
     - The CPU budget of the plan left out 20 mismatch seeds of sine at tt (600 s), the nominal benches (240 s), the model bench (60 s a corner) and the faults (about 8 minutes). The total is about 25 minutes, not 20.
     - Risk to the 30 minute CI target.
     - The plan budgets each bench. signoff runs the simulations side by side on the cores, and the sine window is the shortest that settles.
     - The wall and CPU time printed by .ci/run. The wall time must stay under 30 minutes on 8 cores. With the model bench (about 350 s of CPU a corner, 250 s of it the transistor sine) and its fault (one more model run at tt), .ci/run on a fresh clone of the revision that added them, with an empty HOME, took 1662 s of wall time and 9291 s of CPU on 8 cores. The integrator's spec rows took 1241 s of it and its fault 340 s.
   * - R11
     - With the n-well of the input pair at VDD, body effect raises the pair threshold by about 0.07 V at ss_cold. That takes most of the 0.24 V left for the tail at 1.62 V.
     - Risk to every row at ss_cold.
     - The n-well of the pair is tied to its common source.
     - margins tail_margin_v at every corner, balanced and at both peaks. The tail Vds must be at least its Vdsat plus 50 mV (row tail_margin, schematic configuration). Met: 0.23 V over Vdsat at ss_cold.

Second reading
--------------

A second reading of the fixed plan found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A sine source of fixed amplitude gives less than 1.0 Vpp differential at the output at ss_cold, where R and C are high. The rows that assume full swing would then pass without the swing ever being tested.
     - Wrong sine figures at ss_cold.
     - The sine bench sets its source amplitude at each corner from an AC run at 1 MHz. It fails unless the measured differential fundamental is within 1 percent of 1.0 Vpp.
     - sine amp_error_pct (row sine_amplitude). Met: -0.051 percent at ff_hot. The source amplitude printed as amp_in_v runs from 0.20 V at ff_hot to 0.31 V at ss_cold.
   * - S2
     - The iref pin had no voltage limit, and an ideal bench source hid a bias that a real reference cannot drive. Two stacked NMOS diodes need about 1.7 V at ss_cold against a 1.62 V supply.
     - Blocks every row at ss_cold once iref comes from a real reference.
     - iref is a current pushed into the pin by a source on VDD. The bias block takes it into a single NMOS diode, which leaves the pin at least 0.2 V below VDD at every corner. Every bench feeds iref from a PMOS mirror on the bench supply.
     - sine iref_headroom_v at every corner (row iref_headroom). Met: 0.62 V at ss_cold, where the pin sits at 1.00 V.

A case keeps its row in these tables even where a later run shows the failing case to be wrong.

Change after the review
-----------------------

Mc now connects the Cc node to the stage-2 gate end (cmg) of the joined net, and not to cmb. In the top the two are one net, so the circuit is unchanged, but the loop-gain break between cmb and cmg now cuts every common-mode path. With Mc on cmb the break left the non-inverting stage 1 closed on itself through Mc and Cc, and the measured loop gain had right-half-plane poles. The change was read against R3 and R4 again: Mc still sits at the DC level of cmb, and its gate still comes from the stage-2 replica.

Review of the first cut
-----------------------

The first cut was read at a review of its cells, benches, operating points and loop gains, and seven more faults were found. Each is fixed, and each has its own covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Every res_high_po was w = 1, which Magic's generators do not draw and its LVS setup does not know, and Cf was wider than one MIM unit. Redrawn at a legal width, every resistor would change value and the correction current would leave its row at ff_hot.
     - Blocks the drawn core.
     - Every resistor is sky130_fd_pr__res_high_po_1p41 (or _0p69 for the two line filters) with L scaled for the same value, and Cf is two 21.57 um units a side. Every bench was rerun at the three corners.
     - lvs of ``signoff run signoff/ota_core.toml``: match. Every row of both configurations met.
   * - R13
     - Each DDA device's body was its own source, four potentials, so neither pair could be drawn common-centroid.
     - Blocks the common-centroid layout.
     - We measured both options. One well a pair at VDD doubled the 2 MHz common-mode line (0.68 mV against 0.33 mV at tt, schematic), so each device keeps its well at its own source and each pair is drawn as a cross-quad of four wells.
     - cm_line_2f 0.35 mV at tt and cm_error_mismatch 5.55 mV, extracted. The DDA tails' margin is inside the saturation_margin row.
   * - R14
     - The noise bench divided by 1 + Cin/Cf and so read the pair's Cgg into the OTA's noise.
     - Wrong figure.
     - The noise is referred to an antiphase source in series with the pair's gates. That transfer turned out to be 1 + Cin/Cf as well, because the source drives Cgg too, so the figure keeps the Cgg share, which the integrator sees. noise_groups prints each device group and the input-shorted figure.
     - noise vn_nv 9.96 nV/rtHz at tt, 11.72 at ff_hot. noise_groups 8.28 nV/rtHz input-shorted at tt, and the row noise_groups_sum.
   * - R15
     - The sine window held a slow mode still decaying, which read as a second harmonic and a drifting mean.
     - Wrong figure.
     - The bench starts the slow pole at rest (start phase from the slow pole, a pulse at 2.5 us for the signal's own shift of the level), measures the last two of five periods and prints the drift of the mean differential output across the window.
     - sine dm_drift_mv, at most 0.1 mV (row dm_drift). Met: -0.0010 mV at ss_cold, the largest of the three corners (`signoff sim` of the sine bench at this revision). The model bench compares the model with the same settled window, and halving the time step and tightening reltol to 1e-4 move that THD by 0.02 dB at most (design notes, model).
   * - R16
     - vcmref drew 0.26 to 0.34 uA of DC current, 2.6 to 3.4 mV of common mode through a 10 kOhm reference.
     - Risk to cm_error in the modulator.
     - A copy of the reference sink is mirrored back into vcmref by a degenerated L = 12 PMOS mirror. The copy's drain is held at refs by a cascode whose gate is built from refs by devices of the same types (design notes, reference feed).
     - sine vcmref_na, at most 50 nA (row vcmref_current), and margins vcmref_na balanced and at both peaks at the thirteen corners of signoff/schematic.toml (row vcmref_current_dc). Met: 9.2 nA at tt on the extracted core, 22.4 nA at fs_hot on the schematic.
   * - R17
     - vbpc was a fixed 0.25 V drop that did not track Vdsat, and left the PMOS reference 5 mV of margin at ff_hot.
     - Fragile bias.
     - The cascode gate is a diode at twenty times the cascodes' density, and the PMOS reference is a plain diode.
     - margins sat_margin_mv, at least 50 mV over every saturated device, balanced and at both peaks (row saturation_margin). Met: 58.7 mV at ff_hot.
   * - R18
     - The Mc gate replica runs at another Vsd than stage 2, so its comment claimed a tracking it does not have.
     - False comment.
     - The comment now says what the replica does. The design notes give Rc at the three corners.
     - margins mc_kohm: 15.3, 20.9 and 13.6 kOhm at tt, ss_cold and ff_hot.


Review of the drawn core and the model
--------------------------------------

The drawn and extracted core, the model and the datasheet were read as at a design review, from the cells, the layout script, the extracted parasitics and the sign-off run's own files. Five faults were found. R20 to R22 concern the model, and were fixed when the model was carried into the low-power band.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Above its crossover the common-mode loop sat on a shelf near 0 dB. Its gain margin was 4.4 to 5.8 dB at ss_cold, and at the sf_cold skew the shelf rose above 0 dB and the loop oscillated. The shelf follows stage 2's gm times Rc, and Rc spread 2:1, highest where stage 2 is strongest.
     - Blocks the IP at a process skew.
     - Mc's gate comes from a self-cascode replica below a follower copy of cmg, which holds Rc within 8.4 to 12.4 kOhm, Mc is 40/0.5, and a 0.2 pF MIM across each output shifter lifts the phase on the shelf. The law was chosen from a measured sweep of Mc's width (design notes, common-mode loop).
     - cmloop gm_db and pm_deg at every corner (rows cm_gain_margin and cm_phase_margin) and at six skews and cold corners (signoff/skews.toml). Met: 13.0 dB at ss_cold and 60.6 deg at ff_hot, 12.0 dB at sf_cold and 57.5 deg at sf_hot (`signoff sim` of cmloop at this revision). The planted fault follower_on_bias_line is caught by cm_gain_margin.
   * - R20
     - The model's common-mode error predicts neither the 2 MHz line nor the static error (0.12 against 0.35 mV at tt).
     - Wrong figure.
     - The common mode is taken from a block run of the closed integrator held at nine differential levels with AC on the source, integrated over the level at each harmonic of the sine (design notes, model).
     - model cm_line_error_db and cm_static_error_db in both bands at every corner (rows model_cm_line and model_cm_static, within 3 dB). Met: -1.62 and -1.41 dB at tt in full band, at worst, in the sign-off run of .ci/run on a fresh clone of commit 91e78dc.
   * - R21
     - The model counts the pair's gate capacitance twice in its noise gain, about 18 percent high.
     - Wrong figure.
     - The model takes the input-shorted noise (output noise over the fold transfer times the pair's gm), so Cin counts once, in the noise gain.
     - The model's noise against the noise_groups input-shorted figure at the three corners, in the design notes: 8.29 and 8.28, 6.94 and 6.92, 9.34 and 9.32 nV/rtHz at tt, ss_cold and ff_hot, in the sign-off run of .ci/run on a fresh clone of commit 91e78dc.
   * - R22
     - The dynamic range does not say its full scale.
     - Unstated definition.
     - Full scale is defined at the input, the sine for 1.0 Vpp out at the band edge (1.0 Vpp in at tt), in the model's comments, the design notes and the datasheet. The bench prints fs_in_vpp and dr_out1m_db, full scale at 1.0 Vpp out at 1 MHz, beside dr_db.
     - dynamic_range and dynamic_range_lp, at least 72 dB. Met: 74.1 and 74.2 dB at ff_hot, with dr_out1m_db 68.1 dB there in full band, in the sign-off run of .ci/run on a fresh clone of commit 91e78dc.
   * - R23
     - make sim took 3.5 minutes, nearly all of it the thirty-period sine on the extracted core, and that run was most of CI's CPU.
     - Slow main job.
     - The sine bench starts its slow pole at rest and measures the last two of five periods (R15).
     - make sim on a fresh clone: 45.8 s of wall time (commit 4064d6c, the sine unchanged since). .ci/run on a fresh clone of commit a367a7f with an empty HOME: 414 s of wall time and 2003 s of CPU on 8 cores, every configuration SIGNOFF PASS, against 947 s and about 4800 s before. With the modes, their benches and the seeds at sf_hot, .ci/run on a fresh clone of commit 91e78dc with an empty HOME took 1305 s of wall time and 8957 s of CPU, integrator and skews SIGNOFF OPEN with only listed misses, ota_core and schematic SIGNOFF PASS.

Review of the plan beyond the specification
-------------------------------------------

The plan's next section (a tracking common-mode loop, two modes, the drawn macro) was read against the built cells and R19, with nothing simulated. Five faults were found. R24 and R25 concern the common-mode loop, and R26 to R28 the modes. All five are fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - An Rc that tracks the DDA degeneration is lowest at ff_hot, where the phase margin binds, and highest cold, where the gain margin binds.
     - Both margins cannot hold with that law.
     - The law was chosen from a measured sweep of Mc's width at every corner and skew before the bias was built. The sweep showed a window of gm2 Rc from 2.7 to 3.1 with 2 dB and 3 deg kept, and none of the replicas tried gave the falling Rc it asked for. The shifter bypass widened the window, so a flat Rc holds it.
     - make mc-sweep (outside CI) and the table in the design notes. The loop rows of integrator.toml and skews.toml, as for R19.
   * - R25
     - A replica on cmg itself would draw current from cmb, and the former copy of cmg sat 44 to 84 mV from it.
     - The tracking error exceeds the window of R24.
     - A unity-gain follower copies cmg onto the replica's source without drawing current from it. The replica's upper device works in triode at 10 to 15 mV, as Mc does at none.
     - The follower bench: cx sits within 1.0 mV of cmg at the three corners in both bands (stretch row follower_offset), and within 2.5 mV in the whole integrator (design notes, bias generator), and every device of the replica keeps 50 mV over its Vdsat at the three corners (row saturation_margin).
   * - R26
     - With vbn at vss the Mc replica's sink is off and vmc floats up, so Mc is off when ena rises and the common-mode loop starts without its zero. vbp also returns from vdd with about 60 pF on 10 uA. The start-up bench begins at 0 V and shows neither.
     - The ena-rising row fails, or the IP rings at every wake-up.
     - vmc is clamped to vss while ena is low, so Mc is fully on. The wake-up bench starts from the off state's own operating point and prints when the outputs, vmc and vbp settle.
     - wakeup wake_up_us in both bands at every corner (row wake_up, at most 10 us). Met: 7.56 us at ss_cold in lp, in the sign-off run of .ci/run on a fresh clone of commit 91e78dc.
   * - R27
     - Switching a parked Cf unit in halves the stored differential, a step of up to 0.25 V that the lossy integrator's own mode removes too slowly for the lp-toggle row.
     - The lp-toggle row fails with the obvious circuit.
     - Rin doubles instead: two res_high_po segments a side, the lp switch (40/0.15) across the one at the virtual ground, the first segment short by the switch's resistance.
     - toggle toggle_us in both directions (row lp_toggle, at most 10 us), ac ugf_mhz in both bands (rows ugf_typ and lp_ugf). Met: 2.61 us at ff_hot, 1.993 and 0.997 MHz at tt, in the sign-off run of .ci/run on a fresh clone of commit 91e78dc. A change from lp to full band moves the common mode by up to 1.3 V for about 1.5 us (design notes, modes).
   * - R28
     - The benches' iref mirror hangs on vdd, so the off-state current reads at least 20 uA whatever the IP does.
     - Wrong figure, the row cannot pass.
     - The mirror has a supply of its own in every bench that reads i(vdd), its current printed beside the IP's, and the datasheet says where the iref current goes when off.
     - offstate idd_off_ua and iref_supply_ua (rows ena_off_current, at most 1 uA at tt, and ena_off_current_corners, at most 10 uA). Met: 0.021 uA at tt and 0.24 uA at ff_hot, with 20.1 uA in the mirror's supply, in the sign-off run of .ci/run on a fresh clone of commit 91e78dc.

Review of the tracking common-mode loop
---------------------------------------

The build of the tracking loop was read as netlists and benches, and two short cases were run on the extracted core. Five faults were found, none of which failed a row then. R29 to R31 are fixed. R32 and R33 are still open and listed in signoff/pending, each with its attempts in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - loopgain used the negative margin of a loop past -180 deg at its crossover only when no -180 + 360k deg crossing lay above it. The sf_hot balanced record with two poles added at 1 MHz printed +148.3 dB at 192 MHz, where the margin is -9.3 dB.
     - cm_gain_margin wrong exactly for the loops it exists to catch.
     - Where any 0 dB crossing has a negative phase margin, the gain margin is taken at the -180 deg crossing below that crossover, whatever lies above. The lower margin of a conditionally stable loop is printed as gm_low_db.
     - tests/test_loopgain.py: an unstable three-pole loop whose far poles carry the phase past -540 deg, and the lower margin in both orders. The same record now reads -9.27 dB at 0.82 MHz. The planted fault follower_on_bias_line is caught by cm_gain_margin in the sign-off run of .ci/run on a fresh clone of commit 91e78dc.
   * - R30
     - The cmg follower in bias is a feedback amplifier whose stability no bench showed.
     - The specification asks each feedback amplifier's stability to be shown.
     - benches/follower.sp steps cmg by 2 mV with bias on and 2 us after ena rises from the off state, and prints the equivalent phase margin, the peaking of cx over cmg and cx less cmg. The loop cannot be broken at xmcd, whose gate is tied to cx (design notes, failure 43).
     - Rows follower_step_margin and follower_wake_margin at the three corners in both bands and at fs_cold (at least 55 deg). Met: 64.6 deg on and 68.9 deg waking at worst, 66.6 deg at fs_cold, in the sign-off run of .ci/run on a fresh clone of commit 91e78dc.
   * - R31
     - Nets between the blocks carried no wire load, and the route from the core's cmg to the follower in bias sits on the loop's high-impedance node.
     - A few tenths of a degree where sf_hot kept 2.5 deg.
     - Wire estimates in the integrator until the whole IP is drawn: 50 fF on cmb and vmc, 30 fF on each virtual ground and output.
     - cmloop at sf_hot (signoff/skews.toml): 57.5 deg and 12.7 dB, and 11.8 dB at sf_cold, in the sign-off run of .ci/run on a fresh clone of commit 91e78dc. The estimates also raise the 2 MHz line at tt to 0.490 mV against 0.5 mV (row cm_line_2f).
   * - R32
     - The replica's offset moves Rc by 7 to 10 percent a sigma, and a forced 2.5 sigma took sf_hot to 55.4 deg. The seeds ran at tt on the sine only.
     - A margin row crossed under mismatch at the binding skew.
     - Rows under the 20 seeds at sf_hot for cmloop and step (signoff/skews.toml) and for the 2 MHz line at tt. The seeds showed that the spread comes mainly from the ratio of the vbn to the vbp currents, which sets the stage-1 mirror's 1 uA, not from the replica. Three attempts in the bias block did not reach 58 deg on the worst seed (design notes, mismatch of the common-mode loop, failure 46).
     - Open, listed. cm_phase_margin_mismatch 25.9 deg on seed 1 (gain margin 10.9 dB at worst, step margins 71.2 and 66.3 deg), cm_line_2f_mismatch 0.70 mV, in the sign-off run of .ci/run on a fresh clone of commit 91e78dc.
   * - R33
     - vbnc is a Vgs plus iref times a res_high_po, so the folding nodes follow the resistor, and the NMOS cascodes keep 10.8, 38.0 and 39.6 mV at ff_hot_slow_rc, fs_hot and sf_hot.
     - Three saturation-margin misses at the crossings share one cause.
     - Two attempts with a bias that tracks the sinks' Vdsat met every margin but took the 2 MHz line at tt to 0.573 and 0.577 mV (design notes, failure 45). The level stays on the resistor.
     - Open, listed: the three crossing rows of signoff/pending, from `make crossings` on an earlier revision.
