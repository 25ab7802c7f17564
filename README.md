# rivetcells

## 1. Design

rivetcells is a library of matched layout primitives for IHP SG13G2, written as Magic Tcl generators, together with the blocks of a 2-0 MASH delta-sigma modulator that are built from them. Only the 1.2 V core devices are used (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd), simulated with the kit's cornerMOSlv.lib and cornerCAP.lib.

The first block is the input integrator of the MASH first stage. It is a fully differential switched-capacitor integrator, clocked at 50 MHz with non-overlapping phases, around a two-stage Miller OTA with switched-capacitor common-mode feedback. C1 and C2 are drawn as one common-centroid array of cap_cmim units surrounded by dummies. Finite OTA gain and the C2/C1 ratio set the integrator's pole error (1-p) and gain error (a-a0)/a0, which leak first-stage quantization noise into the output. Both are held inside the specification after extraction at the four corners of the specification (tt; ss at 1.08 V and 85 C; ff at 1.32 V and -40 C; ss_cold, ss at 1.08 V and -40 C) and over a 40-sample Monte Carlo run at tt. At ss_cold the gain error is 0.237 % and 1-p is -0.0123 %, against 0.312 % and -0.0068 % at ss, from `signoff run signoff/integrator.toml` at the commit that adds this text. The input and code-0 switches work at mid-supply and have their n-wells on vcm, which keeps them conducting at ss_cold.

The primitives are an interdigitated and a common-centroid differential pair, a cascode mirror, a unit-capacitor array with dummies, transmission-gate switches, and substrate and n-well guard rings. Each is generated at three sizes.

The blocks built so far are listed below, each with its datasheet.

| block              | state                                                                                          | datasheet          |
|--------------------|------------------------------------------------------------------------------------------------|--------------------|
| integrator         | laid out whole, clean in DRC and LVS; every binding row met after extraction at the four corners, own row feedback_gain missed at ss_cold | doc/integrator.rst |
| OTA                | clean in DRC and LVS, every own row met after extraction in both phases' networks but the headroom at ss_cold | doc/ota.rst        |
| clock generator    | clean in DRC and LVS, timing and decode rows met at 50 MHz and 100 MHz                         | doc/clkgen.rst     |
| CMFB               | clean in DRC and LVS, replica offset row met                                                   | doc/cmfb.rst       |
| primitives         | 23 cells (seven primitives at three sizes, prim_nswitch and prim_capres), SIGNOFF OPEN with tgate_ron_cold pending | doc/primitives.rst |
| MASH model and view | numpy model and OpenVAF Verilog-A integrator in agreement                                     | doc/model.rst      |
| tri-level quantizer | two StrongARM comparators with rppd-divider thresholds and latches, SIGNOFF PASS; not yet run together with the integrator | doc/quantizer.rst  |

New cells have xschem schematics and symbols. The primitive test cells and the capacitor arrays keep SPICE netlists as their schematics. The benches are ngspice control scripts run by Tcl scripts in benches/, which signoff runs as command benches.

A CACE datasheet does not drive the benches. Every integrator bench edits its copy of the extracted netlist (it breaks the loop at the OTA gates or brings inner nets out for its servos), and CACE 2.13 runs only xschem testbenches on the netlist as extracted. The table therefore runs as ngspice control scripts under signoff, and the datasheets say so.

Everything that is not met or not built yet stands on the pending list, signoff/pending.

## 2. Release plan

The blocks are released in the order below.

| release | blocks                                                                     |
|---------|----------------------------------------------------------------------------|
| 1       | integrator, primitive library, system model and views, tri-level quantizer |
| 2       | residue-coupled second stage, complete modulator tile                      |

## 3. Repository

The repository is laid out as follows.

| path        | contents                                                                               |
|-------------|----------------------------------------------------------------------------------------|
| lib/        | the rivetcells Magic Tcl package (devices, wiring, primitives)                         |
| check/      | the centroid and ring checks                                                           |
| sizing/     | gm/ID sweep deck, lookup tables, sizing scripts                                        |
| cells/NAME/ | schematic, symbol, sizes file and layout script of each cell                           |
| benches/    | xschem testbenches, their ngspice decks and the benches' own scripts                   |
| cace/       | CACE datasheet and templates                                                           |
| model/      | numpy MASH model                                                                       |
| veriloga/   | Verilog-A integrator                                                                   |
| signoff/    | sign-off configurations, copies of the locked limits, pending list                     |
| tests/      | tests, with cases/ (written here), fixtures/ (taken from elsewhere), faults/ (patches) |
| doc/        | datasheets and the design review table                                                 |

Everything generated is written to build/. GDS, waveforms and extraction output stay there and are never committed.

## 4. Set-up

The tools of section 5 must be on the path. The Makefile sets PDK to ihp-sg13g2 and takes the kit from PDK_ROOT (default /opt/pdk). Two commands build and test the project.

| command     | result                                                             |
|-------------|--------------------------------------------------------------------|
| `make`      | builds every layout, netlist, merged extraction and view from source into build/ |
| `make test` | runs the project's tests and ends with a line `N passed, N failed` |
| `make klvs` | runs the kit's KLayout LVS deck on every primitive cell (check/klvs.tcl) |

A new cell needs no Makefile edit. Its cells/NAME/layout.tcl is run by Magic from the project root and writes build/mag/NAME.mag, and every schematic cells/NAME/*.sch is netlisted by xschem into build/netlist/. A layout is rebuilt when its script, any file in lib/ or the cell's sizes file (cells/NAME/sizes.*) changes. Test files are picked up by name from tests/ (tests/*.test for tcltest and tests/*_test.py for Python unittest). A file that cannot be loaded counts as failed.

## 5. Tools

The project needs the tools below. The versions are those installed on the machine where the project is built and signed off.

| tool              | used for                                                | version          |
|-------------------|---------------------------------------------------------|------------------|
| Magic             | layout generators, extraction, centroid and ring checks | 8.3.629          |
| Netgen            | LVS                                                     | 1.5.321          |
| KLayout           | the kit's DRC and LVS decks                             | 0.30.8           |
| xschem            | schematics, symbols and testbenches                     | 3.4.7            |
| ngspice           | simulation                                              | 45               |
| OpenVAF           | Verilog-A integrator model                              | OpenVAF-reloaded |
| Tcl with tcllib   | test runner (tcltest), reading reports (json)           | 8.6, tcllib 2.0  |
| Python with numpy | MASH system model                                       | 3.11             |
| signoff           | sign-off, run by `make signoff`                         | 1.6c             |

The openvaf command on this machine is the OpenVAF-reloaded build of OpenVAF, which is the nearest package served. The KLayout decks run under the Python named by PYTHON_EXE (default /opt/eda/bin/python3), which must provide the klayout module.

## 6. Sign-off

Sign-off is the installed signoff command, which the project needs and never wraps. Each configuration signoff/NAME.toml includes the specification's locked limits, signoff/NAME.limits.toml, which is never edited, where the specification has them. `make signoff` runs every configuration.

The integrator's benches run on the project's own extraction: signoff's Magic extraction with the finger cards of every device merged into one m card (benches/pexmerge.tcl), which signoff holds to the schematic and runs about four times faster.

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands on the pending list, signoff/pending. CI (.ci/run) builds every layout and netlist from source, runs the tests and the KLayout LVS run, and runs signoff whole on every configuration. It fails on SIGNOFF FAIL or SIGNOFF ERROR, prints the pending list, and must finish within 60 minutes on a two-core machine.
