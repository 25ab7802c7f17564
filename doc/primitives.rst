==========
Primitives
==========

1. Design
=========

The rivetcells primitives are Tcl procedures of the Magic package in lib/rivetcells. Each places devices with the kit's own Magic generators, one cell per device size, and adds its own straps, dummies, taps and wiring. A primitive returns its bounding box and the metal shapes of every terminal, so that a parent cell can route to it. Every primitive is built as a test cell at three sizes, which signoff/primitives.toml holds to the kit's DRC deck, to LVS with sizes and to extraction. The middle size carries the bare name and the others end in _s and _l. The kit's KLayout LVS deck runs on every size as well (section 7).

The common-centroid units carry instance names of the form GROUP_INDEX (for example C1P_0, A_2 or AC_7 for a cascode, and DUMMY_5 for a dummy). The centroid check (check/centroid.tcl) groups the units by that prefix and weighs each unit by its device layers (gate, MIM or resistor body) as placed. Groups whose device boxes overlap form one array, and the check fails when two group centroids of one array lie more than one database unit (5 nm) apart. Groups whose every unit is moved clear of the others form an array of their own and pass, which is a listed miss of the check. The ring check (check/ring.tcl) fails unless the tap diffusion and the Metal1 of every guard ring each form one closed loop around the devices inside. Both run on the built cells in tests/check_cells.test, the centroid check on every common-centroid size and the ring check on every cell with a guard ring.

2. Cells
========

The primitives and the pins of their test cells are listed below.

.. list-table::
   :header-rows: 1

   * - Primitive
     - Cells
     - Pins
     - Sizes differ in
   * - common-centroid differential pair (ABBA with dummies), PMOS in an n-well ring
     - prim_diffpair_s, prim_diffpair, prim_diffpair_l
     - DA DB GA GB S B
     - fingers per device
   * - interdigitated differential pair (ABAB with dummies), PMOS in an n-well ring
     - prim_idpair_s, prim_idpair, prim_idpair_l
     - DA DB GA GB S B
     - fingers per device
   * - NMOS cascode mirror in a substrate ring
     - prim_cmirror_s, prim_cmirror, prim_cmirror_l
     - IN OUT VB VSS
     - ratio and finger count
   * - unit-capacitor array with a dummy ring (the integrator's C1/C2 topology)
     - caparray_s, caparray, caparray_l
     - sump sumn t1p t1n c1p c1n c2p c2n vss
     - array dimension
   * - transmission-gate switch
     - prim_tgate_s, prim_tgate, prim_tgate_l
     - a b clk clkb vdd vss
     - width
   * - substrate guard ring around one NMOS
     - prim_psubring_s, prim_psubring, prim_psubring_l
     - D G S B
     - enclosed area
   * - n-well guard ring around one PMOS
     - prim_nwring_s, prim_nwring, prim_nwring_l
     - D G S B
     - enclosed area
   * - NMOS switch with half-size dummies on clkb
     - prim_nswitch
     - a b clk clkb vss
     - one size
   * - Miller branch, cap_cmim in series with rppd
     - prim_capres
     - A B
     - one size

The integrator places prim_tgate and caparray, the middle sizes of their primitives, which were not changed. Its top-plate switches are smaller NMOS switches of the same kind, prim_nswitch_s (5 um) and prim_nswitch_m (10 um), which sign off with the integrator (doc/integrator.rst). Each test cell has a SPICE netlist as its schematic (cells/NAME/NAME.spice), with one instance per device and one per capacitor unit.

3. Sizes
========

The devices of every size are listed below, with the bounding box of the built cell. The differential pairs use 2 um by 0.5 um PMOS fingers, the mirrors 1 um by 1 um NMOS fingers and the switches 5 um by 0.13 um fingers. A unit of a pair or a mirror is one instance in its row, and each device is made of one or more units.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Bounding box (um)
   * - prim_diffpair_s
     - 2 x sg13_lv_pmos 4 um / 0.5 um, 2 fingers (units of 1 finger, A B B A)
     - 12.88 x 7.16
   * - prim_diffpair
     - 2 x sg13_lv_pmos 8 um / 0.5 um, 4 fingers (units of 2 fingers, A B B A)
     - 16.40 x 7.16
   * - prim_diffpair_l
     - 2 x sg13_lv_pmos 16 um / 0.5 um, 8 fingers (units of 4 fingers, A B B A)
     - 23.44 x 7.16
   * - prim_idpair_s
     - 2 x sg13_lv_pmos 4 um / 0.5 um, 2 fingers (units of 1 finger, A B A B)
     - 12.88 x 7.16
   * - prim_idpair
     - 2 x sg13_lv_pmos 8 um / 0.5 um, 4 fingers (units of 2 fingers, A B A B)
     - 16.40 x 7.16
   * - prim_idpair_l
     - 2 x sg13_lv_pmos 16 um / 0.5 um, 8 fingers (units of 4 fingers, A B A B)
     - 23.44 x 7.16
   * - prim_cmirror_s
     - 2:1, input 4 um / 1 um (4 fingers), output 2 um / 1 um (2 fingers), A B A
     - 17.32 x 7.72
   * - prim_cmirror
     - 1:1, input and output 4 um / 1 um (4 fingers), A B B A
     - 20.78 x 7.72
   * - prim_cmirror_l
     - 1:2, input 4 um / 1 um (4 fingers), output 8 um / 1 um (8 fingers), B A B B A B
     - 27.70 x 7.72
   * - caparray_s
     - 3 x 4 units in a 5 x 6 grid, C1 2 and C2 4 units per side, 18 dummies
     - 100.30 x 83.90
   * - caparray
     - 6 x 6 units in an 8 x 8 grid, C1 6 and C2 12 units per side, 28 dummies
     - 133.10 x 133.10
   * - caparray_l
     - 8 x 9 units in a 10 x 11 grid, C1 12 and C2 24 units per side, 38 dummies
     - 182.30 x 165.90
   * - prim_tgate_s
     - sg13_lv_nmos 50 um (10 fingers), sg13_lv_pmos 80 um (16 fingers)
     - 11.16 x 16.97
   * - prim_tgate
     - sg13_lv_nmos 100 um (20 fingers), sg13_lv_pmos 160 um (32 fingers)
     - 19.32 x 16.97
   * - prim_tgate_l
     - sg13_lv_nmos 200 um (40 fingers), sg13_lv_pmos 320 um (64 fingers)
     - 35.64 x 16.97
   * - prim_psubring_s
     - sg13_lv_nmos 1 um / 0.5 um, 1 finger, 6.4 um2 inside the tap
     - 2.84 x 3.44
   * - prim_psubring
     - sg13_lv_nmos 2 um / 0.5 um, 2 fingers, 8.9 um2 inside the tap
     - 3.72 x 3.44
   * - prim_psubring_l
     - sg13_lv_nmos 16 um / 0.5 um, 4 fingers, 28.5 um2 inside the tap
     - 5.48 x 6.44
   * - prim_nwring_s
     - sg13_lv_pmos 1 um / 0.5 um, 1 finger, 8.9 um2 inside the tap
     - 4.08 x 4.06
   * - prim_nwring
     - sg13_lv_pmos 2 um / 0.5 um, 2 fingers, 11.6 um2 inside the tap
     - 4.96 x 4.06
   * - prim_nwring_l
     - sg13_lv_pmos 16 um / 0.5 um, 4 fingers, 33.7 um2 inside the tap
     - 6.72 x 7.06
   * - prim_nswitch
     - sg13_lv_nmos 40 um / 0.13 um (8 fingers), 2 dummies of 4 fingers
     - 12.32 x 9.98
   * - prim_capres
     - cap_cmim 10 um x 10 um, rppd 1 um x 4 um
     - 14.40 x 11.20

4. Capacitor array
==================

The integrator's array holds C1P and C1N of 6 units each and C2P and C2N of 12 units each in a 6 x 6 block, surrounded by a ring of 28 dummies on vss. Each group has a top-plate net of its own, so that the integrator can switch the C1 top plates between vcmi and the summing node. The plate nets are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Top plate
     - Bottom plate
     - Side
   * - C1P
     - t1p
     - c1p
     - p
   * - C2P
     - sump
     - c2p
     - p
   * - C1N
     - t1n
     - c1n
     - n
   * - C2N
     - sumn
     - c2n
     - n

The placement is given to the generator as a map and is shown below, with D for a dummy. The p groups sit in pairs mirrored through the centre of the block. The n groups are not mirrored, but every n centroid still falls exactly on the centre, which the generator checks for every group before it draws anything.

.. code-block:: text

   D  D   D   D   D   D   D   D
   D  2N  2N  2N  2P  2N  1N  D
   D  2N  2P  1P  2P  1P  2N  D
   D  1N  2P  2P  2P  1P  1N  D
   D  1N  1P  2P  2P  2P  2N  D
   D  1N  1P  2P  1P  2P  1N  D
   D  2N  2N  2P  2N  2N  2N  D
   D  D   D   D   D   D   D   D

Every unit sits in its own cell of a vss TopMetal1 mesh, because two top plates side by side couple about 0.29 fF in extraction without it. Four top-plate nets cannot be joined on TopMetal2 alone without crossings, so the top plates are routed on three TopMetal2 tracks per cell and direction (the cell's centre line and 4.2 um either side of it) by a negotiated-congestion router in the generator. The router keeps to the rules below.

- A unit's centre track carries only its own net. t1p may run over C2P units and t1n over C2N units, because their coupling to c2p and c2n is not held down, but no other net runs over a unit that is not its own.
- No lane faces the window of a unit whose bottom net it is kept apart from (sump and sumn from c1p and c1n, t1p from c1n, t1n from c1p).
- The mesh line between two units of different sides carries a TopMetal2 vss shield, tied to the mesh by TopVia2, so lanes of the two sides may face each other across it. On the dummy ring no shield fits, so a lane there keeps off units of the other side. Without a shield between them, lanes of the two sides never take neighbouring track points or two tracks of one cell.
- The mesh line between two dummies of the ring may be replaced by a TopMetal1 wire that carries one net under a lane of another net of the same side. t1n takes three such bridges.

The shield and the bridges set the cell pitch to 16.4 um (mesh 1.9 um wide, windows 2.45 um), so the array measures 133.1 um by 133.1 um.

A strap that leaves a unit crosses the window between its plate and the mesh and adds about 40 aF between the unit's plates. After routing, the generator adds stubs from pads across their own window until every group has the same crossed windows per unit (2 in this array). A stub only points at a dummy or at a unit of the same side whose bottom net its net is not kept apart from. The lanes that run along a unit's own window are not counted, and they leave each C1P unit about 24 aF above a C2P unit in extraction.

The bottom plates reach Metal4 tracks under the mesh, p tracks and n tracks in alternate gaps, and Metal3 trunks under the frame, the p side's on the left and the n side's on the right. The ports are listed below, as built (build/mag/caparray.mag, origin at the centre of the bottom-left dummy). Every port is labelled on its metal in the top cell. The vertical centre line of the array lies at x = 57.4 um.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Rectangle (um)
     - Leaves through
   * - t1p
     - TopMetal2
     - 44.00, -9.15 to 46.00, -7.25
     - bottom edge, left of centre
   * - sump
     - TopMetal2
     - 48.20, -9.15 to 50.20, -7.25
     - bottom edge, left of centre
   * - sumn
     - TopMetal2
     - 76.80, -9.15 to 78.80, -7.25
     - bottom edge, right of centre
   * - t1n
     - TopMetal2
     - 81.00, -9.15 to 83.00, -7.25
     - bottom edge, right of centre
   * - c1p
     - Metal3
     - -8.95, 24.955 to -8.45, 90.845
     - left edge
   * - c2p
     - Metal3
     - -7.95, -9.15 to -7.45, 89.845
     - left edge, down to the bottom edge
   * - c1n
     - Metal3
     - 123.25, 41.355 to 123.75, 107.245
     - right edge
   * - c2n
     - Metal3
     - 122.25, -9.15 to 122.75, 106.245
     - right edge, down to the bottom edge
   * - vss
     - TopMetal1
     - -8.20, -9.15 to 123.00, -7.25
     - bottom frame line

The kit's mismatch model draws one value per cap_cmim instance with a sigma of 0.1 % for a 10 um x 10 um unit. C2/C1 of 12 and 6 units therefore spreads by 0.1 % x sqrt(1/6 + 1/12) = 0.050 %, and the global capacitance corner cancels in the ratio. tests/caparray_count.test extracts the array and fails on an instance with m above 1, on a merged unit, or on a group count other than 6/12/6/12, because LVS sums parallel units and cannot see either fault.

The array bench drives each signal pin in turn while all others sit at AC ground, and reads the capacitance between every two pins. C1P is read between t1p and c1p, C2P between sump and c2p, and likewise on the n side. The coupling figure is the largest capacitance of sump, sumn, t1p or t1n to c1p, to c1n or to a net of the other side, leaving out C1 itself. The bench takes one cell per size and reports the worst size for both figures.

The small and large arrays keep the groups, nets, routing rules and cell pitch of the integrator's array at other dimensions, with C2 twice C1 on each side. Their maps are shown below. Every group is placed in pairs mirrored through the centre of the block. The p side forms the middle of the block and reaches the bottom edge, where sump and t1p leave, and the n side lies around it.

.. code-block:: text

   caparray_s (pins: sump in grid column 2, t1p in 3, sumn and t1n in 4)

   D  D   D   D   D   D
   D  2N  1P  2P  2N  D
   D  1N  2P  2P  1N  D
   D  2N  2P  1P  2N  D
   D  D   D   D   D   D

   caparray_l (pins: t1p and sump in grid column 5, sumn and t1n in 7)

   D  D   D   D   D   D   D   D   D   D   D
   D  2N  1N  2N  2N  2P  2N  1N  2N  2N  D
   D  2N  1P  2P  1P  2P  2P  2P  1P  2N  D
   D  2N  1N  2P  2P  1P  1P  2P  1N  2N  D
   D  2N  1N  1P  2P  2P  2P  2P  1N  2N  D
   D  2N  1N  2P  2P  2P  2P  1P  1N  2N  D
   D  2N  1N  2P  1P  1P  2P  2P  1N  2N  D
   D  2N  1P  2P  2P  2P  1P  2P  1P  2N  D
   D  2N  2N  1N  2N  2P  2N  2N  1N  2N  D
   D  D   D   D   D   D   D   D   D   D   D

In caparray_l the outer columns hold C2N alone, so that sumn joins its units along them and t1n reaches the C1N units of the next column over C2N units. With C1N units in the outer columns the router had to carry t1n under sumn on a bridge of the left dummy ring, and that bridge lies over the Metal4 tracks of c1p and c2p (section 8).

5. Switch sizing
================

The switches are sized so that the two switches in the phase-2 path add at most about 0.25 ns to the charge transfer of C1 (0.91 pF) at ss, well below the OTA loop's settling time constant of about 1.2 ns at ss. benches/switch_size.tcl sweeps the on-resistance over the input range at every corner and picks the fewest fingers of 5 um by 0.13 um that meet 95 % of each limit. The transmission gate must stay under 150 ohm from 0.1 V to vdd - 0.1 V, and its worst point lies near mid-rail, where both devices are barely on at ss. The NMOS top-plate switch works near vcmi (0.25 V) and must stay under 124 ohm from 0.15 V to 0.4 V, so that both switches at their limits still give 0.25 ns. Its dummies take back most of the channel charge at turn-off. The integrator no longer places it: its phase-2 top-plate switch is prim_nswitch_m, a quarter of prim_nswitch, because at 40 um the share of the channel charge that stays on the summing node followed the OTA's output. Its resistance is about four times that of prim_nswitch, outside this budget, and the integrator's fit rows at 50 MHz stand for the settling instead (doc/integrator.rst).

The switch benches hold prim_tgate and prim_nswitch. The small and large transmission gates halve and double both widths, and their on-resistance was not simulated.

At ss, 1.08 V and -40 C both devices of the transmission gate are near threshold at mid-rail, and it reaches 794 ohm with its n-well on vdd (row tgate_ron_cold). The integrator's input and code-0 gates work within 0.25 V of vdd/2 and have their n-wells on vcm, which the bench switch_tgate_mid holds as prim_tgate with its n-well on vdd/2, swept from vdd/2 - 0.25 V to vdd/2 + 0.25 V. Without the PMOS body effect the gate reaches 270 ohm at that corner (stretch row tgate_ron_mid_cold). The 150 ohm limit holds for neither, so tgate_ron_cold stands on the pending list.

6. Results
==========

The figures below come from ``signoff run signoff/primitives.toml`` at the corners tt, ss and ff, at the commit that adds this text, which ended in SIGNOFF PASS. All 23 cells passed the kit's DRC deck, LVS with sizes and extraction, and all three planted faults (c2_open_via, centroid_move, ring_cut) were caught. Since the rows at ss and -40 C were added the run ends in SIGNOFF OPEN, with tgate_ron_cold on the pending list. The benches ran on the extracted netlists. The rows and their worst values over the sizes that each bench measures are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Worst size
   * - capacitor_ratio (C2/C1 against 2, worse side)
     - at most 0.1 %
     - 0.0558 %
     - 0.0508 %
     - 0.0619 %
     - caparray_s, n side
   * - caparray_coupling (largest shielded pair)
     - at most 0.1 fF
     - 0.0500 fF
     - 0.0500 fF
     - 0.0500 fF
     - caparray_s, t1p to sumn
   * - mirror_ratio (Iout/Iin against the drawn ratio, 10 uA in)
     - at most 1.0 %
     - 0.556 %
     - 0.428 %
     - 0.686 %
     - prim_cmirror_s
   * - tgate_ron (0.1 V to vdd - 0.1 V)
     - at most 150 ohm
     - 48.6 ohm
     - 140.0 ohm
     - 23.0 ohm
     - prim_tgate only
   * - nswitch_ron (0.15 V to 0.4 V)
     - at most 124 ohm
     - 42.6 ohm
     - 100.4 ohm
     - 24.7 ohm
     - prim_nswitch only

The rows at ss, 1.08 V and -40 C read as listed below, from ``signoff run signoff/primitives.toml`` at the commit that adds this table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss at -40 C
   * - tgate_ron_cold (0.1 V to vdd - 0.1 V, n-well on vdd)
     - at most 150 ohm
     - 793.6 ohm at 0.56 V, missed
   * - tgate_ron_mid_cold (vdd/2 - 0.25 V to vdd/2 + 0.25 V, n-well on vdd/2), stretch
     - at most 150 ohm
     - 269.8 ohm at 0.53 V

The ratio error of every array size on its worse side is listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt
     - ss
     - ff
     - Worse side
     - Largest shielded pair
   * - caparray_s
     - 0.0558 %
     - 0.0508 %
     - 0.0619 %
     - n
     - t1p to sumn, 0.0500 fF
   * - caparray
     - 0.0155 %
     - 0.0141 %
     - 0.0172 %
     - p
     - sumn to c2p, 0.0284 fF
   * - caparray_l
     - 0.0124 %
     - 0.0113 %
     - 0.0138 %
     - p
     - t1p to c1n, 0.0444 fF

The extracted capacitances at tt are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - C1P
     - C2P
     - C1N
     - C2N
   * - caparray_s
     - 304.81 fF
     - 609.53 fF
     - 304.98 fF
     - 609.62 fF
   * - caparray
     - 914.46 fF
     - 1828.63 fF
     - 914.46 fF
     - 1828.79 fF
   * - caparray_l
     - 1828.85 fF
     - 3657.24 fF
     - 1828.89 fF
     - 3657.43 fF

In caparray_s C1N reads 0.17 fF above C1P, which gives the small array the largest ratio error. The mirror reads the same error at every size (0.556 % at tt), because every size uses the same 1 um by 1 um units at the same current density, so the error is the systematic one of the cascode bias and not a matching error. The input device is 4 um / 1 um in every size and takes 10 uA.

The 40-sample mismatch run at tt holds the integrator's array alone (bench caparray_mc), so that its samples draw the same values as before the other sizes were added. It gives a sigma of 100 C2P/(2 C1P) of 0.0402 % and of 100 C2N/(2 C1N) of 0.0607 %, inside the band of 0.0375 % to 0.0625 % around the expected 0.050 %.

In the integrator's array the pairs between top-plate nets of the two sides read no coupling at all, and every other shielded pair lies between 0.008 fF and 0.022 fF. The same-side couplings that the shielding rule leaves open are larger, mostly where t1p and t1n run over C2 units. They are listed below at tt.

.. list-table::
   :header-rows: 1

   * - Cell
     - t1p to c2p
     - t1n to c2n
   * - caparray_s
     - 0.186 fF
     - 0.231 fF
   * - caparray
     - 0.744 fF
     - 0.302 fF
   * - caparray_l
     - 1.612 fF
     - 0.908 fF

In the integrator's second phase t1p is joined to sump, so this coupling adds to C2 and raises the charge-transfer C2/C1 of caparray by 0.041 % on the p side and 0.017 % on the n side, which the capacitor_ratio row does not see. The arrays have no substrate tap of their own, so their substrate node is left untied until a parent cell places them.

The charge that the NMOS switch injects onto 0.91 pF at turn-off is 0.51 fC at tt, 0.02 fC at ss and 1.37 fC at ff with its dummies. The transmission gate injects 15 fC to 19 fC at its worst input, which bottom-plate sampling keeps off the integrated charge. Its off-state capacitance from a to b is 68 fF after extraction, a feedthrough path that the integrator must allow for.

7. KLayout LVS
==============

Besides signoff's LVS (Magic and netgen), every cell of signoff/primitives.toml is compared by the kit's KLayout LVS deck through its run_lvs.py, which runs under the Python named by PYTHON_EXE (default /opt/eda/bin/python3). check/klvs.tcl writes the GDS of the built cell with Magic into build/klvs/CELL/, generates the schematic netlist for the deck and reads the deck's verdict. With -gds FOLDER it takes FOLDER/CELL.gds instead, for example the GDS that ``signoff extract`` writes into build/extracted. It is run from the project root as shown below.

.. code-block:: text

   tclsh check/klvs.tcl ?-gds FOLDER? ?-out FOLDER? CELL ...

It prints one line per cell and a last line that starts with ``klvs: pass`` or ``klvs: FAIL``. The exit status is 0 only when every cell matched.

The deck reads only M, C, R, Q, L and D cards and turns an X card into an empty subcircuit without a warning, so the schematic netlist (cells/CELL/CELL.spice, or xschem's netlist in build/netlist) is converted to the cards of the kit's xschem lvs_format. The conversion follows the rules below.

- Every X card must call sg13_lv_nmos, sg13_lv_pmos, cap_cmim or rppd with its full count of nodes. Any other card, an unknown parameter, a value that is not a number or a missing w or l fails the run.
- The instance name loses its X and takes the card letter (XMA becomes MMA). The parameters are w, l, ng and m for MOS cards, w, l and m for cap_cmim, and w, l, b and m for rppd, with ng, m and b set to 1, 1 and 0 where the schematic leaves them out.
- The rppd card is written as the kit's lvs_format does, with the nominal resistance of the kit's symbol expression as its value, the body in $SUB and the model as $[rppd]. An rppd written with two nodes takes the symbol's default body, sub!.
- A device whose terminals are all on one net is left out, because the deck removes such devices from the layout side only. These dummies stay covered by signoff's LVS. A schematic that leaves no device to compare fails.

run_lvs.py exits with status 0 on a mismatch as well, so the verdict is read from the deck's layout log. A run passes only when that log holds the line ``Congratulations! Netlists match.`` and no ``Netlists don't match``. A missing GDS, log, schematic or tool fails. The probe recorded in the rivetcells architecture, section 3, found that the deck compares MOS W (summed over fingers) and L, cap_cmim area, perimeter and count, and rppd l and b, but not finger counts, which signoff's LVS holds.

All 23 cells matched, in 177 s and again in 199 s on one core of a shared machine (8 s to 9 s per cell, most of it the deck's own start-up). prim_capres and caparray_l also matched on the GDS that ``signoff extract`` writes. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Cells
     - Compared devices per cell
     - Left out per cell
   * - prim_diffpair_s, prim_diffpair, prim_diffpair_l
     - 2
     - 0
   * - prim_idpair_s, prim_idpair, prim_idpair_l
     - 2
     - 0
   * - prim_cmirror_s, prim_cmirror, prim_cmirror_l
     - 4
     - 0
   * - caparray_s, caparray, caparray_l
     - 12, 36, 72
     - 18, 28, 38 dummies
   * - prim_tgate_s, prim_tgate, prim_tgate_l
     - 2
     - 0
   * - prim_psubring_s, prim_psubring, prim_psubring_l, prim_nwring_s, prim_nwring, prim_nwring_l
     - 1
     - 0
   * - prim_nswitch
     - 3
     - 0
   * - prim_capres
     - 2
     - 0

The pair and mirror dummies are drawn in the layout only and are not in the schematics, and the deck removes them from the layout side, so nothing is left out of those schematics. tests/klvs.test checks the conversion against hand-written kit cards, the verdict on a matching log, a mismatch log, a log that stops before the comparison and a log with both lines, and a missing GDS. It also runs the deck on prim_diffpair against its schematic, which must match, and against a schematic with a 2 um narrower B side, which must fail.

8. Findings
===========

The interdigitated pairs are not common-centroid. Their A and B centroids lie one unit pitch apart along the row (1.58 um, 2.46 um and 4.22 um for the three sizes), so a linear gradient along the row shows as an offset. The centroid check reports this offset, which tests/check_cells.test requires, and the pairs are held to the ring check only.

A cascode mirror unit needs at least two fingers. With one finger the unit has a single source column, which the cascode source drop takes, and the diode link from G1 to IN finds no free Metal3 track. The mirror sizes therefore differ in ratio (2:1, 1:1 and 1:2) over two-finger units, and not in the finger count of the units.

The 2:1 mirror feeds its OUT bus from one column, and the first build failed the Metal2 area rule (M2.d) there. The mirror generator now grows each of its buses to the area rule. The buses of the earlier cells meet the rule already, and prim_cmirror builds unchanged.

The first map of caparray_l coupled t1n to c2p by 0.213 fF and to c1p by 0.193 fF. The router had carried t1n under sumn on a TopMetal1 bridge of the left dummy ring, on the mesh line over the p-side Metal4 tracks of one gap. The router allows a bridge on any ring mesh line and does not check the bottom-plate tracks below it, so a new map must be checked for such a bridge. With the C1N units moved in from the outer columns no bridge lies over the other side's tracks, and the largest shielded pair fell to 0.044 fF.

The KLayout deck behaved as the probe in the rivetcells architecture, section 3, recorded. It exited with status 0 on the mismatched prim_diffpair, it removed the tied dummies of the arrays from the layout side only, and it matched prim_capres with the generated rppd card.
