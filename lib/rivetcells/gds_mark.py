#------------------------------------------------------------------------------
# gds_mark.py    Marker rectangles and top-cell rename for a GDS
#------------------------------------------------------------------------------
import sys

import klayout.db as db


def main(argv):
    src, dst, name = argv[1:4]
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()

    # Markers as LAYER/DATATYPE:x0,y0,x1,y1 in um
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
