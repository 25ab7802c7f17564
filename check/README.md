# Layout checks

## 1. Design

Two layout checks run in batch Magic on a built .mag cell. The centroid check confirms that the device groups of a common-centroid array share one area-weighted centroid. The ring check confirms that every guard ring is one closed loop of tap diffusion and of Metal1 around the devices it encloses.

Each check is split in two. A core in plain Tcl takes rectangles in database units and returns the verdict, so it is tested in tclsh without Magic. A Magic front end lints the layout, loads it and hands the core its rectangles. The files are listed below.

| file              | contents                                                    |
|-------------------|-------------------------------------------------------------|
| run.tcl           | runs a front end in batch Magic and judges its exit         |
| centroid.tcl      | centroid front end (units and their device shapes)          |
| centroid_core.tcl | arrays, group centroids, offsets and verdict                |
| ring.tcl          | ring front end (flattened paint, sorted into classes)       |
| ring_core.tcl     | ring tracing on a raster and verdict                        |
| frontend.tcl      | layout loading shared by the front ends                     |
| magfile.tcl       | .mag lint and reader, instance transforms, rectangle lists  |

One database unit is one Magic internal unit, 5 nm in the ihp-sg13g2 tech. The front ends read the size back from Magic and print microns beside database units.

## 2. Running

A check is run from the project root on a built layout:

    tclsh check/run.tcl centroid build/mag/prim_diffpair.mag
    tclsh check/run.tcl ring build/mag/prim_psubring.mag

run.tcl starts `magic -dnull -noconsole` with the kit's magicrc from $PDK_ROOT (default /opt/pdk) and always the ihp-sg13g2 tech, whatever $PDK holds. The layout is passed to Magic in the CHECK_MAG environment variable, so a front end can also be run directly:

    CHECK_MAG=build/mag/prim_psubring.mag magic -dnull -noconsole \
        -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc check/ring.tcl </dev/null

Every line a check prints starts with its name (`centroid:` or `ring:`). The last line is `pass`, or a line that starts with `FAIL`. The exit status is 0 on a pass and 1 otherwise. Magic exits with status 0 after a script error, so each front end catches every error and ends in an explicit `exit`. run.tcl also fails when Magic printed no verdict, and then shows Magic's whole log.

## 3. Centroid check

The units of an array are the instances of the top cell named GROUP_INDEX (for example C1P_0, C2N_11 or AC_7). Instances named DUMMY_INDEX are dummies. The names that Magic gives unnamed instances (CELL_INDEX, where CELL is the instance's own cell) and every other name are counted but not weighed.

Each unit is weighed by its device shapes. Magic flattens the cell of the unit, the shapes on the device layers are kept, and each shape is moved by the instance's transform as the top cell's file gives it. Mirrored and rotated units are thus weighed where their devices lie, not at the centre of their cell. A unit with no device layer fails the check. The device layers are listed below.

| device         | Magic layers                 |
|----------------|------------------------------|
| MOS transistor | nmos, pmos, hvnmos, hvpmos   |
| MIM capacitor  | mimcap, mimcapcontact        |
| poly resistor  | npolyres, ppolyres, xpolyres |

The groups of a cell are sorted into arrays. Two groups belong to one array when the boxes around their device shapes overlap by some area, and a chain of such overlaps joins further groups. Groups that share no area cannot share a centroid, so the lower row of prim_cmirror (A and B) and its cascode row (AC and BC) are two arrays. A group alone in its array fails.

Within an array the check fails when any two group centroids lie more than 1 database unit apart (Euclidean distance). The comparison is made in exact integer arithmetic, so a pair exactly 1 unit apart passes. The offending groups are every group alone and, in each array, the groups found in the most failing pairs. The output is given below.

| line                                           | meaning                                  |
|------------------------------------------------|------------------------------------------|
| `CELL: N array units, N dummies, N other instances` | instance count by kind              |
| `GROUP  ARRAY  UNITS  X  Y`                    | array and centroid of each group, in database units |
| `largest offset G to H: D dbu (D um), limit 1 dbu` | the largest offset in one array      |
| `FAIL groups G and H differ by D dbu ...`      | one line per pair past the limit         |
| `FAIL group G overlaps no other group`         | a group alone in its array               |
| `FAIL offending group G`                       | the group (or groups) to move            |

A layout with no array unit, or with one group only, fails. So do an arrayed instance (a Magic `array` use), which cannot be weighed unit by unit, and an instance that is scaled or turned by other than a multiple of 90 degrees.

## 4. Ring check

The front end flattens the cell, saves the flat copy in a scratch folder, and reads its paint back. Magic's types are sorted into the classes below.

| class  | Magic types                                                              |
|--------|--------------------------------------------------------------------------|
| ptap   | psubdiff, psubdiffcont, ptapdiff, ptapdiffcont                            |
| ntap   | nsubdiff, nsubdiffcont, ntapdiff, ntapdiffcont                            |
| metal1 | metal1, rmetal1, via1 and every contact that carries Metal1              |
| device | nmos, pmos, ndiff, pdiff, ndiffc, pdiffc                                 |

Every connected piece of ptap or ntap is a ring. Its Metal1 is the Metal1 drawn over that tap. Each of the two layers is rasterised on the grid of its own rectangle edges, and the free cells are flooded from a frame around the ring. A ring passes when the tap and its Metal1 are each one connected piece and the flood reaches no device that overlaps the ring's bounding box. A ring that encloses no device must still enclose some area, so a tap strip or a ring cut into straight pieces fails.

Rectangles that meet only at a corner are not connected, as in Magic, and the flood passes between them diagonally. A gap narrower than one database unit can only be such a zero-width gap, so a loop closed at a corner point in either layer is open, while sides that share an edge are closed. The output is one line per ring with its class and bounding box, `closed, Metal1 closed` or a `FAIL` line for each problem (for example `tap diffusion is open, 3 device shapes reachable from outside`), then the verdict. A layout with no tap fails.

## 5. Inputs that fail

A check that cannot reach a verdict fails with `FAIL cannot run:` and the reason. Before Magic loads a layout, the top cell and every cell below it are read line by line, and the following inputs fail:

- a missing layout, or a subcell with no .mag file beside its parent (or in the folder of its use path),
- a line Magic would not read, a coordinate that is not a whole number, or a file without its `<< end >>` line,
- a tech other than ihp-sg13g2, or a layer the tech does not know,
- a non-Manhattan (`tri`) shape,
- a missing Magic or kit magicrc.

## 6. Limitations

The centroid check tells arrays apart by area alone. When every unit of some groups of one array is moved away from the rest, so that these groups overlap none of the others, they form an array of their own and can pass. tests/check_centroid.test holds this case (array-9), and it fails. Two arrays that overlap are checked as one and fail. A unit whose only device is on another layer (a varactor, for example) fails as a unit without a device layer.

The ring check judges the rings that are drawn. A ring that is missing altogether is not noticed while another ring still encloses the devices.

## 7. Tests and faults

tests/check_centroid.test and tests/check_ring.test test the cores in tclsh and the front ends in Magic on the hand-written cells and rectangle lists in tests/cases/check/. Each planted fault is a patch for `patch -p1`, as listed below.

| patch                            | change                                                  | caught by                |
|----------------------------------|---------------------------------------------------------|--------------------------|
| tests/faults/centroid_move.patch | cap_array places unit C1P_0 0.05 um to the right        | centroid check, caparray |
| tests/faults/ring_cut.patch      | psub_ring erases a 0.4 um gap across its right side     | ring check, prim_psubring |

The fault tests copy the library and one cell, build it clean and patched, and run the check on both.
