====
CMFB
====

1. Design
=========

The CMFB sets the output common mode of the integrator's OTA by driving ctrl, the gate node of the OTA's second-stage NMOS loads X3P/X3N. It is a switched-capacitor loop with one sense capacitor Cc and one switched capacitor Cs per side. Cc connects each output to ctrl. In phase 1, Cs is charged to vcm - vbcm (output-side plate to vcm, ctrl-side plate to vbcm). In phase 2, Cs is placed in parallel with Cc (output-side plate to the output, ctrl-side plate to ctrl). A rising output common mode raises ctrl through Cc, the loads then sink more current and the outputs fall, so the loop has one inversion, as rivetcells architecture, section 2.4, requires.

In steady state Cc carries the charge that Cs brings, so the output common mode settles at vcm + (ctrl - vbcm), where ctrl is the value that the OTA needs at that output. The difference vbcm - ctrl is called the common-mode offset below, and the output common mode sits that far below vcm.

vbcm comes from a replica bias inside the cell. XR1 is sized as the OTA's bias diode XB1 and has its gate on ibias, so it copies the 20 uA bias current. It draws that current from the PMOS diode XR2, and the PMOS mirror XR3 passes it on 1:1 into the NMOS diode XR4. XR4 is one finger of the second-stage load (4 um / 1 um), so vbcm is close to the gate voltage that X3P/X3N need at their design current.

Cc is one cap_cmim of 10 um x 10 um per side and Cs one of 7.05 um x 7.05 um, the square nearest to half of Cc. Every unit is its own instance. The bottom plates (Metal5, the larger parasitic) are on the output side and the top plates on the ctrl side. The output-side plates switch through transmission gates, because they sit near vcm. The ctrl-side plates sit below 0.5 V and switch through NMOS devices, each with half-size dummies on the complementary clock to take back the channel charge.

The device sizes are kept in cells/cmfb/sizes.tcl, which the schematic (cells/cmfb/cmfb.sch, through cells/cmfb/xschemrc) and the layout script (cells/cmfb/layout.tcl) both read. The devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - Size
   * - XR1
     - copy of the OTA's bias diode, gate on ibias
     - sg13_lv_nmos 8 um / 1 um, 2 fingers
   * - XR2, XR3
     - PMOS diode and 1:1 mirror
     - sg13_lv_pmos 12 um / 0.5 um, 2 fingers each
   * - XR4
     - replica diode, gate and drain on vbcm
     - sg13_lv_nmos 4 um / 1 um, 1 finger
   * - XCCP, XCCN
     - Cc, output to ctrl
     - cap_cmim 10 um x 10 um
   * - XCSP, XCSN
     - Cs, csop to cscp and cson to cscn
     - cap_cmim 7.05 um x 7.05 um
   * - XT1PN/XT1PP, XT1NN/XT1NP
     - phase-1 transmission gates, vcm to csop and cson
     - sg13_lv_nmos and sg13_lv_pmos 10 um / 0.13 um, 2 fingers each
   * - XT2PN/XT2PP, XT2NN/XT2NP
     - phase-2 transmission gates, outp to csop and outn to cson
     - as XT1PN/XT1PP
   * - XS1P, XS1N
     - phase-1 NMOS switches, vbcm to cscp and cscn
     - sg13_lv_nmos 8 um / 0.13 um, 2 fingers
   * - XS2P, XS2N
     - phase-2 NMOS switches, ctrl to cscp and cscn
     - as XS1P
   * - XS1PA ... XS2NB
     - dummies of the NMOS switches, on p1b or p2b
     - sg13_lv_nmos 4 um / 0.13 um, 1 finger

2. Pins
=======

The CMFB has the pins below, in the order of its subcircuit.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V analog supply and ground
   * - outp, outn
     - input
     - OTA outputs, sensed through Cc and switched onto Cs in phase 2
   * - ctrl
     - output
     - gate node of the OTA's second-stage loads
   * - vcm
     - input
     - output common-mode reference, vdd/2
   * - ibias
     - input
     - the OTA's bias diode node (20 uA), which the replica copies; it draws no current from the pin
   * - p1, p1b
     - input
     - phase 1 and its complement
   * - p2, p2b
     - input
     - phase 2 and its complement

The inner nets below are labelled on metal in the top cell, so that benches find them by name under a layout fault.

.. list-table::
   :header-rows: 1

   * - Net
     - Function
   * - vbcm
     - replica output, the phase-1 level of the ctrl-side plates
   * - csop, cson
     - output-side (bottom) plates of Cs
   * - cscp, cscn
     - ctrl-side (top) plates of Cs

3. Layout
=========

The layout is drawn by cells/cmfb/layout.tcl from the rivetcells library and measures 50.58 um by 37.47 um (1895 um2). The p side is built once as a subcell and placed again mirrored about x = 0 for the n side, so that both sides see the same wiring. Each side holds, from the outer edge inwards, the phase-1 and the phase-2 transmission gate and a stack of the two NMOS switches, with Cs above the gates and Cc above the switches. The replica bias sits on the axis between the sides, with the PMOS pair (ABBA with end dummies) in an n-well ring above the NMOS pair (ABA with end dummies) in a substrate ring, which is placed upside down so that the drain buses of both pairs face each other. Every device has its own guard ring. The two Cc top plates are joined across the axis on TopMetal1. The clock, vcm and vbcm rails run on Metal4 below the switches, vss on Metal1 along the bottom edge and vdd on Metal1 above the switches.

The pins are labelled on metal in the top cell at the places below, in um from the axis (x) and from the bottom of the switch row (y). The cell spans x = -25.29 to 25.29 and y = -4.895 to 32.57.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - x
     - y
   * - vdd
     - Metal1
     - -25.29 to 25.29
     - 18.91 to 19.51
   * - vss
     - Metal1
     - -25.29 to 25.29
     - -4.75 to -4.15
   * - outp
     - Metal3
     - -16.17 to -15.97
     - 7.93 to 20.41
   * - outn
     - Metal3
     - 15.97 to 16.17
     - 7.93 to 20.41
   * - ctrl
     - TopMetal1
     - -5.155 to 5.155
     - 25.97 to 27.97
   * - vcm
     - Metal4
     - -25.29 to 25.29
     - -0.75 to -0.45
   * - ibias
     - Metal3
     - -4.34 to -4.14
     - -4.895 to -0.435
   * - p1, p1b
     - Metal4
     - -25.29 to 25.29
     - -1.35 to -1.05, -1.95 to -1.65
   * - p2, p2b
     - Metal4
     - -25.29 to 25.29
     - -2.55 to -2.25, -3.15 to -2.85
   * - vbcm
     - Metal4
     - -25.29 to 25.29
     - -3.75 to -3.45
   * - csop, cson
     - Metal3
     - -20.38 to -20.18, 20.18 to 20.38
     - 8.53 to 20.41
   * - cscp, cscn
     - Metal3
     - -16.67 to -16.47, 16.47 to 16.67
     - 0.15 to 20.41

The ctrl-side plate track runs beside the output track rather than beside a clock track. A first placement next to the p2b track coupled 3.0 fF from each ctrl-side plate to p2b, which injects charge into the loop at every phase-2 edge.

4. Results
==========

4.1 Sign-off and extraction
---------------------------

``signoff run`` with a scratch configuration that includes signoff/integrator.limits.toml and lists cmfb, run with ``--only drc,lvs,pex``, passes the kit's DRC deck, matches the schematic in LVS (28 devices and 11 ports, with sizes) and extracts 202 fF of wiring capacitance. The ring check passes on cmfb and the centroid check on both replica pairs (tests/cmfb.test).

The capacitances per side below are taken from that extracted netlist, as the cap_cmim model value plus the wiring between the two plate nets. The p and n sides agree to within 0.001 fF.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - tt
     - ss (cap wcs)
     - ff (cap bcs)
   * - Cc (outp to ctrl)
     - 152.7 fF
     - 167.7 fF
     - 137.7 fF
   * - Cs (csop to cscp)
     - 76.7 fF
     - 84.1 fF
     - 69.2 fF
   * - Cc + Cs per side
     - 229.3 fF
     - 251.8 fF
     - 206.9 fF

The wiring capacitance from ctrl to each other net in the same netlist is listed below. It adds up to 18.3 fF. Device capacitances (the overlap of the phase-2 switch and its dummies) are part of the transistor models and are not included.

.. list-table::
   :header-rows: 1

   * - Net
     - Capacitance to ctrl
   * - vss
     - 5.81 fF
   * - cscp, cscn
     - 4.02 fF each
   * - outp, outn
     - 1.06 fF each, besides Cc
   * - p2b
     - 0.97 fF
   * - p2
     - 0.57 fF
   * - vdd
     - 0.37 fF
   * - csop, cson
     - 0.10 fF each
   * - pg (replica PMOS gate)
     - 0.09 fF
   * - p1b, p1, vbcm
     - 0.07 fF, 0.02 fF, 0.004 fF

4.2 Replica bias
----------------

benches/cmfb_bias.tcl runs the extracted CMFB with the OTA's schematic netlist (build/netlist/ota.spice) at one corner. The clocks are frozen in phase 1, so vbcm is the replica's own output and ctrl sees only Cc and the open phase-2 switch. A bench servo on ctrl, through a 1 GH inductor, holds the OTA's output common mode at vcm = vdd/2, and a second servo on the OTA inputs holds the differential output at zero. The bench prints vbcm_v, ctrl_v, cm_offset_mv = 1000 (vbcm - ctrl), the held output common mode outcm_v and the replica's supply current replica_ua. It fails when the servo leaves the output common mode more than 1 mV from vcm. The figures at tt, ss and ff below come from ``signoff sim CONFIG cmfb_bias --corner tt`` (and ss, ff) on the extracted netlist, with a scratch configuration holding the bench and the row cmfb_cm_offset (at least -50 mV, at most 50 mV). Those at ss_cold (ss, 1.08 V, -40 C) come from ``signoff run signoff/integrator.toml`` at the commit that adds that column.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
   * - vbcm
     - 0.4263 V
     - 0.4519 V
     - 0.4031 V
     - 0.4732 V
   * - ctrl at vcm
     - 0.4320 V
     - 0.4770 V
     - 0.3922 V
     - 0.4794 V
   * - Common-mode offset vbcm - ctrl
     - -5.7 mV
     - -25.1 mV
     - +10.9 mV
     - -6.2 mV
   * - Output common mode held
     - 0.59994 V
     - 0.54009 V
     - 0.65980 V
     - 0.54010 V
   * - Replica supply current
     - 47.1 uA
     - 43.5 uA
     - 51.6 uA
     - 42.2 uA

The offset moves by 36 mV from ss to ff. A schematic run with an ideal 25 uA source feeding XR4 in place of the mirror gave -1.2 mV, -9.1 mV and +6.0 mV, so most of the spread comes from the mirror current. That current rises with vdd through the drain voltage of XR1, which is 0.56 V at ss and 0.84 V at ff against 0.37 V and 0.33 V on XB1. PMOS pairs of 1 um and 2 um length did not narrow the spread in the same runs. With the offsets above the output common mode settles about 25 mV above vcm at ss, which is outside the 10 mV window that the integrator's start-up and fit benches allow (rivetcells architecture, sections 2.4 and 6.3).

4.3 Switches
------------

The switches were sized from a DC sweep of the schematic devices at each corner, outside signoff. The transmission gate is at its worst near mid-rail, with 678 ohm at tt (0.68 V), 1869 ohm at ss (0.58 V) and 331 ohm at ff (0.79 V). At ss the NMOS switch gives 849 ohm at vbcm and 1128 ohm at ctrl. With Cs at ss (83.1 fF, cap wcs) this is 0.156 ns for the transmission gate and 0.094 ns for the NMOS switch, against 0.2 ns.

4.4 Not built yet
-----------------

The CMFB loop probe (design review cases R1 and R7), the clocked start-up bench and the fault that reverses the control polarity need the integrator around the CMFB and are not built yet. As a first check of the loop sign, the bench's deck was run once as a transient at tt on the schematic netlists, clocked at 50 MHz for 1.5 us with the servos open at that rate (not kept as a bench). The output common mode settled 7.2 mV above vcm, was pulled down by a 5 uA, 10 ns current pulse into ctrl, and was back at 7.5 mV above vcm 1.1 us after the pulse. No Monte Carlo run of the replica was made.
