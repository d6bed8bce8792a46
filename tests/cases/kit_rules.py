import math

import klayout.db as db

# GDS numbers of the kit's layer properties, kept apart from the script's own table
ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}
TOP = "top"

# Narrowest line of each metal in the kit's rules
NARROW = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}

PLACEMENTS = {"right": db.DCplxTrans.R0, "left": db.DCplxTrans.M90, "above": db.DCplxTrans.R90,
              "below": db.DCplxTrans.R270}


class Drawing:
    def __init__(self, transform="right", hierarchy=False):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.cell = self.top
        self.transform = PLACEMENTS[transform]
        if hierarchy:
            # Shapes in a child placed with the transform, so the script must flatten
            self.cell = self.layout.create_cell("child")
            self.top.insert(db.DCellInstArray(self.cell.cell_index(), self.transform))
            self.transform = db.DCplxTrans.R0

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        box = db.DBox(round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))
        self.cell.shapes(index).insert(box.transformed(self.transform))

    def tie(self, x, y, size=1.0, contact=True):
        self.box(ACTIV, x, y, x + size, y + size)
        self.box(PSD, x - 0.18, y - 0.18, x + size + 0.18, y + size + 0.18)
        if contact:
            middle_x, middle_y = x + size / 2, y + size / 2
            self.box(CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)

    def write(self, path):
        self.layout.write(str(path))
        return path


def base(drawing, device=True, metal1=True):
    """A tied N+ Activ and a short Metal1 line far from the case, so that every rule has its layer."""
    if device:
        drawing.box(ACTIV, -300, -300, -299, -299)
        drawing.tie(-297, -300)
    if metal1:
        drawing.box(METAL["Metal1"], -300, -310, -299.8, -309.5)


# LATCH-UP CASES

def lu_b_corner(path, distance, angle=0.0, size=0.5, transform="right", hierarchy=False):
    """An N+ square whose farthest corner lies distance um from the corner of a 1 um tie at (0, 0)."""
    drawing = Drawing(transform, hierarchy)
    base(drawing, device=False)
    drawing.tie(0, 0)
    far_x = 1 + distance * math.cos(math.radians(angle))
    far_y = 1 + distance * math.sin(math.radians(angle))
    drawing.box(ACTIV, far_x - size, far_y - size, far_x, far_y)
    return drawing.write(path)


def lu_b_strip(path, near, far):
    """An N+ strip from near to far um right of a 1 um tie, beside it."""
    drawing = Drawing()
    base(drawing, device=False)
    drawing.tie(0, 0)
    drawing.box(ACTIV, 1 + near, 0.2, 1 + far, 0.8)
    return drawing.write(path)


def lu_b_ring(path, inner_half):
    """A 1 um N+ square in the middle of a tie ring whose inner edges lie inner_half um from its centre."""
    drawing = Drawing()
    base(drawing, device=False)
    outer = inner_half + 2
    sides = [(-outer, -outer, outer, -inner_half), (-outer, inner_half, outer, outer),
             (-outer, -inner_half, -inner_half, inner_half), (inner_half, -inner_half, outer, inner_half)]
    for x1, y1, x2, y2 in sides:
        drawing.box(ACTIV, x1, y1, x2, y2)
        drawing.box(PSD, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    drawing.box(CONT, -outer + 0.5, -outer + 0.5, -outer + 0.66, -outer + 0.66)
    drawing.box(ACTIV, -0.5, -0.5, 0.5, 0.5)
    return drawing.write(path)


def lu_b_variant(path, variant):
    """An N+ square 5 um from a tie, or 40 um from it, where variant decides what counts."""
    drawing = Drawing()
    base(drawing, device=False)
    if variant == "no_contact":
        drawing.tie(0, 0, contact=False)
    elif variant == "tie_in_nwell":
        drawing.tie(0, 0)
        drawing.box(NWELL, -1, -1, 2, 2)
    elif variant == "tie_under_pwell_block":
        drawing.tie(0, 0)
        drawing.box(PWELL_BLOCK, -1, -1, 2, 2)
    else:
        drawing.tie(0, 0)
    far = variant in ("nplus_in_nwell", "nplus_under_nsd_block", "nplus_under_pwell_block", "pplus_far")
    x = 41 if far else 6
    drawing.box(ACTIV, x, 0, x + 1, 1)
    if variant == "nplus_in_nwell":
        drawing.box(NWELL, x - 1, -1, x + 2, 2)
    elif variant == "nplus_under_nsd_block":
        drawing.box(NSD_BLOCK, x - 0.5, -0.5, x + 1.5, 1.5)
    elif variant == "nplus_under_pwell_block":
        drawing.box(PWELL_BLOCK, x - 0.5, -0.5, x + 1.5, 1.5)
    elif variant == "pplus_far":
        drawing.box(PSD, x - 0.2, -0.2, x + 1.2, 1.2)
    return drawing.write(path)


def lu_b_no_tie_layer(path):
    """N+ Activ and nothing of pSD or Cont."""
    drawing = Drawing()
    base(drawing, device=False)
    drawing.box(ACTIV, 0, 0, 1, 1)
    return drawing.write(path)


# SPACING CASES

def spacing_pair(path, layer, wide, other, space, run, wide_first=True, transform="right", hierarchy=False,
                 split_wide=False):
    """A wide line and a second line beside it, space apart, facing over run um.

    The wide line runs 2 um past each end of the other one, so run is the whole parallel run.
    """
    drawing = Drawing(transform, hierarchy)
    base(drawing)
    number = METAL[layer]
    if split_wide:
        # Two abutting halves, wide only once merged
        shapes = [(number, -wide, -2, -wide / 2, run + 2), (number, -wide / 2, -2, 0, run + 2)]
    else:
        shapes = [(number, -wide, -2, 0, run + 2)]
    shapes.append((number, space, 0, space + other, run))
    if not wide_first:
        shapes.reverse()
    for shape in shapes:
        drawing.box(*shape)
    return drawing.write(path)


def metal_only(path):
    """Metal1 lines and no Activ."""
    drawing = Drawing()
    base(drawing, device=False)
    return drawing.write(path)


def active_only(path):
    """A tied N+ Activ and no metal."""
    drawing = Drawing()
    base(drawing, metal1=False)
    return drawing.write(path)


def empty_cell(path):
    drawing = Drawing()
    return drawing.write(path)


def no_cells(path):
    layout = db.Layout()
    layout.write(str(path))
    return path


def oasis(path):
    """A passing case written as OASIS under a GDS name."""
    drawing = Drawing()
    base(drawing)
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    drawing.layout.write(str(path), options)
    return path
