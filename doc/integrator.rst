==========
Integrator
==========

1. Design
=========

The integrator is the input stage of the 2-0 MASH's first stage: a fully differential, parasitic-insensitive delaying integrator with bottom-plate sampling, clocked at 50 MHz. In phase 1 (clk high) the input is sampled onto the bottom plates of C1 while their top plates (t1p, t1n) are held at vcmi. In phase 2 the top plates are switched to the OTA's summing nodes (sump, sumn) and the bottom plates to the reference that the code on dacp and dacn selects. C2 stays across the OTA from each summing node to its output. The output is valid at the end of phase 2 and held through phase 1, and it follows

    v[n] = p v[n-1] + a u[n-1]

with a0 = C1/C2 = 0.5 as drawn. Note that sump drives the OTA's inverting input (the OTA's inn), so that C2 from sump to outp closes the loop and outp follows inp.

The block holds the cells listed below, each with its own datasheet or primitive entry.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Function
   * - xota
     - ota
     - folded-cascode two-stage Miller OTA (doc/ota.rst)
   * - xcap
     - caparray
     - C1 (6 units per side) and C2 (12 units per side) in one common-centroid array of 10 um x 10 um cap_cmim units with 28 dummies (doc/primitives.rst)
   * - xcmfb
     - cmfb
     - switched-capacitor CMFB on the OTA's load gates (ctrl), with the replica that sets vbcm (doc/cmfb.rst)
   * - xclk
     - clkgen
     - non-overlapping phases, early phases, complements and the reference decoder (doc/clkgen.rst)
   * - xsip, xsin
     - prim_tgate
     - input switches, inp and inn to the C1 bottom plates in phase 1, n-well on vcm
   * - xs0p, xs0n
     - prim_tgate
     - code-0 switches, C1 bottom plates to vcm in phase 2, n-well on vcm
   * - xspp/n, xsmp/n
     - prim_tgate
     - reference switches, C1 bottom plates to vrefp or vrefn (codes +1 and -1) in phase 2, n-well on vdd
   * - xt1p, xt1n
     - prim_nswitch_s
     - top plates to vcmi in the early phase 1, NMOS 5 um / 0.13 um with half-size dummies
   * - xt2p, xt2n
     - prim_nswitch_m
     - top plates to the summing nodes in the early phase 2, NMOS 10 um / 0.13 um with half-size dummies

Both top-plate switches are far smaller than the 40 um of prim_nswitch, because each one's channel charge at turn-off costs accuracy. When the phase-1 switch opens, part of its charge reaches the top plate through C1 and the input switch, whose resistance follows the input; at 40 um this cost 0.13 % of gain beyond the finite-gain error (design review case E1). When the phase-2 switch opens, the share of its charge that stays on the summing node follows the OTA's output; at 40 um the extracted integrator lost 0.0044 % of its state in every cycle at tt on top of the finite-gain loss of about 0.009 % (case E7). With the device scaled to 5 um in the extracted netlist, the switch's resistance in phase 2 raised the gain error at ss to 0.45 %.

The input and code-0 switches work within 0.25 V of mid-supply, where both devices of a transmission gate are close to threshold at ss, 1.08 V and -40 C. With its n-well on vdd the gate reaches 794 ohm there, too much for the C1 bottom plates to settle to vcm within phase 2. The n-wells of these four gates are therefore tied to vcm, which removes the PMOS body effect and gives 270 ohm at the same corner (doc/primitives.rst, section 6). A bottom plate at vrefp forward-biases the junction on its side by 0.25 V, which conducts under 5 nA at every corner. The reference switches never work at mid-supply and keep their n-wells on vdd.

The code is decoded as listed below, and the transferred charge is C1 (u - d Vref) with Vref = vrefp - vrefn.

.. list-table::
   :header-rows: 1

   * - dacp
     - dacn
     - Code
     - p-side bottom plate in phase 2
     - n-side bottom plate in phase 2
   * - 0
     - 0
     - 0
     - vcm
     - vcm
   * - 1
     - 0
     - +1
     - vrefp
     - vrefn
   * - 0
     - 1
     - -1
     - vrefn
     - vrefp
   * - 1
     - 1
     - 0
     - vcm
     - vcm

2. Pins
=======

The pins are listed below. The references, vcm, vcmi and the bias current come from outside the block.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - inp, inn
     - input
     - differential input, sampled at the end of the early phase 1
   * - outp, outn
     - output
     - differential output, valid at the end of phase 2 and held through phase 1
   * - clk
     - input
     - 50 MHz clock, 50 % duty, phase 1 while high
   * - phi1, phi2
     - output
     - buffered phases for the quantizer
   * - dacp, dacn
     - input
     - feedback code, set up before phase 2 rises and held through it
   * - vcm
     - input
     - output common-mode reference, vdd/2
   * - vcmi
     - input
     - OTA input common mode, 0.25 V
   * - vrefp, vrefn
     - input
     - references, vcm +/- 0.25 V
   * - ibias
     - input
     - 20 uA sunk by the block

3. Layout
=========

cells/integrator/layout.tcl places the built subcells and wires them, reading every pin from the subcells' built views. The array sits at the top centre with the four top-plate switches mirrored below it, the OTA under them, a bank of four transmission gates on each side of the OTA, and the CMFB and the clock generator at the bottom. Every clock runs on its own 0.8 um track up both edges, and a vss shield runs down the axis between the summing nodes. The n-well rings of the input and code-0 gates run on Metal1 to the vcm lane beside their bank, and those of the reference gates to the vdd rail at the edge. The block measures 157.5 um by 311.4 um (49,053 um2), so the area stretch row of 30,000 um2 is missed, and the subcells alone take about 31,100 um2.

Every port is labelled at the cell edge, and the inner nets sump, sumn, t1p, t1n, c1p, c1n, ctrl and vbcm are labelled in the top cell for the benches. lef/integrator.lef is the abstract that lef/write_lef.tcl writes with Magic, every wire but the pins under obstructions, and signoff holds the committed copy equal to the built one.

In the extraction, the summing nodes and top plates couple less than 0.1 fF to the inputs, references, vcm and the C1 bottom plates. Two couplings are larger and lie inside subcells: sump to sumn (0.53 fF, 0.45 fF of it between the OTA's input gate buses) and the summing nodes to the phase-2 switch's own clocks (0.9 fF to 1.2 fF). The array's pins are not mirrored, so the n-side summing node carries 113.5 fF inside the array against 70.5 fF on the p side (case E5).

4. Benches
==========

Every bench runs on the integrator extracted by Magic with wiring capacitance, whose finger cards benches/pexmerge.tcl merges into one m card per device (Magic's 1031 cards into 206), because the benches then run about four times faster. A run of the OTA's rows on both netlists gave the same figures to 0.1 deg and 0.1 dB. Below 0 C ngspice finds no operating point of the integrator from nothing, so the fit, loop and supply-rejection benches solve a cold start at 27 C first and search the corner's own point from it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Script
     - Method
   * - loop
     - benches/loop.tcl
     - Clocks frozen in phase 1 (clk high) and in phase 2 (clk low) with code 0. The loop is broken at the OTA's input gates with Tian probes driven in antiphase, and the CMFB loop at the gates of the OTA's load devices on ctrl. The summing nodes and ctrl reach DC through 1 GH inductors from bench servos. Phase 2 is swept over -0.5 V to +0.5 V in 0.1 V steps, phase 1 at -0.5 V, 0 and +0.5 V. Every row takes the worse phase.
   * - fit
     - benches/fit.tcl
     - The block is driven as in the modulator: vrefp, vrefn, vcm and vcmi through 100 ohm, each input leg through 100 ohm with 20 fF, clk from 100 ps edges through sg13g2_buf_4, dacp and dacn through sg13g2_buf_1, and 50 fF on phi1 and phi2. The buffers have their own supply. The operating point is found with the servos, then the clocked run starts from it with every node given as .ic. After two cycles of zero input, 17 samples at the end of each phase 2 are fitted to v[n] = p v[n-1] + a u[n-1] + b u[n-2] + c over 16 transitions, and the gain error is taken from a + b. The run fails on a sample beyond 0.5 V, an output common mode that moved by more than 10 mV in the first two cycles, or a summing-node common mode more than 10 mV from vcmi at the end of the second cycle.
   * - fitcode
     - benches/fit.tcl -codes 1
     - As fit, with a pseudorandom tri-level code in pairs and a code term in the fit; feedback_ratio is -g/(a Vref).
   * - agree
     - benches/agree.tcl
     - At tt: the phase-2 swing sweep of the loop bench, the charge-transfer ratio a_ext = C1/C2 and the feedback factor from two AC transfers at 10 kHz in phase 2 with code +1, and the fit bench's run at fclk/10 with its fit starting after 40 cycles of zero input, once the output common mode has settled, for two input draws (seed 1, the fit bench's own, and seed 2). Each fit's errors are compared with the finite-gain errors that the loop gain and the capacitances predict.
   * - startup
     - benches/startup.tcl
     - At tt: 50 clocked cycles with zero input from outputs and ctrl at 0 V, and from both at vdd. The two final output common modes must agree within 10 mV.
   * - psrr
     - benches/psrr.tcl
     - Clocks frozen in each phase at zero output, as the loop bench holds them; 1 MHz on vdd against the differential output, the worse phase.

The table is run by these ngspice control scripts under signoff, not by CACE. Every bench edits its copy of the extracted netlist (it breaks the loop at the OTA gates or brings inner nets out as ports for its servos), and CACE 2.13 runs only xschem testbenches on the netlist as extracted.

The fit's time step control (reltol 5e-4, trtol 40) moved a + b by 4e-6 and p by 6e-6 against the kit's reltol 1e-4 and trtol 7 on the extracted integrator at tt, in 40 % of the iterations. The agreement bench's fit runs at the tighter one, because it compares errors of about 1e-4.

5. Results
==========

5.1 Sign-off
------------

The figures below come from ``signoff run signoff/integrator.toml`` on the extracted integrator, at the four corners of the specification, at the commit that adds this text. The run ended in SIGNOFF OPEN, with feedback_gain and the OTA's headroom at ss_cold on the pending list, and took 11.5 minutes at -j 6. The kit's DRC deck, LVS with pins and sizes, extraction and the LEF check pass on the integrator and its own cells. The corner ss_cold is ss at 1.08 V and -40 C, with res and cap wcs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - ss_cold
   * - dc_loop_gain (1 kHz, worse phase)
     - at least 60 dB
     - 70.9 dB
     - 67.7 dB
     - 73.9 dB
     - 70.6 dB
   * - phase_margin (worse phase)
     - at least 60 deg
     - 70.7 deg
     - 76.3 deg
     - 63.4 deg
     - 73.5 deg
   * - phase_margin_ff (own, the same row at ff alone)
     - at least 60 deg
     -
     -
     - 63.4 deg
     -
   * - swing_loop_gain (-0.5 V to +0.5 V)
     - at least 54 dB
     - 69.6 dB
     - 65.2 dB
     - 73.1 dB
     - 69.2 dB
   * - pole_error (1-p)
     - at most 0.1 %
     - -0.0030 %
     - -0.0068 %
     - -0.0118 %
     - -0.0123 %
   * - pole_error_low (own)
     - at least -0.1 %
     - -0.0030 %
     - -0.0068 %
     - -0.0118 %
     - -0.0123 %
   * - gain_error, abs((a + b)/a0 - 1)
     - at most 0.5 %
     - 0.034 %
     - 0.312 %
     - 0.005 %
     - 0.237 %
   * - gain_error_ss_cold (own, the same row at ss_cold alone)
     - at most 0.5 %
     -
     -
     -
     - 0.237 %
   * - supply_current
     - at most 2.5 mA
     - 2.07 mA
     - 2.05 mA
     - 2.08 mA
     - 1.81 mA
   * - feedback_gain (own)
     - at most 0.1 %
     - 0.006 %
     - 0.017 %
     - 0.002 %
     - 0.295 %, missed
   * - cmfb_sign and loop_sign (own)
     - negative feedback
     - yes
     - yes
     - yes
     - yes
   * - cmfb_phase_margin (own)
     - at least 45 deg
     - 97.3 deg
     - 96.7 deg
     - 96.0 deg
     - 91.9 deg

The worse phase is phase 1 for the phase margin at every corner (phase 2 gives 77.2 deg, 82.1 deg, 72.4 deg and 86.8 deg) and phase 2 for the gain. The crossover is 229 MHz in phase 1 and 136 MHz in phase 2 at tt, 106 MHz in phase 2 at ss and 143 MHz at ss_cold.

The fit's residue is 10 uV rms at tt, 17 uV at ss, 16 uV at ff and 54 uV at ss_cold. The feedback gain of the fit with codes misses at ss_cold, where the fit's residue is 0.99 mV, because the code steps make the OTA slew (cases D2 and E4); at ss the residue is 1.8 mV, so its 0.017 % there rests on a poor fit.

The 40 mismatch samples at tt give the figures below. The gain-error row takes mean plus three sigma of the absolute value.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - pole_error_mc, every sample
     - at most 0.1 %
     - -0.0083 % to 0.0002 % (mean -0.0032 %, sigma 0.0018 %)
   * - pole_error_low_mc, every sample
     - at least -0.1 %
     - -0.0083 % least
   * - gain_error_mc, mean plus 3 sigma
     - at most 0.5 %
     - 0.133 % (signed gain error -0.042 % mean, 0.036 % sigma)

5.2 Agreement
-------------

The agreement bench at tt gives the figures below, from the sign-off run above. Its fits start after 40 cycles of zero input, once the output common mode has settled, and its charge transfers run at 10 kHz. All four rows are met.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fit at fclk/10
     - Prediction from T_eff and capacitances
     - Ratio (0.67 to 1.5)
   * - gain error against a_ext, seed 1
     - -0.0290 %
     - -0.0291 %
     - 1.00
   * - pole error 1-p, seed 1
     - 0.0085 %
     - 0.0086 %
     - 0.99
   * - gain error against a_ext, seed 2
     - -0.0385 %
     - -0.0296 %
     - 1.30
   * - pole error 1-p, seed 2
     - 0.0107 %
     - 0.0087 %
     - 1.23

T_eff is 70.7 dB for seed 1 and 70.6 dB for seed 2, the feedback factor 0.587 and a_ext 0.49992 (-0.015 % from the drawn 0.5); the extracted capacitances between the C1 and C2 nets, summed from the netlist, give 0.49987 on the p side and 0.49998 on the n side, as the bench does to 5e-6. Seed 2's fit leaves 5.8 uV rms of residue against seed 1's 3.9 uV.

5.3 Start-up and stretch rows
-----------------------------

From outputs and ctrl at 0 V and from both at vdd, the output common mode ends 21.25 mV and 21.24 mV above vcm after 50 cycles at tt (row startup_cm, 0.011 mV apart). From ctrl at vdd the CMFB needs about 40 cycles, because each phase 2 moves ctrl by Cs over the 2 pF of the load gates. The settled common mode lies 20 mV above vcm because the CMFB switches' charge and the replica offset of case E3 move its equilibrium.

The stretch rows read as listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - gain_error_100mhz
     - at most 0.5 %
     - 1.45 % (tt), 24.9 % (ss), 0.20 % (ff), 28.7 % (ss_cold)
   * - area
     - under 30,000 um2
     - 49,053 um2
   * - psrr (1 MHz, worse phase)
     - at least 60 dB
     - 61.1 dB (tt), 61.1 dB (ss), 61.5 dB (ff), 59.1 dB (ss_cold), missed at ss_cold in phase 2
   * - ktc_noise_agreement
     -
     - no bench yet

The integrator's a + b = 0.49983 and p = 1.00003 at tt are read from the report by the MASH model (doc/model.rst), whose SQNR without correction then lies 0.004 dB above the ideal one (``python3 model/mash.py --report`` on the run's report.json).

5.4 Faults
----------

The planted faults of this configuration are caught as listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - stage2_half_loop
     - second-stage input devices halved
     - phase_margin_ff (phase_margin at ff alone), 53.1 deg
   * - stage2_half
     - the same patch
     - the OTA's ota_phase_margin, 57.8 deg at ff
   * - c2_open_via
     - one C2 unit's top-plate via left out
     - the integrator's LVS; the array's capacitor_ratio in signoff/primitives.toml (8.3 %)
   * - decode_11
     - code 11 read as +1
     - clkgen_decode

signoff simulates a project extraction only when it matches the schematic, so under c2_open_via the integrator's gain-error row errors instead of failing. The array's ratio row stands in, and the pending list keeps the item.

6. Time
=======

The benches' run times on the shared eight-core machine during the sign-off run above are listed below, with the number of runs that one sign-off makes. Below 0 C each cold start adds a warm operating point of a few seconds. CI's own times on two cores are printed by .ci/run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds per run
   * - fit (4 corners, 40 samples, 4 at 100 MHz)
     - 48
     - 15 to 53
   * - fitcode
     - 4
     - 32 to 38
   * - loop
     - 4
     - 40 to 67
   * - agree
     - 1
     - about 410
   * - startup
     - 1
     - about 100
   * - psrr
     - 4
     - 16 to 21
