"""Latch-up tie distance and wide-line spaces."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

# Kit layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LATCHUP_TIE_UM = 20.0

# Grow the ties with an inscribed 256-gon, so a distance reads at most
# 0.008 % long (1.5 nm at 20 um) and never short.
CIRCLE_POINTS = 256


class LayoutRuleError(Exception):
    pass


@dataclass(frozen=True)
class SpaceRule:
    name: str
    width_um: float
    run_um: float
    space_um: float


@dataclass(frozen=True)
class Metal:
    name: str
    layer: tuple
    rules: tuple
    excluded: tuple = ()

    @property
    def figure(self):
        return self.name.lower()


def metal_rules(number):
    return (SpaceRule(f"M{number}.e", 0.39, 1.0, 0.24),
            SpaceRule(f"M{number}.f", 10.0, 10.0, 0.6))


# Wide-line space rules of the kit's DRC deck. TM2.bR is a recommended rule
# there and leaves out TopMetal2 under the inductor marker.
METALS = (
    Metal("Metal1", (8, 0), (SpaceRule("M1.e", 0.3, 1.0, 0.22),
                             SpaceRule("M1.f", 10.0, 10.0, 0.6))),
    Metal("Metal2", (10, 0), metal_rules(2)),
    Metal("Metal3", (30, 0), metal_rules(3)),
    Metal("Metal4", (50, 0), metal_rules(4)),
    Metal("Metal5", (67, 0), metal_rules(5)),
    Metal("TopMetal2", (134, 0), (SpaceRule("TM2.bR", 5.0, 50.0, 5.0),),
          excluded=(IND,)),
)

REQUIRED_LAYERS = {"Activ": ACTIV, "Metal1": METALS[0].layer}


@dataclass
class TieDistance:
    distance_um: float
    farthest_um: tuple = None
    notes: list = field(default_factory=list)


@dataclass
class MetalSpace:
    metal: Metal
    rule: SpaceRule = None
    space_um: float = None
    where_um: tuple = None
    notes: list = field(default_factory=list)

    @property
    def margin_um(self):
        if self.space_um is None:
            return None
        return self.space_um - self.rule.space_um


def open_cell(source, cell_name=None):
    """Return the layout and the cell to check from a cell, a layout or a
    GDS path.

    Keep the layout while the cell is used, because the cell dies with it.
    """
    if isinstance(source, db.Cell):
        return source.layout(), source
    if isinstance(source, db.Layout):
        layout = source
        origin = "layout"
    else:
        path = os.fspath(source)
        origin = path
        if not os.path.isfile(path):
            raise LayoutRuleError(f"no layout file {path}")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise LayoutRuleError(f"cannot read {path}: {error}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutRuleError(
                f"{origin} has {len(tops)} top cells, name the cell to check")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutRuleError(f"no cell {cell_name} in {origin}")
    return layout, cell


def layer_region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def check_required_layers(cell):
    for name, layer in REQUIRED_LAYERS.items():
        if layer_region(cell, layer).is_empty():
            raise LayoutRuleError(
                f"cell {cell.name} has no {name} ({layer[0]}/{layer[1]}) shapes")


def to_um(cell, value):
    return value * cell.layout().dbu


def centre_um(cell, box):
    centre = box.center()
    return (to_um(cell, centre.x), to_um(cell, centre.y))


# Latch-up ties (LU.b)

def substrate_regions(cell):
    """Return N+ active in PWell, contacted p+ ties and uncontacted taps.

    The derivation follows the kit's deck: PWell is the cell extent less
    NWell, PWell:block and the DigiSub border, N+ active is Activ less pSD
    and nSD:block, a tap is Activ with pSD in PWell.
    """
    activ = layer_region(cell, ACTIV)
    psd = layer_region(cell, PSD)
    digisub = layer_region(cell, DIGISUB)

    # Derive PWell
    digisub_border = digisub - digisub.sized(-1)
    pwell = (db.Region(cell.bbox()) - layer_region(cell, PWELL_BLOCK)
             - layer_region(cell, NWELL) - digisub_border)

    # Split the active area
    nplus = (activ - (psd + layer_region(cell, NSD_BLOCK))) & pwell
    taps = (activ & psd) & pwell
    ties = taps.interacting(layer_region(cell, CONT))
    return nplus, ties, taps.not_interacting(ties)


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([
        db.Point(round(radius * math.cos(number * step)),
                 round(radius * math.sin(number * step)))
        for number in range(CIRCLE_POINTS)])


def beyond(nplus, ties, distance):
    """Return the N+ active farther than distance (dbu) from every tie."""
    if distance == 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(distance)).merged()


def tie_distance(source, cell_name=None):
    """Measure the largest distance from N+ active to a substrate tie."""
    layout, cell = open_cell(source, cell_name)
    check_required_layers(cell)
    nplus, ties, uncontacted = substrate_regions(cell)

    result = TieDistance(0.0)
    if not uncontacted.is_empty():
        result.notes.append(
            f"{uncontacted.count()} p+ tap(s) without a contact are not ties")
    if nplus.is_empty():
        result.notes.append(
            f"cell {cell.name} has no N+ active outside NWell, "
            "tie distance taken as 0")
        return result
    if ties.is_empty():
        raise LayoutRuleError(
            f"cell {cell.name} has N+ active outside NWell and no "
            "contacted substrate tie")

    # Bisect to one database unit on the area left uncovered
    reach = nplus.bbox() + ties.bbox()
    near = 0
    far = math.ceil(math.hypot(reach.width(), reach.height())
                    / math.cos(math.pi / CIRCLE_POINTS)) + 2
    while far - near > 1:
        middle = (near + far) // 2
        if beyond(nplus, ties, middle).is_empty():
            far = middle
        else:
            near = middle

    result.distance_um = to_um(cell, far)
    result.farthest_um = centre_um(cell, beyond(nplus, ties, near).bbox())
    return result


def tie_distance_um(source, cell_name=None):
    return tie_distance(source, cell_name).distance_um


# Wide-line spaces (Mx.e, Mx.f, TM2.bR)

def smallest_space(shapes, wide, min_projection, start):
    """Return the closest edge pair beside a wide line, or None."""
    bbox = shapes.bbox()
    limit = 2 * (bbox.width() + bbox.height())
    distance = start
    while True:
        # Turn shielding off. Each wide line is also in shapes, and its
        # coincident edge there hides a wide neighbour from the check.
        pairs = shapes.separation_check(
            wide, distance, metrics=db.Metrics.Euclidian,
            min_projection=min_projection, shielded=False)
        if not pairs.is_empty():
            return min(pairs.each(), key=lambda pair: pair.distance())
        if distance > limit:
            return None
        distance *= 2


def metal_space(cell, metal):
    """Return the tightest wide-line space of one metal, None if unused."""
    shapes = layer_region(cell, metal.layer)
    if shapes.is_empty():
        return None
    dbu = cell.layout().dbu
    source = shapes.dup()
    for layer in metal.excluded:
        source -= layer_region(cell, layer)

    result = MetalSpace(metal)
    any_wide = False
    for rule in metal.rules:
        half_width = round(rule.width_um / 2 / dbu)
        wide = source.sized(-half_width).sized(half_width)
        if wide.is_empty():
            continue
        any_wide = True

        # Count a run of more than run_um, as the deck does
        min_projection = round(rule.run_um / dbu) + 1
        start = round(rule.space_um / dbu) + round(1.0 / dbu)
        pair = smallest_space(shapes, wide, min_projection, start)
        if pair is None:
            continue
        space = to_um(cell, pair.distance())
        if result.space_um is None or \
                space - rule.space_um < result.margin_um:
            result.rule = rule
            result.space_um = space
            result.where_um = centre_um(cell, pair.bbox())

    first = metal.rules[0]
    if not any_wide:
        result.notes.append(
            f"{metal.name} has no line wider than {first.width_um:g} um")
    elif result.space_um is None:
        result.notes.append(
            f"no {metal.name} runs beside a wide {metal.name} line for "
            f"more than {first.run_um:g} um")
    return result


def wide_spaces(source, cell_name=None):
    """Return the wide-line space of every metal drawn in the cell."""
    layout, cell = open_cell(source, cell_name)
    check_required_layers(cell)
    results = []
    for metal in METALS:
        result = metal_space(cell, metal)
        if result is not None:
            results.append(result)
    return results


def wide_space_margins_um(source, cell_name=None):
    """Return {metal name: smallest space minus required} where judged."""
    return {result.metal.name: result.margin_um
            for result in wide_spaces(source, cell_name)
            if result.margin_um is not None}


# Report

def report(source, cell_name=None):
    """Return the figure and note lines and the error messages."""
    lines = []
    errors = []
    try:
        layout, cell = open_cell(source, cell_name)
        check_required_layers(cell)
    except LayoutRuleError as error:
        return lines, [str(error)]

    # Print to the database unit, so no margin rounds to zero
    digits = max(3, math.ceil(-math.log10(layout.dbu) - 1e-9))

    def figure(name, value):
        return f"{name} = {value:.{digits}f}"

    try:
        tie = tie_distance(cell)
        lines += [f"note: {note}" for note in tie.notes]
        lines.append(figure("tie_distance_um", tie.distance_um))
        if tie.farthest_um is not None:
            lines.append("note: farthest N+ active near ({:.3f}, {:.3f}) um"
                         .format(*tie.farthest_um))
    except LayoutRuleError as error:
        errors.append(str(error))

    margins = []
    for result in wide_spaces(cell):
        lines += [f"note: {note}" for note in result.notes]
        if result.space_um is None:
            continue
        name = result.metal.figure
        lines += [
            figure(f"{name}_wide_space_um", result.space_um),
            figure(f"{name}_wide_space_required_um", result.rule.space_um),
            figure(f"{name}_wide_space_margin_um", result.margin_um),
            "note: {} tightest under {} near ({:.3f}, {:.3f}) um".format(
                result.metal.name, result.rule.name, *result.where_um)]
        margins.append(result.margin_um)
    if margins:
        lines.append(figure("wide_space_margin_um", min(margins)))
    else:
        lines.append("note: no wide line has a neighbour on any metal, "
                     "so no wide-line space is judged")
    return lines, errors


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spaces of a cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        lines, errors = report(args.gds, args.cell)
    except RuntimeError as error:
        lines, errors = [], [f"klayout failed on {args.gds}: {error}"]
    return emit(lines, errors)


def emit(lines, errors):
    """Print the figures and errors of a report, and return the exit code."""
    for line in lines:
        print(line)
    for error in errors:
        print(f"layout_rules: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
