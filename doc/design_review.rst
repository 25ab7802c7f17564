=============
Design review
=============

The table below lists every failing case of the Design review of the integrator plan (findings R1 to R11) and of its second review (cases S1 to S3), with its severity, its fix and the test or run that covers it.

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
     - Not built yet. A probe inside the CMFB loop must show negative feedback at 1 kHz with its gain and phase margin, a clocked start-up from outputs at 0 V and at vdd must bring the output common mode within 10 mV of vcm, and a fault with the control polarity reversed must fail the probe.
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
     - Not built yet. A fit case generated from the settling model (e = 5e-4, T = 1930) must bring the 4-term fit within 10 %, with the 3-term fit kept as a listed miss. The fit bench at ss with two input seeds must agree within 10 %.
   * - R5
     - Both agreement ratios carried the extracted wiring ratio error, so a loop gain doubled (1.27) or halved (0.89) passed and a correct design failed at +0.033 % wiring error.
     - high
     - Both errors are measured against the extracted charge-transfer ratio a_ext, and the prediction uses the trajectory-weighted loop gain T_eff. The agreement bench runs its own 4-term fit at fclk/10. The summing nodes are shielded from input, reference and C1 bottom-plate nets.
     - Not built yet for the agreement bench. The shielding half is in place: the extracted capacitor array couples its summing nodes by 0.011 fF to 0.022 fF to the other side's bottom plates (signoff/primitives.toml, caparray). The synthetic cases with wiring errors of -0.10 %, 0 and +0.033 %, run with the correct path, T doubled, T halved and a flipped sign, come with the agreement bench.
   * - R6
     - The summing nodes float at the DC operating point, so any OTA offset above 0.13 mV clips the output and almost every Monte Carlo sample fails.
     - high
     - The clocked benches set the summing nodes to vcmi and the outputs to vcm with .ic (without uic). The warm-up is counted in cycles, the input keeps the output within about 0.4 V, and the bench fails on any sample above 0.5 V.
     - Not built yet. The fit on the sample with the largest offset, and on a copy with 3 mV added at one OTA input, must give a within 0.02 % of the offset-free value.
   * - R7
     - Probes at the OTA input gates driven in phase read about -30 dB with no crossover, so the CMFB sign and margin are never measured.
     - medium
     - The CMFB probe of R1 is placed between the sense node and the load gates it drives, and runs with the clocks frozen in each phase.
     - Not built yet for the SC-CMFB, which comes with the integrator. The OTA's first-stage common-mode loop has its own probe between vcm1 and the cascode-source gates (rows ota_cm1_sign and ota_cm1_phase_margin), and the common mode at the input gates has an in-phase probe (row ota_cm_input_ratio).
   * - R8
     - Code +1 put the p-side bottom plate on vrefn, which closes a positive loop in the modulator, and every bench held code 0.
     - medium
     - Code +1 puts the p-side bottom plate on vrefp and the n-side on vrefn, so the transferred charge is C1 (u - d Vref). A fit run with a pseudorandom code sequence gives the feedback gain g, and the project's own row holds g/(a (vrefp - vrefn)) within 0.1 % of 1.
     - Not built yet. A fault that swaps the dacp and dacn decoding must fail that row.
   * - R9
     - C1 and C2 netlisted as one instance each (m = 6 and m = 12) raise 3 sigma of a to 0.30 % and the gain-error budget to 0.55 %.
     - medium
     - Every unit is its own cap_cmim instance (10 um by 10 um, m = 1) in schematic and layout. The mismatch budget is 0.125 %.
     - tests/caparray_count.test counts the cap_cmim instances of the extracted array and fails on m above 1, a merged unit or a wrong group count. The rows caparray_mismatch_p and caparray_mismatch_n of signoff/primitives.toml run the array alone over 40 samples and read 0.046 % and 0.050 %, inside 0.050 % within 25 %. The count on the extracted integrator comes with the integrator.
   * - R10
     - Halving the second-stage input device lowers the phase margin by only 5 to 8 degrees, and a bench that finds inner nets by schematic name ends in an error under the layout fault.
     - medium
     - The summing nodes and the CMFB control node are labelled on metal in the integrator's top cell, and the loop bench finds the input-pair gates by connectivity. The sizing script prints the faulted phase margin beside the nominal one. If the faulted margin stays at 60 degrees or more, the fault stays as a listed miss and the design is not weakened.
     - The stage2_half fault in signoff/integrator.toml, which must fail the OTA's row ota_phase_margin (59.5 degrees at tt and 53.4 degrees at ff on the schematic). Against the integrator's spec:phase_margin it is not built yet.
   * - R11
     - About 50 clocked transients of about 40 cycles each, with noise and PSRR, leave about 2 s per cycle on two cores, and no run time was measured.
     - medium
     - The clocked benches start near steady state, both Monte Carlo rows share one bench, and PSRR runs as an AC analysis with the clocks frozen. Each bench gets its minutes, and the time of the first extracted fit run fills the time table of rivetcells architecture, section 6.6.
     - Not built yet. The per-bench times in the sign-off report, and a whole sign-off run within 50 minutes on two cores.
   * - S1
     - The quantizer cannot time its code because the integrator's phases are not on pins.
     - medium
     - Buffered phi1 and phi2 are brought out as pins and the clk polarity is stated. The quantizer and its latch are clocked from them, with the code set up before phi2 and held until after phi2e falls.
     - Not built yet. The clock generator and the quantizer come later, and the rule goes into their descriptions.
   * - S2
     - The fit prints signed 1-p and both pole-error rows have only a maximum of 0.1 %, so a pole outside the unit circle (p = 1.004) passes as -0.4 %.
     - high
     - The integrator's sign-off configuration adds the project's own binding rows with a minimum of -0.1 % on fit.pole_error_pct at every corner and for every Monte Carlo sample.
     - Not built yet. The rows stand on the pending list until the fit bench exists.
   * - S3
     - The dacp and dacn encoding is undefined, and two comparators naturally give a thermometer code (11 = +1, 01 = 0, 00 = -1) that the integrator would misread.
     - high
     - A truth table covers all four dacp and dacn states and decodes 11 safely to code 0. The quantizer is required to produce that encoding.
     - Not built yet. A test of the quantizer and the integrator together.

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
     - Open. The fit's b term takes up part of the residue, so the binding gain-error row may still pass. Raising gm1/Cc is limited by the phase margin at ff, which a constant-gm bias would relieve.
     - Not built yet. The fit bench at ss (a + b at 50 MHz against fclk/10) comes with the integrator.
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
     - Not built yet. The noise stretch row, with the real switches.
