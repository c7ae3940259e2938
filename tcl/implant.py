"""Adds the template's pSD band to a cell's GDS, over the full cell width."""
import argparse
import sys

import klayout.db as db

PSD = (14, 0)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--psd-edge", type=float, required=True)
    parser.add_argument("--height", type=float, required=True)
    parser.add_argument("--band", type=int, choices=(0, 1), required=True)
    parser.add_argument("--overhang", type=float, required=True)
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"implant: no cell {args.cell} in {args.gds}")
    if args.band:
        # The cell width is the Metal1 rail's, which spans the cell exactly
        rails = db.Region(cell.begin_shapes_rec(layout.layer(8, 0)))
        if rails.is_empty():
            sys.exit(f"implant: {args.cell} has no Metal1")
        box = rails.bbox()
        dbu = layout.dbu
        # past the cell sides by the overhang, where the neighbour's band merges with it
        over = round(args.overhang / dbu)
        band = db.Box(box.left - over, round(args.psd_edge / dbu), box.right + over, round(args.height / dbu))
        psd = layout.layer(*PSD)
        region = db.Region(cell.shapes(psd)) + db.Region(band)
        cell.shapes(psd).clear()
        cell.shapes(psd).insert(region.merged())
    layout.write(args.gds)


if __name__ == "__main__":
    main()
