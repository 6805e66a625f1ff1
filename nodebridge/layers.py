"""GDS layer numbers of the kit's layers that node-bridge draws or reads
(from the kit's KLayout layer table, sg13g2.lyp, and its LVS deck)."""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Metal1.pin": (8, 2),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "Metal2.pin": (10, 2),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "Metal3.pin": (30, 2),
    "NWell": (31, 0),
    "TRANS": (26, 0),
    "ThickGateOx": (44, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "prBoundary": (189, 4),
}

# Via sizes and enclosures, SG13G2 Layout Rules, sections 5.14 to 5.20.
CONT = 0.16      # Cnt.a
VIA = 0.19       # V1.a, Vn.a
ENDCAP = 0.05    # M1.c1 / V1.c1 / Mn.c1


def region(layout, cell, name):
    """Merged klayout Region of a layer over a cell and its children (empty
    when the layout has no such layer)."""
    import klayout.db as db
    li = layout.find_layer(*LAYERS[name])
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
