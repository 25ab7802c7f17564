===============
Clock generator
===============

1. Design
=========

The clock generator derives the switch phases of the input integrator from one 50 % clock on pin clk, and decodes the feedback code on dacp and dacn into the gates of the reference switches. Phase 1 follows clk high and phase 2 follows clk low. Every phase has a main and an early gate, each with its complement, and the early gate of a phase falls first, so that the top-plate switches open before the bottom-plate switches. Buffered copies of the main phases leave on phi1 and phi2 for the quantizer. The phases are those of rivetcells architecture, section 2.5, and the code table that of section 2.1.

The phases come from two NOR gates, NS1 and NS2, each enabled by one sense of the clock (ckb and ck from the input inverters ICKB and ICK) and by the feedback of the other phase. The NOR output of a phase drives the early pair through two inverters (IS, IE) and the drivers DE and DEB. A narrow, long-channel delay inverter (ID1, ID2) then sets the early lead, and the main pair follows three stages later. Each phase feeds back from the last of its gates to turn off. phi1 is driven from p1b, which switches a stage after p1, and phi2 from p2b, which follows the decoded gates as described below. Each copy passes through two delay inverters (IF1A, IF1B and IF2A, IF2B) to the NOR gate of the other phase, so the next phase waits for the old one to end and the delay inverters set the non-overlap.

In phase 2 the main gates are the three decoded gates rp, rm and r0. Each is a NOR2 (NRP, NRM, NR0) of the delayed phase e2d, which is low in phase 2, and a select line, followed by its own pre-driver and driver pair. The select lines come from static logic (IDP, IDN, NSP, NSM, NS0 and three inverters) and only one of them is low for any code, as listed below. While e2d is high no decoded gate can rise, so a code that changes in phase 1 cannot reach the switches. The state 11 never comes from a working quantizer, and it selects r0 so that the references are never shorted.

.. list-table::
   :header-rows: 1

   * - dacp
     - dacn
     - Code
     - Gate high in phase 2
   * - 0
     - 0
     - 0
     - r0
   * - 1
     - 0
     - +1
     - rp
   * - 0
     - 1
     - -1
     - rm
   * - 1
     - 1
     - 0
     - r0

The gate p2 of the CMFB phase-2 switches is a NAND3 (NP2) of rpb, rmb and r0b. It rises once a decoded gate has closed and falls only after the decoded complement has risen again, so p2, p2b and phi2 always turn off after the decoded gates.

The gates are built from 1 um NMOS and 2 um PMOS fingers at 0.13 um, and the drivers of the transmission-gate loads have 4 to 6 fingers. The sizes are kept in cells/clkgen/sizes.tcl, which the schematic (cells/clkgen/clkgen.sch, through the cell's xschemrc) and the layout script (cells/clkgen/layout.tcl) both read.

2. Pins
=======

The clock generator has the pins below, in the order of its subcircuit. The loads are those that the sizes and the figures of section 4 assume, each with about 20 fF of wiring. A transmission gate (TG) is an sg13_lv_nmos of 100 um / 0.13 um on the gate and an sg13_lv_pmos of 160 um / 0.13 um on its complement. An NMOS switch (NSW) is an sg13_lv_nmos of 40 um / 0.13 um on the gate with two dummies of 20 um / 0.13 um on the complement. The integrator's top-plate switches are smaller (5 um on p1e and 10 um on p2e), so these loads are heavier than the block's. The CMFB switches of one phase are taken as 10 um of NMOS gate on the gate and 20 um of PMOS gate on the complement.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Load
   * - vdd, vss
     - supply
     - 1.2 V supply and ground, vss also the guard ring
     -
   * - clk
     - input
     - 50 % clock, phase 1 while high
     -
   * - dacp, dacn
     - input
     - feedback code, set up before phase 2 and held until phase 2 is off
     -
   * - p1, p1b
     - output
     - phase 1, input switches and CMFB phase-1 switches
     - 2 TG and the CMFB switches
   * - p1e, p1eb
     - output
     - early phase 1, top-plate switches to vcmi
     - 2 NSW
   * - p2, p2b
     - output
     - phase 2, CMFB phase-2 switches
     - the CMFB switches
   * - p2e, p2eb
     - output
     - early phase 2, top-plate switches to the summing nodes
     - 2 NSW
   * - rp, rpb
     - output
     - phase 2 with code +1, reference switches
     - 2 TG
   * - rm, rmb
     - output
     - phase 2 with code -1, reference switches
     - 2 TG
   * - r0, r0b
     - output
     - phase 2 with code 0, switches to vcm
     - 2 TG
   * - phi1, phi2
     - output
     - buffered main phases for the quantizer
     - 50 fF

3. Layout
=========

The layout is drawn by cells/clkgen/layout.tcl with the gate rows of the rivetcells library (lib/rivetcells/logic.tcl) and measures 32.06 um by 26.34 um (844 um2). The bounding box runs from (-3.745, -2.030) to (28.315, 24.310) um. Four rows of gates alternate between NMOS and PMOS at the bottom, so that neighbouring rows share their tap strips. From the bottom, the rows hold the code decoder with the rp chain, the rm and r0 chains, the clock input with phase 2, and phase 1. A substrate guard ring on vss surrounds the cell. Every net is routed on Metal3 drops from the gate pins to Metal4 tracks over its row, and rows are joined by Metal5.

Every port is labelled on metal in the top cell. The outputs leave on the right edge and the inputs on the left edge, each on Metal4 0.2 um wide. Their centres are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - x (um)
     - y (um)
   * - dacp, dacn
     - Metal4
     - -3.37
     - -0.10, 0.31
   * - clk
     - Metal4
     - -3.37
     - 11.44
   * - rpb, rp
     - Metal4
     - 27.94
     - -0.10, 1.13
   * - rmb, r0b, r0, rm
     - Metal4
     - 27.94
     - 5.67, 6.08, 6.90, 7.31
   * - p2b, phi2, p2e, p2eb, p2
     - Metal4
     - 27.94
     - 11.44, 11.85, 12.67, 13.08, 13.49
   * - phi1, p1eb, p1e, p1b, p1
     - Metal4
     - 27.94
     - 17.62, 18.03, 18.44, 18.85, 19.26
   * - vdd
     - Metal2
     - -1.00
     - 5.22 to 17.06
   * - vss
     - Metal1
     - -1.95 to 26.52
     - -1.85

4. Results
==========

4.1 Sign-off
------------

The figures below come from ``signoff run signoff/integrator.toml`` at the commit that adds this text, on the netlist that signoff extracted from the layout (Magic, wiring capacitance), at the four corners of the specification. The kit's DRC deck, LVS with sizes and extraction pass on the cell. Non-overlap, early lead and edges are the same at 50 MHz and 100 MHz, so they are given once.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
   * - Least non-overlap
     - 0.387 ns
     - 0.615 ns
     - 0.255 ns
     - 0.588 ns
   * - Greatest non-overlap
     - 0.400 ns
     - 0.638 ns
     - 0.263 ns
     - 0.612 ns
   * - Least early lead
     - 0.233 ns
     - 0.353 ns
     - 0.163 ns
     - 0.326 ns
   * - Slowest 10-90 % edge
     - 0.250 ns
     - 0.353 ns
     - 0.178 ns
     - 0.332 ns
   * - Supply current at 50 MHz
     - 0.148 mA
     - 0.127 mA
     - 0.171 mA
     - 0.127 mA
   * - Supply current at 100 MHz
     - 0.296 mA
     - 0.254 mA
     - 0.343 mA
     - 0.254 mA
   * - Decoder faults at 50 MHz and 100 MHz
     - 0
     - 0
     - 0
     - 0

The least non-overlap at every corner lies between phi1 turning off and p2e turning on. Most of the supply current charges the switch gates. With every external load removed, the extracted cell draws 0.042 mA at tt and 50 MHz, and with only the 20 fF wiring loads it draws 0.057 mA.

At 50 MHz the decoded gates of phase 2 rise 2.25 ns after clk falls at ss_cold, 2.37 ns at ss and 1.50 ns at tt, so the generator takes no more of phase 2 at the cold corner than at the hot one.

4.2 Edges at ss
---------------

The 10-90 % edge times of every output at ss, 50 MHz, from the same run, are listed below. The slowest edges are those of the early pairs, whose drivers have two fingers.

.. list-table::
   :header-rows: 1

   * - Output
     - Rise
     - Fall
   * - p1e, p1eb
     - 0.349 ns, 0.353 ns
     - 0.310 ns, 0.316 ns
   * - p1, p1b
     - 0.296 ns, 0.306 ns
     - 0.279 ns, 0.351 ns
   * - p2e, p2eb
     - 0.342 ns, 0.342 ns
     - 0.306 ns, 0.308 ns
   * - p2, p2b
     - 0.329 ns, 0.178 ns
     - 0.256 ns, 0.309 ns
   * - rp, rpb
     - 0.279 ns, 0.277 ns
     - 0.262 ns, 0.318 ns
   * - rm, rmb
     - 0.283 ns, 0.280 ns
     - 0.266 ns, 0.321 ns
   * - r0, r0b
     - 0.283 ns, 0.288 ns
     - 0.266 ns, 0.331 ns
   * - phi1, phi2
     - 0.230 ns, 0.215 ns
     - 0.206 ns, 0.174 ns

5. Verification
===============

benches/clkgen.tcl runs the cell in ngspice with every output loaded by the MOS devices of section 2, their channels tied to vdd/2 (transmission gates and CMFB switches) or 0.25 V (NMOS switches), and the wiring and phi loads as capacitors. The PMOS loads on p1b and r0b have their bodies on vdd/2, as the integrator's input and code-0 gates have their n-wells on vcm. The clock has 50 ps edges. The run starts in phase 2 with code 00 and then takes the codes 10, 01, 11 and 00, each set a quarter period after a clock rise, in the middle of phase 1. The bench measures from the first clock fall to half a period after the last rise.

A gate pair turns off when the later of the gate and its complement crosses vdd/2, and turns on when the earlier one does. The non-overlap at a clock edge is the first gate of the new phase turning on less the last gate of the old phase turning off, with phi1 and phi2 counted as gates of their phases. The early lead is the first main gate starting to turn off less the last early gate done turning off. A decoder fault is a sampled instant at which two decoded gates are asserted, or one together with a phase-1 gate, or a phase 2 at whose middle the asserted decoded gate is not the one that the code selects. A pair is asserted when its gate is above vdd/2 or its complement below it. The bench prints nonoverlap_min_ns, nonoverlap_max_ns, early_lead_min_ns, edge_max_ns, idd_ma (the mean over the four measured periods) and decode_faults. It fails when a gate does not switch, switches twice in one edge or switches only one half of its pair, and when its reading of one crossing differs from ngspice's own measurement by more than 1 ps.

The rows of signoff/integrator.toml that hold the cell are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - clkgen_nonoverlap
     - nonoverlap_min_ns
     - at least 0.1 ns
     - every corner
   * - clkgen_nonoverlap_tt_min
     - nonoverlap_min_ns
     - at least 0.3 ns
     - tt
   * - clkgen_nonoverlap_tt_max
     - nonoverlap_max_ns
     - at most 0.5 ns
     - tt
   * - clkgen_early_lead
     - early_lead_min_ns
     - at least 0.1 ns
     - every corner
   * - clkgen_edge
     - edge_max_ns
     - at most 0.4 ns
     - every corner
   * - clkgen_supply_current
     - idd_ma
     - at most 0.15 mA
     - tt
   * - clkgen_decode
     - decode_faults
     - at most 0
     - every corner
   * - clkgen_nonoverlap_100mhz, clkgen_early_lead_100mhz, clkgen_decode_100mhz
     - as above
     - as above
     - every corner at 100 MHz

The planted fault tests/faults/decode_11.patch connects the second input of NSP to selm in place of dacn, so that the code 11 selects rp. In the same run it fails clkgen_decode with one decoder fault at every corner.

tests/clkgen.test covers the measurement procedures on synthetic waveforms. It also runs the bench on behavioural stand-ins whose edges are placed by hand: the correct one must read a non-overlap of 0.35 ns and 0.40 ns, an early lead of 0.28 ns, a slowest edge of 0.40 ns and 0.1 mA, and stand-ins with the code 11 read as +1, with overlapping phases, with a gate exchanged for its complement and without a pin must show the fault or fail.

The ring check of the project (check/run.tcl ring) finds the guard ring of the cell closed, but it takes every tap strip between the rows for a ring and reports it as open, so the check does not pass on this cell.
