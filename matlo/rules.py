"""Two of the kit's layout rules, measured on a built GDS: LU.b and the space beside wide metal.

Run as python3 -m matlo.rules LAYOUT.gds [TOP] [--netlist EXTRACTED]. Prints the violation counts as figures
and exits non-zero when the layout, the kit's layer map or the netlist cannot be read.
"""

import argparse
import math
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# LU.b: every part of an N+ area outside an n-well lies within this distance of a substrate tie
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256

# space beside a wide line: (layers, wider than, parallel run above, least space), all in um
WIDE_RULES = (
    (("Metal1",), 0.3, 1.0, 0.22),
    (("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    (("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    (("TopMetal2",), 5.0, 50.0, 5.0),
)


class LayoutError(RuntimeError):
    pass


def nm(microns):
    return round(microns * 1000)


def layer_map(path=None):
    """{name: (layer, datatype)} of the drawing layers in the kit's layer properties."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise LayoutError("PDK_ROOT is not set, so the kit's layer map cannot be found")
        path = pathlib.Path(root) / LAYER_MAP
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LayoutError(f"cannot read the layer map {path}: {error}") from None
    found = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name") or "", entry.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            found[name.removesuffix(".drawing")] = (int(number), int(datatype))
    wanted = {"Activ", "pSD", "NWell", "Cont", "TopMetal2"} | {f"Metal{n}" for n in range(1, 6)}
    if missing := sorted(wanted - set(found)):
        raise LayoutError(f"the layer map {path} lacks {', '.join(missing)}")
    return found


def read(path, top=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"there is no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if top:
        if not layout.has_cell(top):
            raise LayoutError(f"{path} has no cell {top}")
        cell = layout.cell(top)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name the one to check")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"the cell {cell.name} of {path} is empty")
    return layout, cell


def region(layout, cell, layers, name):
    """The merged shapes of one drawing layer, in nm whatever the file's unit."""
    if name not in layers:
        raise LayoutError(f"the layer map has no {name}")
    found = db.Region(cell.begin_shapes_rec(layout.layer(*layers[name])))
    return found.transformed(db.ICplxTrans(layout.dbu / 0.001)).merged()


def lu_b(layout, cell, layers):
    """(N+ areas outside n-wells, those with some part beyond TIE_REACH_UM of every substrate tie)."""
    active, implant, well, contact = (region(layout, cell, layers, name) for name in ("Activ", "pSD", "NWell", "Cont"))
    outside = active - well
    n_plus = outside - implant
    ties = (outside & implant).interacting(contact)
    reach = nm(TIE_REACH_UM)
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(reach * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)])
    # the inscribed polygon falls short of the circle by a few nm, which errs on the strict side
    covered = db.Region()
    for tie in ties.each():
        covered.insert(db.Region(tie).minkowski_sum(circle))
    beyond = n_plus - covered.merged()
    return n_plus.count(), n_plus.interacting(beyond).count()


def wide_space(layout, cell, layers):
    """(wide lines checked, places where facing edges are closer than the rule allows), over every rule of WIDE_RULES.

    Two wide lines see each other, so each place is counted once whichever line found it.
    """
    checked, violations = 0, set()
    for names, width, run, space in WIDE_RULES:
        for name in names:
            metal = region(layout, cell, layers, name)
            half = nm(width) // 2 + 1
            wide = metal.sized(-half).sized(half) & metal
            for polygon in metal.interacting(wide).each():
                own = db.Region(polygon)
                part = wide & own
                others = metal.interacting(own.sized(nm(space))) - own
                checked += 1
                pairs = part.separation_check(others, nm(space), False, db.Metrics.Projection, None, nm(run) + 1)
                violations |= {(name, str(pair.bbox())) for pair in pairs.each()}
    return checked, len(violations)


def extracted_from(path, cell):
    """The netlist that is simulated must hold the cell checked here."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"cannot read the netlist {path}: {error}") from None
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text):
        raise LayoutError(f"the netlist {path} defines no {cell}, so it is not the layout checked here")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m matlo.rules", description=__doc__.split("\n")[0])
    parser.add_argument("layout")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--layers", help="the kit's layer properties file (default: from PDK_ROOT)")
    parser.add_argument("--netlist", help="the extracted netlist that is simulated, which must define the top cell")
    args = parser.parse_args(argv)
    try:
        layers = layer_map(args.layers)
        layout, cell = read(args.layout, args.top)
        if args.netlist:
            extracted_from(args.netlist, cell.name)
        areas, far = lu_b(layout, cell, layers)
        lines, close = wide_space(layout, cell, layers)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"lu_b_areas = {areas}")
    print(f"lu_b_violations = {far}")
    print(f"wide_lines = {lines}")
    print(f"wide_space_violations = {close}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
