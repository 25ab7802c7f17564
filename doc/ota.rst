===
OTA
===

1. Design
=========

The OTA is the fully differential two-stage Miller amplifier of the input integrator. Its first stage is a folded cascode with a PMOS input pair, and its second stage is a PMOS common source with NMOS current-source loads. The first stage was planned as a PMOS-input telescopic cascode. With the kit's PSP models that stack needs about 1.1 V above the first-stage output, so at ss (1.08 V, 85 C) the tail sat about 90 mV inside triode, and no choice of input common mode or cascode bias gave every device 50 mV above Vdsat. The folded cascode is the alternative that rivetcells architecture, section 2.3, names, and its review is kept in the design review table.

The input pair XIP/XIN works at an input common mode (vcmi) of 0.25 V and is fed by the tail XT. Its drain currents fold into the NMOS sinks XKP/XKN. The NMOS cascodes XNCP/XNCN and the PMOS cascodes XPCP/XPCN meet at the first-stage outputs o1p and o1n, and the PMOS cascode sources XPSP/XPSN complete the branch. The second stage X2P/X2N drives the outputs against the NMOS loads X3P/X3N, whose gates are the pin ctrl. The switched-capacitor CMFB of the integrator drives ctrl. A rising output common mode raises ctrl and the loads then sink more current, so that loop has one inversion.

The first-stage outputs have their own continuous-time common-mode loop. The PMOS sense devices XSP/XSN are scaled replicas of the second-stage devices, with their gates on o1p and o1n. Their current is mirrored by XMA and XMB (1:4) into the PMOS diode XMP, whose gate vcm1 drives the cascode sources. The first-stage output common mode therefore settles where the second stage carries its design current, about 720 uA per side. The diode XMP runs at four times the sense current because the pole at vcm1 otherwise lay near the loop's crossover and left about 34 degrees of margin.

Each side is compensated by a cap_cmim of 19 um by 19 um (XCCP, XCCN) in series with an rppd of 1 um by 4 um (XRZP, XRZN). The bias is derived from a 20 uA current into pin ibias.

The compensation is sized for the integrator's phase-1 loop at ff, which has the least margin. In phase 1 C1 is off the summing node, so the feedback factor rises from about 0.60 to 0.85 while the load falls only from about 2.2 pF to 1.7 pF, and the crossover rises about 1.55 times over phase 2. A longer Rz lowers the phase-1 margin, because its zero pulls the crossover up towards the pole that Rz forms with the first-stage node. The earlier network of 17 um by 17 um and 1 um by 5 um left 54.0 deg in phase 1 at ff on the schematic (change review C2).

The device sizes are kept in cells/ota/sizes.tcl, which sizing/size_ota.tcl writes from the gm/ID tables, and which the schematic (cells/ota/ota.sch) and the layout script (cells/ota/layout.tcl) both read.

2. Pins
=======

The OTA has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V analog supply and ground
   * - inp, inn
     - input
     - input pair gates, common mode vcmi = 0.25 V; inp drives outp in phase
   * - outp, outn
     - output
     - differential output, common mode set through ctrl
   * - ctrl
     - input
     - gate of the second-stage NMOS loads, driven by the integrator's CMFB
   * - ibias
     - input
     - 20 uA bias current sunk by the OTA

3. Layout
=========

The layout is drawn by cells/ota/layout.tcl from the rivetcells library and measures 84.8 um by 91.1 um (7736 um2). Every row is mirrored about one vertical axis, with the p side on the left and the n side on the right, and dummies at the row ends. From the bottom, the rows hold the second-stage loads X3P/X3N, the second-stage devices X2P/X2N in their own n-well ring, the two Miller branches, the cascode sources and PMOS cascodes with the sense devices in an n-well ring, the NMOS cascodes with the common-mode mirror and the NMOS bias, the folding sinks, and finally the input pair with the tail and the PMOS bias in an n-well ring. The input pair is interdigitated as ABAB|BABA in 2-finger units, with the tail split into halves on either side. A substrate ring on vss surrounds the cell.

All ports are labelled on Metal2 in the top cell. The inner nets o1p, o1n, vcm1, fp and fn are labelled there as well, so that the benches find them under a layout fault.

4. Results
==========

4.1 Sign-off
------------

The figures at tt, ss and ff below come from ``signoff run signoff/integrator.toml`` at the commit that adds this text, and those at ss_cold (ss, 1.08 V, -40 C) from the same command at the commit that adds that column. The benches ran on the OTA extracted by Magic with wiring capacitance, whose finger cards benches/pexmerge.tcl merges into one m-multiplied card per device. A run of the same rows on Magic's netlist with one card per finger gave the same figures to 0.1 deg and 0.1 dB. The kit's DRC deck, LVS with sizes and extraction pass on the OTA. The rows are the project's own, with the integrator's limits applied to the OTA in the bench's networks (benches/ota_loop.tcl and benches/ota_op.tcl). The phase-2 network holds C1 on the summing nodes and the phase-1 network leaves it out, and the phase-1 rows are measured at zero output.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - ss_cold
     - Least margin
   * - Loop gain at 1 kHz, phase 2
     - at least 60 dB
     - 70.6 dB
     - 67.4 dB
     - 73.9 dB
     - 70.3 dB
     - 7.4 dB (ss)
   * - Loop gain at 1 kHz, phase 1
     - at least 60 dB
     - 73.5 dB
     - 70.3 dB
     - 76.8 dB
     - 73.2 dB
     - 10.3 dB (ss)
   * - Phase margin, phase 2
     - at least 60 deg
     - 75.9 deg
     - 79.8 deg
     - 70.8 deg
     - 81.1 deg
     - 10.8 deg (ff)
   * - Phase margin, phase 1
     - at least 60 deg
     - 71.8 deg
     - 77.4 deg
     - 64.6 deg
     - 76.2 deg
     - 4.6 deg (ff)
   * - Lowest loop gain over -0.5 V to +0.5 V, phase 2
     - at least 54 dB
     - 69.3 dB
     - 64.7 dB
     - 73.0 dB
     - 68.7 dB
     - 10.7 dB (ss)
   * - Loop sign at 1 kHz, both phases
     - negative feedback
     - yes
     - yes
     - yes
     - yes
     -
   * - First-stage common-mode loop phase margin
     - at least 45 deg
     - 54.8 deg
     - 58.9 deg
     - 50.3 deg
     - 57.4 deg
     - 5.3 deg (ff)
   * - First-stage common-mode loop sign at 1 kHz
     - negative feedback
     - yes
     - yes
     - yes
     - yes
     -
   * - Largest common-mode return ratio at the inputs
     - at most 1
     - 0.092
     - 0.096
     - 0.111
     - 0.091
     - 0.889 (ff)
   * - Least Vds minus Vdsat
     - at least 50 mV
     - 58.5 mV
     - 52.3 mV
     - 56.3 mV
     - 36.7 mV, missed
     - -13.3 mV (ss_cold)
   * - Supply current
     - at most 2.0 mA
     - 1.81 mA
     - 1.82 mA
     - 1.78 mA
     - 1.57 mA
     - 0.18 mA (ss)

The same runs give the loop crossovers below and a first-stage common-mode loop gain of 42.5 dB to 47.3 dB.

.. list-table::
   :header-rows: 1

   * - Phase
     - tt
     - ss
     - ff
     - ss_cold
   * - 2
     - 133 MHz
     - 103 MHz
     - 178 MHz
     - 134 MHz
   * - 1
     - 206 MHz
     - 159 MHz
     - 276 MHz
     - 220 MHz

The planted fault stage2_half (X2P and X2N halved) is caught in both phases. Its phase margin at ff is 57.8 deg in phase 2 and 53.4 deg in phase 1, and at tt 63.2 deg and 59.5 deg, from a run with one card per finger. The configuration holds the fault against the phase-2 row only.

The phase-1 margin at ff, the common-mode loop margin at ff and the headroom at ss are the thin rows. At ss_cold the headroom misses by 13.3 mV, at two devices with the output at -0.5 V, and the row stands on the pending list. The phase-2 crossover at ss is below the 230 MHz that the integrator's settling budget assumes, which the design review keeps open as case D2.

4.2 Sizing prediction
---------------------

sizing/size_ota.tcl chooses Cc and Rz on their grids (1 um of side, 0.5 um of length). It takes the smallest Cc for which some Rz puts the worst phase margin over the three corners and both phases between 63 deg and 68 deg, and with it the Rz that leaves the most margin. Its loop model is the two-stage network with the first-stage node, the output node, Cgd of X2 and the Cc-Rz branch, and the pole of the fold node, evaluated at each frequency, and the crossover is found where the loop gain falls to 1. Both phases see the OTA input capacitance from the tables on the summing node. The fold-node pole is placed 1.3 times above the tables' figure, the ratio found in an ngspice operating point of the schematic OTA at tt, because the cascode carries more current than designed and the single-finger tables overstate the drain junctions.

tests/sizing_ota.test compares the tt prediction of both phases with ota_loop on the schematic netlist. The simulated values below come from ``signoff sim build/scratch/ota.toml ota_loop --schematic --corner CORNER`` at each corner, and the predicted ones from the script's printout at the same commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase
     - Crossover, predicted
     - Crossover, simulated
     - Phase margin, predicted
     - Phase margin, simulated
   * - tt
     - 2
     - 139 MHz
     - 134 MHz
     - 74.8 deg
     - 77.5 deg
   * - tt
     - 1
     - 214 MHz
     - 209 MHz
     - 71.0 deg
     - 74.2 deg
   * - ss
     - 2
     - 115 MHz
     - 104 MHz
     - 77.7 deg
     - 81.4 deg
   * - ss
     - 1
     - 179 MHz
     - 161 MHz
     - 74.6 deg
     - 79.8 deg
   * - ff
     - 2
     - 174 MHz
     - 178 MHz
     - 70.9 deg
     - 72.2 deg
   * - ff
     - 1
     - 265 MHz
     - 279 MHz
     - 66.1 deg
     - 66.7 deg

The model reads about 3 deg low at tt and 4 deg to 5 deg low at ss, and is within 1.3 deg at ff, where the margin is least. With X2 halved it predicts 57.8 deg in phase 2 and 54.6 deg in phase 1 at ff, against 57.8 deg and 53.4 deg from the extracted fault run.

The script's operating-point margins are less reliable. It predicts 2 mV for XB4 at ss where the simulation gives 52 mV, because XB5 is a single 1.1 um finger and the tables hold a 5 um device, and it predicts 68 mV to 79 mV for the folding sinks where the simulation gives about 57 mV, because the simulated sink current is 114 uA rather than 100 uA.
