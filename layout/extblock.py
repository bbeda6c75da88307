# ---------------------------------------------------------------------------
# extblock.py  EXTBlock over each rppd that Magic writes
# ---------------------------------------------------------------------------

import sys

import klayout.db as db

USAGE = "Usage: $PYTHON_EXE layout/extblock.py GDS"

# Magic writes IHP's rppd without its EXTBlock (111/0), and without it the
# resistor is no device in extraction.
BODY, POLY, EXTBLOCK = (128, 0), (5, 0), (111, 0)
MARGIN_UM = 0.18  # beyond body and heads, as the kit's PCell draws it


def main(path):
    layout = db.Layout()
    layout.read(path)
    body_layer = layout.find_layer(*BODY)
    if body_layer is None:
        print(f"{path}: no rppd")
        return
    poly_layer = layout.find_layer(*POLY)
    ext_layer = layout.layer(*EXTBLOCK)
    margin = round(MARGIN_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(body_layer))
        if body.is_empty():
            continue
        # block over each body and its contact heads
        poly = db.Region(cell.shapes(poly_layer)) if poly_layer is not None else db.Region()
        whole = (body + poly.interacting(body)).merged()
        blocks = db.Region()
        for piece in whole.each():
            blocks.insert(piece.bbox().enlarged(margin, margin))
            count += 1

        # Close gaps under EXTB.b's 0.31 um, so that segments side by side share
        # one block.
        close = round(0.16 / layout.dbu)
        cell.shapes(ext_layer).insert(blocks.merged().sized(close).sized(-close))

    # GDS rewritten in place
    layout.write(path)
    print(f"{path}: EXTBlock over {count} rppd bodies")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(USAGE)
    main(sys.argv[1])
