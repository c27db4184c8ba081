import argparse
import sys

import klayout.db as db

# GDS layer and datatype of the drawing layers, from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_LIMIT = 20.0

# (wider than, parallel run above, least space) in um, after the kit's M1.e, M1.f, Mx.e, Mx.f, TM2.bR
WIDE_RULES = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

# Spaces are looked for up to this many times the rule's value
SEARCH_FACTOR = 4.0


class RuleError(Exception):
    pass


class Layout:
    def __init__(self, path):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"cannot read {path}: {error}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.dbu = self.layout.dbu

    def has(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        return index is not None and not self.region(name).is_empty()

    def region(self, name, required=False):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            if required:
                raise RuleError(f"layer {name} ({layer}/{datatype}) is missing")
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        if required and region.is_empty():
            raise RuleError(f"layer {name} ({layer}/{datatype}) is empty")
        return region.merged()

    def um(self, value):
        return int(round(value / self.dbu))


# LATCH-UP

def latchup_distance(layout, limit=LATCHUP_LIMIT, resolution=0.005):
    # N+ and ties as in the kit's deck, but every part of the N+ area must be in reach, where
    # the deck passes an area that touches the reach anywhere. None means no N+ area at all.
    activ = layout.region("Activ", required=True)
    psd = layout.region("pSD", required=True)
    substrate = activ.bbox()
    well = layout.region("NWell") + layout.region("PWell.block")
    outside = db.Region(substrate.enlarged(layout.um(1.0), layout.um(1.0))) - well
    nplus = ((activ - psd - layout.region("nSD.block")) & outside).merged()
    ties = ((activ & psd) & outside).merged()
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return float("inf")

    def covered(distance):
        return (nplus - ties.sized(layout.um(distance))).is_empty()

    # grow the bracket, then halve it
    low, high = 0.0, max(limit, resolution)
    span = nplus.bbox() + ties.bbox()
    reach = (span.width() + span.height()) * layout.dbu
    while not covered(high):
        if high > reach:
            return float("inf")
        low, high = high, high * 2
    while high - low > resolution:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


# WIDE-METAL SPACE

def wide_space(layout, name, wider, run, value):
    # The wide part lies inside the metal, so its own edges would shield every neighbour.
    metal = layout.region(name, required=True)
    half = layout.um(wider / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    pairs = metal.separation_check(
        wide,
        layout.um(value * SEARCH_FACTOR),
        whole_edges=False,
        metrics=db.Region.Euclidian,
        min_projection=layout.um(run) + 1,
        shielded=False,
    )
    best = None
    for pair in pairs.each():
        space = pair.distance() * layout.dbu
        if best is None or space < best[0]:
            centre = pair.bbox().center()
            best = (space, (centre.x * layout.dbu, centre.y * layout.dbu))
    return best


def wide_rule_results(layout, name):
    results = []
    for wider, run, value in WIDE_RULES[name]:
        found = wide_space(layout, name, wider, run, value)
        results.append((wider, run, value, found))
    return results


# REPORT

def check(path, metals, latchup=True):
    layout = Layout(path)
    passed = True

    if latchup:
        distance = latchup_distance(layout)
        if distance is None:
            print("LU.b  no N+ area outside a well")
        else:
            ok = distance <= LATCHUP_LIMIT
            passed &= ok
            print(f"LU.b  largest N+ distance to a substrate tie {distance:.3f} um "
                  f"(at most {LATCHUP_LIMIT:g}) {'pass' if ok else 'FAIL'}")

    for name in metals:
        if name not in WIDE_RULES:
            raise RuleError(f"no wide-metal rule for {name}")
        for wider, run, value, found in wide_rule_results(layout, name):
            label = f"{name} wider than {wider:g} um, run above {run:g} um"
            if found is None:
                print(f"{label}: no space under {value * SEARCH_FACTOR:g} um (at least {value:g}) pass")
                continue
            space, (x, y) = found
            ok = space >= value - 1e-9
            passed &= ok
            print(f"{label}: smallest space {space:.3f} um at ({x:.3f}, {y:.3f}) "
                  f"(at least {value:g}) {'pass' if ok else 'FAIL'}")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spaces of a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("--metals", nargs="*", default=["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"],
                        help="metal layers to measure; each must be drawn")
    parser.add_argument("--no-latchup", action="store_true", help="skip the LU.b measurement")
    args = parser.parse_args(argv)
    try:
        passed = check(args.gds, args.metals, latchup=not args.no_latchup)
    except RuleError as error:
        print(f"error: {error}")
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
