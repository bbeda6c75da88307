# ---------------------------------------------------------------------------
# extblock.py  EXTBlock over each rppd that Magic writes
# ---------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/extblock.py GDS

Magic writes IHP's rppd without its EXTBlock (111/0), without which the resistor is no
device. Each cell that holds a resistor body (128/0) gets EXTBlock over the body and its
contact heads (the poly that touches the body), 0.18 um beyond them as the kit's PCell
draws it; the blocks of segments side by side are joined. The GDS is rewritten in place."""

import sys

import klayout.db as db

BODY, POLY, EXTBLOCK = (128, 0), (5, 0), (111, 0)
MARGIN_UM = 0.18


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
        poly = db.Region(cell.shapes(poly_layer)) if poly_layer is not None else db.Region()
        whole = (body + poly.interacting(body)).merged()
        blocks = db.Region()
        for piece in whole.each():
            blocks.insert(piece.bbox().enlarged(margin, margin))
            count += 1
        # side-by-side segments share one block: gaps under EXTB.b's 0.31 um are closed
        close = round(0.16 / layout.dbu)
        cell.shapes(ext_layer).insert(blocks.merged().sized(close).sized(-close))
    layout.write(path)
    print(f"{path}: EXTBlock over {count} rppd bodies")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
