=============
Design review
=============

The table below lists every failing case of the Design review of the integrator plan (findings R1 to R11) and of its second review (cases S1 to S3), with its severity, its fix and the test or run that covers it. Rows and benches named here are those of signoff/integrator.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The SC-CMFB control node drove the first-stage loads, so the common-mode loop had a gain of about +500 and latched the outputs to a rail.
     - high
     - The SC-CMFB drives the second-stage PMOS current-source loads through one inversion. The first stage has its own continuous-time common-mode loop.
     - The loop bench's CMFB probe on ctrl at every corner in both phases (rows cmfb_sign and cmfb_phase_margin) and the start-up bench at tt (row startup_cm), which starts outputs and ctrl at 0 V and at vdd and compares the final common modes. The start-up bench judges convergence, not the offset from vcm, which case E3 sets. The plan's fault with the control polarity reversed is not built, because a rewire that reverses it leaves the bench servo without an operating point, which is no catch.
   * - R2
     - At ss (1.08 V, 85 C) the NMOS cascode of an NMOS-input telescopic stage is left with under 0.1 V and the DC gain falls to about 45 dB.
     - high
     - A PMOS-input telescopic first stage (input common mode vcmi, NMOS summing-node switches) drives NMOS cascode loads, followed by an NMOS common-source second stage with PMOS current-source loads. The sizing code derives the stack from gm/ID tables at every corner.
     - The OTA's ota_op bench (row ota_headroom) at every corner on the extracted netlist, at differential outputs of -0.5 V, 0 V and +0.5 V. The telescopic stack failed it at ss, which led to change review case D1 below.
   * - R3
     - With the first-stage node capacitance in p2 and the cascode pole, the phase margin is about 52 degrees at ss and 47 degrees at ff.
     - high
     - The sizing script computes the crossover, the full p2, the Rz zero, the cascode pole and the phase margin at every corner and sizes for the worst one, aiming at 62 to 65 degrees. An Rz above 1/gm2 over the rppd corners and a constant-gm bias from rppd are used before more current.
     - The OTA's ota_loop bench (row ota_phase_margin) at every corner on the extracted netlist. The comparison of the sizing script's predicted ugf and phase margin with ota_loop at tt (within 20 % and 5 degrees) is tests/sizing_ota.test. The integrator's own phase_margin row is not built yet.
   * - R4
     - With a settling error of 5e-4 at ss, a 3-term fit returns 1-p at -0.14 times its true value and negative in 63 % of sequences.
     - high
     - The fit has four terms, v[n] = p v[n-1] + a u[n-1] + b u[n-2] + c. The gain error is taken from the settled gain a + b.
     - tests/fitlib.test: the 4-term fit of the settling model lands within 10 % of 1-p, and the 3-term fit stays in as the listed miss fitlib/fit-settling-three-term. The fit bench at ss with a second input seed was not run.
   * - R5
     - Both agreement ratios carried the extracted wiring ratio error, so a loop gain doubled (1.27) or halved (0.89) passed and a correct design failed at +0.033 % wiring error.
     - high
     - Both errors are measured against the extracted charge-transfer ratio a_ext, and the prediction uses the trajectory-weighted loop gain T_eff. The agreement bench runs its own 4-term fit at fclk/10. The summing nodes are shielded from input, reference and C1 bottom-plate nets.
     - tests/agreelib.test runs the synthetic cases with wiring errors of -0.10 %, 0 and +0.033 %, each with the correct path, T doubled, T halved and a flipped sign, and only the correct path lands in 0.67 to 1.5. The agreement bench (rows gain_error_agreement and pole_error_agreement) runs on the extracted integrator at tt. The array's coupling row holds the shielding (0.028 fF worst).
   * - R6
     - The summing nodes float at the DC operating point, so any OTA offset above 0.13 mV clips the output and almost every Monte Carlo sample fails.
     - high
     - The clocked benches set the summing nodes to vcmi and the outputs to vcm with .ic (without uic). The warm-up is counted in cycles, the input keeps the output within about 0.4 V, and the bench fails on any sample above 0.5 V.
     - tests/fitlib.test holds the offset case (a within 0.02 % and c equal to the offset term). The 40 mismatch samples of the fit bench all start from their own servoed operating point, and every one passes the bench's rules. The run with 3 mV added at one OTA input was not made.
   * - R7
     - Probes at the OTA input gates driven in phase read about -30 dB with no crossover, so the CMFB sign and margin are never measured.
     - medium
     - The CMFB probe of R1 is placed between the sense node and the load gates it drives, and runs with the clocks frozen in each phase.
     - The loop bench's CMFB probe (rows cmfb_sign and cmfb_phase_margin) in both phases at every corner. The OTA's first-stage common-mode loop keeps its own probe (rows ota_cm1_sign and ota_cm1_phase_margin) and the in-phase probe at the input gates (row ota_cm_input_ratio).
   * - R8
     - Code +1 put the p-side bottom plate on vrefn, which closes a positive loop in the modulator, and every bench held code 0.
     - medium
     - Code +1 puts the p-side bottom plate on vrefp and the n-side on vrefn, so the transferred charge is C1 (u - d Vref). A fit run with a pseudorandom code sequence gives the feedback gain g, and the project's own row holds g/(a (vrefp - vrefn)) within 0.1 % of 1.
     - The fit with a pseudorandom code sequence (row feedback_gain at every corner). The fault that swaps the dacp and dacn decoding is not built.
   * - R9
     - C1 and C2 netlisted as one instance each (m = 6 and m = 12) raise 3 sigma of a to 0.30 % and the gain-error budget to 0.55 %.
     - medium
     - Every unit is its own cap_cmim instance (10 um by 10 um, m = 1) in schematic and layout. The mismatch budget is 0.125 %.
     - tests/caparray_count.test counts the cap_cmim instances of the extracted array and fails on m above 1, a merged unit or a wrong group count. The rows caparray_mismatch_p and caparray_mismatch_n of signoff/primitives.toml run the array alone over 40 samples and read 0.046 % and 0.050 %, inside 0.050 % within 25 %. The count on the extracted integrator comes with the integrator.
   * - R10
     - Halving the second-stage input device lowers the phase margin by only 5 to 8 degrees, and a bench that finds inner nets by schematic name ends in an error under the layout fault.
     - medium
     - The summing nodes and the CMFB control node are labelled on metal in the integrator's top cell, and the loop bench finds the input-pair gates by connectivity. The sizing script prints the faulted phase margin beside the nominal one. If the faulted margin stays at 60 degrees or more, the fault stays as a listed miss and the design is not weakened.
     - The faults stage2_half (against the OTA's ota_phase_margin, 57.8 deg at ff) and stage2_half_loop (against the integrator's phase_margin_ff, the phase_margin row at ff alone) in signoff/integrator.toml. The inner nets sump, sumn, ctrl and vbcm are labelled in the integrator's top cell.
   * - R11
     - About 50 clocked transients of about 40 cycles each, with noise and PSRR, leave about 2 s per cycle on two cores, and no run time was measured.
     - medium
     - The clocked benches start near steady state, both Monte Carlo rows share one bench, and PSRR runs as an AC analysis with the clocks frozen. Each bench gets its minutes, and the time of the first extracted fit run fills the time table of rivetcells architecture, section 6.6.
     - The time table of the integrator's datasheet and a whole CI run on two cores.
   * - S1
     - The quantizer cannot time its code because the integrator's phases are not on pins.
     - medium
     - Buffered phi1 and phi2 are brought out as pins and the clk polarity is stated. The quantizer and its latch are clocked from them, with the code set up before phi2 and held until after phi2e falls.
     - The integrator brings phi1 and phi2 out as pins (doc/clkgen.rst). The quantizer's timing against them is its own block's.
   * - S2
     - The fit prints signed 1-p and both pole-error rows have only a maximum of 0.1 %, so a pole outside the unit circle (p = 1.004) passes as -0.4 %.
     - high
     - The integrator's sign-off configuration adds the project's own binding rows with a minimum of -0.1 % on fit.pole_error_pct at every corner and for every Monte Carlo sample.
     - Rows pole_error_low and pole_error_low_mc at every corner and over the 40 mismatch samples.
   * - S3
     - The dacp and dacn encoding is undefined, and two comparators naturally give a thermometer code (11 = +1, 01 = 0, 00 = -1) that the integrator would misread.
     - high
     - A truth table covers all four dacp and dacn states and decodes 11 safely to code 0. The quantizer is required to produce that encoding.
     - The clock generator's decode rows (clkgen_decode at 50 MHz and 100 MHz) and the planted fault decode_11. A run of the quantizer and the integrator together was not made.

Change review
=============

The OTA moved from the telescopic first stage of rivetcells architecture, section 2.3, to the folded cascode that the same section names as its alternative. A reviewer who had only the requirements, the architecture and a description of the change with its netlist worked cases through it, and the table below holds the cases found, together with the case that caused the change (D1).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the telescopic PMOS-input stage at ss (1.08 V, 85 C) and vcmi = 0.43 V, the tail sat about 90 mV inside triode by PSP's own vdss, and no input common mode from 0.35 V to 0.43 V or cascode bias gave every device 50 mV. The stack needs about 1.1 V above the first-stage output.
     - high
     - A folded-cascode first stage (PMOS input pair, NMOS folding sinks, NMOS and PMOS cascodes) drives a PMOS common-source second stage with NMOS loads on ctrl. The least margin is now 52 mV at ss.
     - Row ota_headroom (ota_op bench) at every corner.
   * - D2
     - The loop crosses over at 129 MHz at ss, against the 230 MHz that the settling budget assumes. A 0.5 V output step settles to 0.146 % in 9 ns at ss, about three times the 0.05 % settling line of the gain-error budget. The 100 MHz stretch row fails by a wide margin.
     - medium
     - Open. The fit's b term takes up part of the residue, and the binding gain-error row passes at ss. The larger Miller capacitor of case C2 lowered the crossover further (103 MHz at ss). Raising gm1/Cc is limited by the phase margin at ff, which a constant-gm bias would relieve.
     - Row gain_error at ss. The 100 MHz stretch row and the feedback gain at ss (case E4) show the limit.
   * - D3
     - With the summing nodes floating, the first-stage common-mode probe reads positive feedback (about -170 degrees at 1 kHz). The C2 path through the tail's output resistance closes an outer common-mode loop of gain near 1 around the probe. The earlier reason given for holding the summing nodes (that phase 1 resets them) was wrong, because in phase 1 only the C1 top plates are held at vcmi.
     - medium
     - The probe runs hold the summing-node common mode and are stated as the inner loop alone. The outer loop has its own in-phase probe at the input gates, whose return ratio stays at or below 0.14 in magnitude, so the whole common-mode system is stable. The pole at vcm1 first left 34 degrees of inner-loop margin, and XMP now runs at four times the sense current.
     - Rows ota_cm1_sign, ota_cm1_phase_margin and ota_cm_input_ratio (ota_loop bench) at every corner.
   * - D4
     - At vcmi = 0.30 V the tail keeps 56 mV at ss, and the 50 mV rule holds only up to about 0.306 V, while a 0.5 V output step moves the summing-node common mode by 12 mV to 20 mV.
     - low
     - vcmi is 0.25 V, which gives the tail 97 mV at ss. The architecture's pin table still states 0.43 V.
     - Row ota_headroom at vcmi = 0.25 V.
   * - D5
     - The white noise left on C1 at the end of phase 2 is 3.1 times 4kT/C1 with ideal switches at tt, about half of it from the folding sinks and cascode sources. Input-pair flicker noise adds about half of the in-band kT/C again, so the SNR that the kT/C floor allows falls from about 77 dB to about 72.5 dB.
     - low
     - Open. Longer folding sinks and sources and a larger input pair would lower it. No binding row is affected.
     - The noise stretch row, which has no bench yet.

Integrator change review
========================

After the OTA was built as a folded cascode, the integrator sections of rivetcells architecture were rewritten and reviewed once more, by a reviewer who had only the requirements, the plan and the OTA's datasheet and netlist. The table below holds its cases C1 to C5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The capacitor array netlisted every C1 unit from the summing node, so the phase-1 top-plate switch could only short both OTA inputs to vcmi and the integrator kept no state.
     - high
     - The C1 top plates leave the array on t1p and t1n, and only the C2 plates reach sump and sumn. The array grew to a 16.4 um pitch for the vss shields and ring bridges that four top nets need.
     - The integrator's LVS against its schematic with the top-plate switches, the array's coupling row caparray_coupling (0.028 fF worst) and the fit rows at every corner (signoff/integrator.toml).
   * - C2
     - In phase 1 the feedback factor rises from 0.61 to 0.88 while the load falls little, and the phase margin at ff fell to about 52 degrees.
     - high
     - The sizing script sizes the Miller branch over both phases at every corner, which gave Cc of 19 um x 19 um and Rz of 1 um x 4 um.
     - The OTA rows ota_phase_margin_p1 (64.6 deg at ff) and the integrator's loop bench, which breaks the loop in both phases; its row phase_margin takes the worse phase (64.4 deg, phase 1 at ff).
   * - C3
     - ctrl has no DC path, so the clocked benches started with ctrl far from its operating value and the first cycles ran the tail out of saturation.
     - medium
     - The fit bench finds its operating point with servos on the summing nodes and on ctrl through 1 GH inductors, then starts the clocked run from that point with every node given as .ic. The run fails when the output common mode has moved by more than 10 mV at the first fitted sample or the summing-node common mode is more than 10 mV from vcmi. The plan's 5 mV for the summing nodes was raised to 10 mV, because the top-plate switches' charge pulls that common mode 5 mV to 10 mV below vcmi within the first cycles, while a start like this case's is some 300 mV out.
     - The fit bench's rules at every corner; tests/integrator_benches.test holds a case just past each rule.
   * - C4
     - An unconstrained tri-level code walks the output past 0.5 V within 17 cycles in most sequences.
     - medium
     - Codes are drawn in pairs (+1, -1), (-1, +1) and (0, 0) and the input is scaled to keep the ideal integrator within 0.4 V.
     - tests/fitlib.test (sequence generator) and the row feedback_gain of the fit run with codes.
   * - C5
     - The clocked runs did not fit the CI time budget.
     - medium
     - Every bench runs on the extracted netlist with the fingers of each device merged into one m card (about four times faster), clocked runs start from their operating point, MC runs start from the corner's cached point, the fit's time step follows from a convergence check, and the phase-1 swing is read at three points.
     - The time table of the integrator's datasheet and a whole CI run on two cores.

Findings during the build
=========================

The cases below were found while the integrator was built and measured. Each is a failing case that was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With the phase-1 top-plate switch at the full 40 um, the part of its channel charge that reaches the top plate at turn-off follows the input switch's signal-dependent resistance. The schematic integrator lost 0.13 % of gain beyond its finite-gain error, and the agreement ratio of the gain error read 5.3.
     - high
     - The phase-1 top-plate switch is a separate cell of 5 um (prim_nswitch_s). At 10 um the ratio read 1.9, at 5 um 1.49 on the schematic.
     - Rows gain_error_agreement at tt (1.00 on the extracted integrator) and gain_error_agreement_seed2 (1.30).
   * - E2
     - Magic's one card per finger made the extracted integrator run four times slower, and merging each device into one card with ng fingers dropped the gate-end overlap of all but one finger pair (14 fF less Cgd on the second-stage device, about 2 degrees of phase margin at ff).
     - medium
     - benches/pexmerge.tcl merges the fingers into one card with m set to their count, which gives Magic's figures to 0.1 deg.
     - tests/pexmerge.test, whose second simulation compares the currents at DC and the susceptance at 1 GHz.
   * - E3
     - The CMFB replica's current rises with vdd, so vbcm sits 25 mV below the ctrl that the OTA needs at ss and 11 mV above it at ff, and the output common mode settles that far from vcm. A constant replica current gave -1 mV to -9 mV.
     - low
     - Open. A cascoded or supply-independent replica current would remove most of it.
     - Row cmfb_cm_offset (-25.1 mV at ss against +/- 50 mV).
   * - E4
     - With code steps of 0.25 V every cycle the OTA slews at ss, and the feedback gain of the fit with codes reads 0.17 % from its ideal value against 0.1 %.
     - medium
     - Open. It is the settling case D2 with larger steps.
     - Row feedback_gain, on the pending list at ss, 1.08 V, -40 C.
   * - E5
     - The array's sumn and t1n leave 28.6 um and 37 um right of the centre line, where sump and t1p leave 8.2 um and 12.4 um left of it, so inside the array the n-side summing node carries 113.5 fF against 70.5 fF.
     - low
     - Open. Mirrored pin positions in the array's map would balance them; the integrator's own wiring adds equal parasitics on both sides.
     - Not covered by a row; the fit is differential and sees the mean.
   * - E6
     - At ss, 1.08 V, -40 C the mid-supply transmission gates reached 794 ohm, and the gain error 0.73 %.
     - high
     - Their n-wells sit on vcm, which gives 270 ohm.
     - Rows gain_error and gain_error_ss_cold.
   * - E7
     - At 40 um the phase-2 top-plate switch's turn-off charge split with the OTA's output, so 1-p read 1.5 times the finite-gain prediction at tt.
     - medium
     - prim_nswitch_m, 10 um.
     - Rows pole_error_agreement and pole_error_agreement_seed2.
