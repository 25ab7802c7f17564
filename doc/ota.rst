===
OTA
===

1. Design
=========

The OTA is the fully differential two-stage Miller amplifier of the input integrator. Its first stage is a folded cascode with a PMOS input pair, and its second stage is a PMOS common source with NMOS current-source loads. The first stage was planned as a PMOS-input telescopic cascode. With the kit's PSP models that stack needs about 1.1 V above the first-stage output, so at ss (1.08 V, 85 C) the tail sat about 90 mV inside triode, and no choice of input common mode or cascode bias gave every device 50 mV above Vdsat. The folded cascode is the alternative that the integrator plan names, and its review is kept in the design review table.

The input pair XIP/XIN works at an input common mode (vcmi) of 0.25 V and is fed by the tail XT. Its drain currents fold into the NMOS sinks XKP/XKN. The NMOS cascodes XNCP/XNCN and the PMOS cascodes XPCP/XPCN meet at the first-stage outputs o1p and o1n, and the PMOS cascode sources XPSP/XPSN complete the branch. The second stage X2P/X2N drives the outputs against the NMOS loads X3P/X3N, whose gates are the pin ctrl. The switched-capacitor CMFB of the integrator drives ctrl. A rising output common mode raises ctrl and the loads then sink more current, so that loop has one inversion.

The first-stage outputs have their own continuous-time common-mode loop. The PMOS sense devices XSP/XSN are scaled replicas of the second-stage devices, with their gates on o1p and o1n. Their current is mirrored by XMA and XMB (1:4) into the PMOS diode XMP, whose gate vcm1 drives the cascode sources. The first-stage output common mode therefore settles where the second stage carries its design current, about 720 uA per side. The diode XMP runs at four times the sense current because the pole at vcm1 otherwise lay near the loop's crossover and left about 34 degrees of margin.

Each side is compensated by a cap_cmim of 17 um by 17 um (XCCP, XCCN) in series with an rppd of 1 um by 5 um (XRZP, XRZN). The bias is derived from a 20 uA current into pin ibias.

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
