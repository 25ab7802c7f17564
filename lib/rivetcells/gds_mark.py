"""Add marker rectangles to a one-cell GDS and rename its top cell.

    python3 gds_mark.py IN.gds OUT.gds NEWNAME LAYER/DATATYPE:x0,y0,x1,y1 ...

Used by rivetcells::rppd: Magic writes rppd without EXTBlock (111/0).
Coordinates are microns.
"""
import sys

import klayout.db as db


def main(argv):
    src, dst, name = argv[1:4]
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    for spec in argv[4:]:
        ld, coords = spec.split(":")
        layer, datatype = (int(v) for v in ld.split("/"))
        x0, y0, x1, y1 = (float(v) for v in coords.split(","))
        li = ly.layer(layer, datatype)
        top.shapes(li).insert(db.DBox(x0, y0, x1, y1))
    top.name = name
    ly.write(dst)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
