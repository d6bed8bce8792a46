import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db


class LayoutError(Exception):
    pass


# LAYERS

# GDS numbers from the kit's KLayout layer properties, drawing purpose only.
# Activ takes the n+ implant wherever pSD does not cover it, so the nSD drawing
# marks special devices only and is not read. nSD.block leaves Activ undoped,
# and the kit's deck takes it out of N+ Activ as we do.
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Every drawn block of sg13_lv devices has these. A cell without one was
# written with another layer map, so the rules on it fail as not checked.
NEEDED = ("Activ", "Metal1")


# RULES

LU_B_REACH = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


# Names and values of the kit's layout rules, sections 5.16 Metal1, 5.17 Metaln
# and 5.25 TopMetal2. The rules leave inductor regions out of TM2.bR. BUDIV has
# no inductor, so all of TopMetal2 is checked.
SPACING = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[SpacingRule(f"M{n}.{kind}", f"Metal{n}", width, run, space)
      for n in range(2, 6) for kind, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))],
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

RULE_NAMES = ["LU.b"] + [rule.name for rule in SPACING]


@dataclass
class Violation:
    box: db.DBox
    space: float = None

    def __str__(self):
        text = f"at x {self.box.left:.3f} to {self.box.right:.3f}, y {self.box.bottom:.3f} to {self.box.top:.3f} um"
        if self.space is not None:
            text += f", space {self.space:.3f} um"
        return text


@dataclass
class Result:
    name: str
    description: str
    violations: list = field(default_factory=list)
    note: str = ""
    checked: bool = True

    def lines(self):
        if not self.checked:
            return [f"{self.name:7s} not checked  {self.note}"]
        count = len(self.violations)
        head = f"{self.name:7s} {count} violation{'' if count == 1 else 's'}  {self.description}"
        if self.note:
            head += f" ({self.note})"
        return [head] + [f"    {violation}" for violation in self.violations]


# READING

def read_cell(path, cell_name):
    """Flat copy of cell_name from the GDS at path, and its layers as merged regions."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise LayoutError(f"{path}: empty file")
    with open(path, "rb") as handle:
        start = handle.read(4)
    # KLayout reads other formats too, so a text file could pass as a layout
    if start != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    if layout.cells() == 0:
        raise LayoutError(f"{path}: no cells")
    if not layout.has_cell(cell_name):
        raise LayoutError(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    layout.flatten(cell.cell_index(), -1, True)
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell_name} has no shapes")
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.shapes(index))
        layers[name] = region.merged()
    return layout.dbu, layers


def layer_text(name):
    number, datatype = LAYERS[name]
    return f"{name} {number}/{datatype}"


def to_dbu(value, dbu):
    """value in um as a whole number of database units."""
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise LayoutError(f"{value} um is not on the layout's grid of {dbu} um")
    return round(count)


# LATCH-UP

def disc(radius):
    """Polygon inside a circle of radius (dbu), within about one unit of it."""
    points = 2 ** max(3, math.ceil(math.log2(math.pi * math.sqrt(radius))))
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def latchup(layers, dbu):
    """LU.b, each piece of N+ Activ outside NWell that lies farther than 20 um from every substrate tie."""
    result = Result("LU.b", f"N+ Activ outside NWell farther than {LU_B_REACH:g} um from a substrate tie")
    if layers["Activ"].is_empty():
        result.checked, result.note = False, f"no {layer_text('Activ')} in the cell"
        return result

    # N+ Activ and ties
    # All N+ outside NWell is checked. The kit's deck checks only what lies in
    # its derived PWell, which also leaves out PWell.block.
    active, implant = layers["Activ"], layers["pSD"]
    nplus = active - implant - layers["nSD.block"] - layers["NWell"]
    # A tie is p+ Activ in the substrate with a contact on it, as the kit's
    # ptap1 cell and Magic's substrate diffusion draw it. The kit's deck also
    # counts p+ without a contact, which ties nothing, so we do not. The
    # Substrate layer is only ptap1's LVS pin and Magic does not write it.
    ties = ((active & implant) - layers["NWell"] - layers["PWell.block"]).overlapping(layers["Cont"])
    if nplus.is_empty():
        result.note = "no N+ Activ outside NWell"
        return result
    if ties.is_empty():
        result.note = "no substrate tie in the cell"

    # Reach of the ties
    # A true disc, because sizing squares or cuts the corners and reaches up
    # to 28 um on a diagonal.
    reach = ties.minkowski_sum(disc(to_dbu(LU_B_REACH, dbu)))
    far = (nplus - reach).merged()
    result.violations = [Violation(piece.bbox().to_dtype(dbu)) for piece in sorted_polygons(far)]
    return result


# WIDE-LINE SPACING

def wide_spacing(layers, rule, dbu):
    """Spaces under rule.space between any metal and metal wider than rule.width, over a run above rule.run."""
    description = (f"space under {rule.space:g} um beside {rule.layer} wider than {rule.width:g} um "
                   f"over a run above {rule.run:g} um")
    result = Result(rule.name, description)
    metal = layers[rule.layer]
    if metal.is_empty():
        if rule.layer in NEEDED:
            result.checked, result.note = False, f"no {layer_text(rule.layer)} in the cell"
        else:
            result.note = f"no {rule.layer} in the cell"
        return result

    # Wide parts
    # An opening by half the width keeps what is strictly wider than the width.
    half = to_dbu(rule.width / 2, dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return result

    # Spaces beside them
    # Shielding is off, because with it KLayout lets a wide line's own edge on
    # the metal layer hide it from the wide layer, and two wide lines side by
    # side are never flagged. Without it a third line can be seen through the
    # one between only in M1.f, and the one between is then too close itself.
    space, run = to_dbu(rule.space, dbu), to_dbu(rule.run, dbu)
    pairs = metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run + 1, None, False)

    # One violation a gap
    # Two wide lines give the same gap twice, once from each side.
    markers = db.Region()
    for pair in pairs.each():
        markers.insert(pair.polygon(0))
    for marker in sorted_polygons(markers.merged()):
        inside = [pair.distance() for pair in pairs.each() if pair.bbox().inside(marker.bbox())]
        result.violations.append(Violation(marker.bbox().to_dtype(dbu), min(inside) * dbu))
    return result


def sorted_polygons(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


# CHECK

def check(path, cell_name):
    """Results of every rule, in RULE_NAMES order."""
    dbu, layers = read_cell(path, cell_name)
    results = [latchup(layers, dbu)]
    results += [wide_spacing(layers, rule, dbu) for rule in SPACING]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-line spacing rules on a flattened GDS cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.cell)
    except LayoutError as error:
        print(f"kit rules not checked: {error}")
        return 2
    for result in results:
        print("\n".join(result.lines()))
    unchecked = [result.name for result in results if not result.checked]
    count = sum(len(result.violations) for result in results)
    if unchecked:
        print(f"kit rules not checked: {', '.join(unchecked)}")
        return 2
    if count:
        print(f"kit rules FAIL: {count} violation{'' if count == 1 else 's'}")
        return 1
    print("kit rules pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
