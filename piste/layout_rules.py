import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

# (layers, wider than, run above, least space), all in um
WIDE_RULES = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]
SAMPLE_STEP = 0.05


class LayoutError(ValueError):
    pass


def load(path, cell=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise LayoutError(f"{path}: no cell {cell}")
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def latchup_distance(layout, top):
    """Greatest distance in um from N+ active outside NWell to the nearest substrate tie."""
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        raise LayoutError(f"{top.name}: no N+ active outside NWell")
    if ties.is_empty():
        raise LayoutError(f"{top.name}: no substrate tie")
    dbu = layout.dbu
    boxes = [(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
             for b in (polygon.bbox() for polygon in ties.decompose_trapezoids_to_region().each())]
    worst = 0.0
    for polygon in n_plus.each():
        for x, y in _samples(polygon, dbu):
            nearest = min(math.hypot(max(x0 - x, 0.0, x - x1), max(y0 - y, 0.0, y - y1))
                          for x0, y0, x1, y1 in boxes)
            worst = max(worst, nearest)
    return worst


def _samples(polygon, dbu):
    points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
    box = polygon.bbox()
    step = int(round(SAMPLE_STEP / dbu))
    for x in range(box.left, box.right + 1, step):
        for y in range(box.bottom, box.top + 1, step):
            if polygon.inside(db.Point(x, y)):
                points.append((x * dbu, y * dbu))
    return points


def wide_space_violations(layout, top):
    """Pairs of separate shapes closer than the wide-metal space, over each rule."""
    found = set()
    dbu = layout.dbu
    for layers, width, run, space in WIDE_RULES:
        for name in layers:
            if name not in METAL:
                continue
            shapes = list(region(layout, top, METAL[name]).each())
            half = int(round(width / 2 / dbu))
            for i, shape in enumerate(shapes):
                wide = db.Region(shape).sized(-half).sized(half) & db.Region(shape)
                if wide.is_empty():
                    continue
                for j, other in enumerate(shapes):
                    if i == j:
                        continue
                    pairs = wide.separation_check(db.Region(other), int(round(space / dbu)), False,
                                                  db.Metrics.Projection, None, int(round(run / dbu)) + 1)
                    if not pairs.is_empty():
                        found.add((name, width, min(i, j), max(i, j)))
    return len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m piste.layout_rules")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.cell)
        distance = latchup_distance(layout, top)
        violations = wide_space_violations(layout, top)
    except (LayoutError, OSError) as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    print(f"latchup_distance_um = {distance:.3f}")
    print(f"wide_space_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
