==========
Primitives
==========

1. Design
=========

The rivetcells primitives are Tcl procedures of the Magic package in lib/rivetcells. Each places devices with the kit's own Magic generators, one cell per device size, and adds its own straps, dummies, taps and wiring. A primitive returns its bounding box and the metal shapes of every terminal, so that a parent cell can route to it. Every primitive below has one test cell, which signoff/primitives.toml holds to the kit's DRC deck, to LVS with sizes and to extraction. The three sizes per primitive and the interdigitated pair are not built yet and stand on the pending list.

The common-centroid units carry instance names of the form GROUP_INDEX (for example C1P_0, A_2 or AC_7 for a cascode, and DUMMY_5 for a dummy). The centroid check (check/centroid.tcl) groups the units by that prefix and weighs each unit by its device layers (gate, MIM or resistor body) as placed. Groups whose device boxes overlap form one array, and the check fails when two group centroids of one array lie more than one database unit (5 nm) apart. Groups whose every unit is moved clear of the others form an array of their own and pass, which is a listed miss of the check. The ring check (check/ring.tcl) fails unless the tap diffusion and the Metal1 of every guard ring each form one closed loop around the devices inside. Both run on the built cells in tests/check_cells.test.

2. Cells
========

The test cells and their pins are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Primitive
     - Pins
     - Devices
   * - prim_diffpair
     - common-centroid differential pair (ABBA with dummies) in an n-well ring
     - DA DB GA GB S B
     - 2 x sg13_lv_pmos 8 um / 0.5 um, 4 fingers
   * - prim_cmirror
     - NMOS cascode mirror 1:1 in a substrate ring
     - IN OUT VB VSS
     - 4 x sg13_lv_nmos 4 um / 1 um, 4 fingers
   * - prim_psubring
     - substrate guard ring around one device
     - D G S B
     - sg13_lv_nmos 2 um / 0.5 um, 2 fingers
   * - prim_nwring
     - n-well guard ring around one device
     - D G S B
     - sg13_lv_pmos 2 um / 0.5 um, 2 fingers
   * - prim_capres
     - Miller branch, cap_cmim in series with rppd
     - A B
     - cap_cmim 10 um x 10 um, rppd 1 um x 4 um
   * - prim_tgate
     - transmission-gate switch
     - a b clk clkb vdd vss
     - sg13_lv_nmos 100 um / 0.13 um (20 fingers), sg13_lv_pmos 160 um / 0.13 um (32 fingers)
   * - prim_nswitch
     - NMOS switch with half-size dummies on clkb
     - a b clk clkb vss
     - sg13_lv_nmos 40 um / 0.13 um (8 fingers), 2 dummies of 4 fingers
   * - caparray
     - the integrator's C1/C2 array, 8 x 8 units of which 28 are dummies
     - sump sumn c1p c1n c2p c2n vss
     - 64 x cap_cmim 10 um x 10 um, each its own instance

3. Capacitor array
==================

The integrator's array holds C1P and C1N of 6 units each and C2P and C2N of 12 units each in a 6 x 6 block, surrounded by a ring of 28 dummies on vss. Every group is placed in pairs mirrored through the array centre, so all four centroids fall on the centre. The top plates connect to the summing nodes only (C1P and C2P to sump, C1N and C2N to sumn) and the bottom plates to c1p, c1n, c2p and c2n. Every unit sits in its own cell of a vss TopMetal1 mesh, because two top plates side by side at the unit pitch couple about 0.29 fF in extraction without it. The array measures 118.65 um by 118.65 um.

The placement is shown below, with D for a dummy. sump leaves on the left edge and sumn on the right edge.

.. code-block:: text

   D  D   D   D   D   D   D   D
   D  1N  2N  2N  1N  2N  2N  D
   D  2N  2P  2P  2P  1P  1N  D
   D  2P  1P  2P  1P  2P  2N  D
   D  2N  2P  1P  2P  1P  2P  D
   D  1N  1P  2P  2P  2P  2N  D
   D  2N  2N  1N  2N  2N  1N  D
   D  D   D   D   D   D   D   D

The kit's mismatch model draws one value per cap_cmim instance with a sigma of 0.1 % for a 10 um x 10 um unit. C2/C1 of 12 and 6 units therefore spreads by 0.1 % x sqrt(1/6 + 1/12) = 0.050 %, and the global capacitance corner cancels in the ratio. tests/caparray_count.test extracts the array and fails on an instance with m above 1, on a merged unit, or on a group count other than 6/12/6/12, because LVS sums parallel units and cannot see either fault.

4. Switch sizing
================

The switches are sized so that the two switches in the phase-2 path add at most about 0.25 ns to the charge transfer of C1 (0.91 pF) at ss, well below the OTA loop's settling time constant of about 1.2 ns at ss. benches/switch_size.tcl sweeps the on-resistance over the input range at every corner and picks the fewest fingers of 5 um by 0.13 um that meet 95 % of each limit. The transmission gate must stay under 150 ohm from 0.1 V to vdd - 0.1 V, and its worst point lies near mid-rail, where both devices are barely on at ss. The NMOS top-plate switch works near vcmi (0.25 V) and must stay under 124 ohm from 0.15 V to 0.4 V, so that both switches at their limits still give 0.25 ns. Its dummies take back most of the channel charge at turn-off.

5. Results
==========

The figures below come from ``signoff run signoff/primitives.toml`` at commit 7dbca41, which ended in SIGNOFF PASS. Every cell passed the kit's DRC deck, LVS with sizes and extraction, and all three planted faults (c2_open_via, centroid_move, ring_cut) were caught. The benches ran on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - capacitor_ratio (C2/C1 against 2, worse side)
     - at most 0.1 %
     - 0.00037 %
     - 0.00034 %
     - 0.00041 %
   * - mirror_ratio (Iout/Iin at vdd/2, 10 uA)
     - at most 1.0 %
     - 0.556 %
     - 0.428 %
     - 0.686 %
   * - tgate_ron (0.1 V to vdd - 0.1 V)
     - at most 150 ohm
     - 48.6 ohm
     - 140.0 ohm
     - 23.0 ohm
   * - nswitch_ron (0.15 V to 0.4 V)
     - at most 124 ohm
     - 42.6 ohm
     - 100.4 ohm
     - 24.7 ohm

The 40-sample mismatch run at tt gives a sigma of 100 C2P/(2 C1P) of 0.0462 % and of 100 C2N/(2 C1N) of 0.0496 %, inside the band of 0.0375 % to 0.0625 % around the expected 0.050 %. The extracted capacitances at tt are 914.3 fF (C1P), 1828.7 fF (C2P), 914.5 fF (C1N) and 1829.0 fF (C2N). In the same extraction, the summing nodes couple 0.011 fF to 0.022 fF to the other side's bottom plates, below the 0.1 fF that the shielding rule allows. The array has no substrate tap of its own, so its substrate node is left untied until the integrator places it.

The charge that the NMOS switch injects onto 0.91 pF at turn-off is 0.51 fC at tt, 0.02 fC at ss and 1.37 fC at ff with its dummies. The transmission gate injects 15 fC to 19 fC at its worst input, which bottom-plate sampling keeps off the integrated charge. Its off-state capacitance from a to b is 68 fF after extraction, a feedthrough path that the integrator must allow for.
