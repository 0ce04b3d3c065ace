"""Distance from every part of N+Activ outside NWell to a substrate tie, against LU.b.

SG13G2's rule LU.b allows at most 20 um from any part of N+Activ in PWell to a pSD tie in
PWell. The kit's deck passes a whole Activ polygon once any of it lies within reach of a tie,
so a tall device can pass there with its far end out of reach. This check takes the rule as
written: a tie reaches a disc of the given radius, drawn as a 64-sided polygon inside the
circle, and any part of N+Activ outside every tie's reach is a miss.

The layers and derivations are the deck's: N+Activ is Activ outside pSD and nSD's block,
a tie is Activ in pSD, and PWell is everything outside NWell and the PWell block. The deck also
cuts DigiSub's edge out of PWell; this check stops on a layout with DigiSub instead. A tie counts
only where contacts and metal join it to the net of the top cell's ground label (VSS by default),
so a tie left floating on its own metal is no tie here.
"""

import argparse
import math
import sys

import klayout.db as db

LU_B_UM = 20.0
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21), (60, 0)
CONT = (6, 0)
# Metal1 to TopMetal2 and the vias between them, bottom up
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT = 25             # the datatype of a metal's labels
GROUND = "VSS"
SIDES = 64


class LatchupError(Exception):
    """Raised for a layout this check cannot judge."""


def grounded(layout, top, ties, ground):
    """The ties that contacts and metal join to the net of the label `ground`."""
    scratch = layout.insert_layer(db.LayerInfo())   # the ties, in memory only
    top.shapes(scratch).insert(ties)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(layer, name):
        index = layout.find_layer(*layer)
        if index is None:
            index = layout.layer(*layer)
        return l2n.make_layer(index, name)

    tie_layer = l2n.make_layer(scratch, "ties")
    cont = make(CONT, "cont")
    metals = [make(layer, f"metal{k}") for k, layer in enumerate(METALS)]
    vias = [make(layer, f"via{k}") for k, layer in enumerate(VIAS)]
    for layer in [tie_layer, cont] + metals + vias:
        l2n.connect(layer)
    l2n.connect(tie_layer, cont)
    l2n.connect(cont, metals[0])
    for k, via in enumerate(vias):
        l2n.connect(metals[k], via)
        l2n.connect(via, metals[k + 1])
    l2n.extract_netlist()

    joined = db.Region()
    found = False
    for metal, layer in zip(metals, METALS):
        index = layout.find_layer(layer[0], TEXT)
        if index is None:
            continue
        for shape in top.shapes(index).each():   # the top cell's own labels, its ports
            if not shape.is_text() or shape.text_string != ground:
                continue
            found = True
            net = l2n.probe_net(metal, shape.text_pos)
            if net is not None:
                joined += l2n.shapes_of_net(net, tie_layer, True)
    if not found:
        raise LatchupError(f"no label {ground} on a metal's text layer in the top cell {top.name}")
    return (ties & joined).merged()


def layers(path, ground=GROUND):
    """N+Activ in PWell and the grounded ties in PWell of the top cell, flattened, in database units."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    if not region(DIGISUB).is_empty():
        raise LatchupError(f"{path}: DigiSub is drawn, and this check does not derive its PWell gap")
    activ = region(ACTIV)
    if activ.is_empty():
        raise LatchupError(f"{path}: no Activ in {top.name}")
    pwell = db.Region(top.bbox()) - region(NWELL) - region(PWELL_BLOCK)
    psd = region(PSD)
    nact = (activ - psd - region(NSD_BLOCK)) & pwell
    ties = ((activ & psd) & pwell).merged()
    return layout.dbu, top.name, nact.merged(), grounded(layout, top, ties, ground)


def disc(radius):
    """A regular polygon inside the circle of the given radius, in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def beyond(nact, ties, radius):
    """Parts of N+Activ that no tie reaches within the radius, in database units."""
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc(radius), False))
    return (nact - reach.merged()).merged()


def measure(path, limit_um=LU_B_UM, ground=GROUND):
    """The worst distance in um to 0.01 um, and the parts beyond the limit as um boxes."""
    dbu, name, nact, ties = layers(path, ground)
    if nact.is_empty():
        raise LatchupError(f"{path}: no N+Activ outside NWell in {name}")
    if ties.is_empty():
        raise LatchupError(f"{path}: no substrate tie joined to {ground} in {name}")
    step = round(0.01 / dbu)
    low, high = 0, round(limit_um / dbu)
    while not beyond(nact, ties, high).is_empty():
        high *= 2
        if high * dbu > 1000:
            raise LatchupError(f"{path}: some N+Activ is over 1 mm from every tie")
    while high - low > step:
        middle = (low + high) // 2
        if beyond(nact, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    misses = []
    for part in beyond(nact, ties, round(limit_um / dbu)).each():
        box = part.bbox()
        misses.append(tuple(round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top)))
    return name, high * dbu, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--limit", type=float, default=LU_B_UM, help="um, LU.b's 20 by default")
    parser.add_argument("--ground", default=GROUND, help="the label of the ties' net, VSS by default")
    args = parser.parse_args(argv)
    try:
        name, worst, misses = measure(args.gds, args.limit, args.ground)
    except LatchupError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    print(f"{name}: every part of N+Activ outside NWell within {worst:.2f} um of a substrate tie on {args.ground} "
          f"(LU.b: {args.limit:g} um); {len(misses)} parts beyond")
    for box in misses:
        print("  beyond: (%.3f, %.3f) to (%.3f, %.3f) um" % box)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
