=============
Design review
=============

The table below lists every failing case found in the design review of the integrator plan (R1 to R11) and in its second review (S1 to S3), with its severity, its fix and the test or run that covers it.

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
     - Not built yet. An operating-point bench at differential outputs of -0.5 V, 0 V and +0.5 V at every corner must show Vds minus Vdsat of at least 50 mV on every OTA device.
   * - R3
     - With the first-stage node capacitance in p2 and the cascode pole, the phase margin is about 52 degrees at ss and 47 degrees at ff.
     - high
     - The sizing script computes the crossover, the full p2, the Rz zero, the cascode pole and the phase margin at every corner and sizes for the worst one, aiming at 62 to 65 degrees. An Rz above 1/gm2 over the rppd corners and a constant-gm bias from rppd are used before more current.
     - Not built yet. The predicted ugf and phase margin must match the loop bench at tt within 20 % and 5 degrees, and pm_deg is held by the specification's row at every corner on the extracted netlist.
   * - R4
     - With a settling error of 5e-4 at ss, a 3-term fit returns 1-p at -0.14 times its true value and negative in 63 % of sequences.
     - high
     - The fit has four terms, v[n] = p v[n-1] + a u[n-1] + b u[n-2] + c. The gain error is taken from the settled gain a + b.
     - Not built yet. A fit case generated from the settling model (e = 5e-4, T = 1930) must bring the 4-term fit within 10 %, with the 3-term fit kept as a listed miss. The fit bench at ss with two input seeds must agree within 10 %.
   * - R5
     - Both agreement ratios carried the extracted wiring ratio error, so a loop gain doubled (1.27) or halved (0.89) passed and a correct design failed at +0.033 % wiring error.
     - high
     - Both errors are measured against the extracted charge-transfer ratio a_ext, and the prediction uses the trajectory-weighted loop gain T_eff. The agreement bench runs its own 4-term fit at fclk/10. The summing nodes are shielded from input, reference and C1 bottom-plate nets.
     - Not built yet. Synthetic cases with wiring errors of -0.10 %, 0 and +0.033 % are run with the correct path, T doubled, T halved and a flipped sign. Only the correct path may land in 0.67 to 1.5.
   * - R6
     - The summing nodes float at the DC operating point, so any OTA offset above 0.13 mV clips the output and almost every Monte Carlo sample fails.
     - high
     - The clocked benches set the summing nodes to vcmi and the outputs to vcm with .ic (without uic). The warm-up is counted in cycles, the input keeps the output within about 0.4 V, and the bench fails on any sample above 0.5 V.
     - Not built yet. The fit on the sample with the largest offset, and on a copy with 3 mV added at one OTA input, must give a within 0.02 % of the offset-free value.
   * - R7
     - Probes at the OTA input gates driven in phase read about -30 dB with no crossover, so the CMFB sign and margin are never measured.
     - medium
     - The CMFB probe of R1 is placed between the sense node and the load gates it drives, and runs with the clocks frozen in each phase.
     - Not built yet. The CMFB probe in both frozen phases.
   * - R8
     - Code +1 put the p-side bottom plate on vrefn, which closes a positive loop in the modulator, and every bench held code 0.
     - medium
     - Code +1 puts the p-side bottom plate on vrefp and the n-side on vrefn, so the transferred charge is C1 (u - d Vref). A fit run with a pseudorandom code sequence gives the feedback gain g, and the project's own row holds g/(a (vrefp - vrefn)) within 0.1 % of 1.
     - Not built yet. A fault that swaps the dacp and dacn decoding must fail that row.
   * - R9
     - C1 and C2 netlisted as one instance each (m = 6 and m = 12) raise 3 sigma of a to 0.30 % and the gain-error budget to 0.55 %.
     - medium
     - Every unit is its own cap_cmim instance (10 um by 10 um, m = 1) in schematic and layout. The mismatch budget is 0.125 %.
     - Not built yet. An own test counts the cap_cmim instances of the extracted integrator and fails on m above 1 or a merged unit. A 40-sample run of the array alone must give a sigma of C1/C2 of 0.050 % within 25 %.
   * - R10
     - Halving the second-stage input device lowers the phase margin by only 5 to 8 degrees, and a bench that finds inner nets by schematic name ends in an error under the layout fault.
     - medium
     - The summing nodes and the CMFB control node are labelled on metal in the integrator's top cell, and the loop bench finds the input-pair gates by connectivity. The sizing script prints the faulted phase margin beside the nominal one. If the faulted margin stays at 60 degrees or more, the fault stays as a listed miss and the design is not weakened.
     - Not built yet. A faults-only sign-off run in which stage2_half fails spec:phase_margin with a numeric pm_deg in the report.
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
