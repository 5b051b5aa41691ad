"""Metal over the gates of the OTA core's matched groups, read from the drawn GDS."""

import ast
import sys
from pathlib import Path

import klayout.db as db

GDS = Path("build/gds/jt_ota.gds")
SCRIPT = Path("layout/jt_ota.py")
LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20)}
METALS = ("met1", "met2", "met3")

# MATCHED GROUPS
# Every member of a group has the same size and the same fingers, so their areas compare directly.
MATCHED = {
    "input devices": ["xwell_a1", "xwell_a2", "xwell_b1", "xwell_b2"],
    "source degeneration": ["xsource_a", "xsource_b"],
    "lvt array": ["xgate_a", "xgate_b", "xsink_a", "xcopy_b", "xbump_a1", "xbump_a2", "xbump_a3",
                  "xbump_a4", "xbump_a5", "xbump_b1"],
    "cascodes": ["xcascode_a", "xcascode_b"],
    "output mirror": ["xmirror_diode", "xmirror_out"],
    "tail mirror": ["xbias_diode", *[f"xtail{i}" for i in range(1, 10)]],
}

# A single met2 track (0.32 um) across one finger of the shortest gate (L = 1 um) covers 0.32 um2.
# The bound is under a third of that, and far above any grid effect on identical pieces.
TOLERANCE_UM2 = 0.1


def placement_rows(script=SCRIPT):
    """Names of the pieces in each device row, bottom to top, from the layout script's tables.

    Only the table assignments are executed, because running the script would draw and write the GDS.
    """
    tables = {"DEVICES", "LVT_ROW", "GROUPS"}
    tree = ast.parse(script.read_text())
    assignments = [node for node in tree.body if isinstance(node, ast.Assign)
                   and any(isinstance(target, ast.Name) and target.id in tables for target in node.targets)]
    namespace = {}
    exec(compile(ast.Module(body=assignments, type_ignores=[]), str(script), "exec"), namespace)
    return [names for group in namespace["GROUPS"] for names in group["rows"]]


def measure(gds=GDS, script=SCRIPT):
    """Gate area and metal area over the gate of every device, summed over its pieces, in um2."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = {name: db.Region(top.begin_shapes_rec(layout.layer(*spec))) for name, spec in LAYERS.items()}
    for shapes in region.values():
        shapes.merge()
    area = lambda shapes: shapes.area() * layout.dbu ** 2

    # pieces by row
    pieces = {}
    for polygon in region["diff"].each():
        box = polygon.bbox()
        pieces.setdefault(box.top, []).append(box)
    rows = placement_rows(script)
    if len(pieces) != len(rows):
        raise ValueError(f"{gds} has {len(pieces)} rows of diffusion, the layout script places {len(rows)}")

    figures = {}
    for names, top_edge in zip(rows, sorted(pieces)):
        boxes = sorted(pieces[top_edge], key=lambda box: box.left)
        if len(boxes) != len(names):
            raise ValueError(f"a row of {gds} has {len(boxes)} pieces, the layout script places {len(names)}: {names}")
        for name, box in zip(names, boxes):
            if name == "dummy":
                continue
            gate = region["poly"] & db.Region(box)
            device = figures.setdefault(name, {"pieces": 0, "gate": 0.0, **{metal: 0.0 for metal in METALS}})
            device["pieces"] += 1
            device["gate"] += area(gate)
            for metal in METALS:
                device[metal] += area(region[metal] & gate)
    return figures


def mismatches(figures, tolerance=TOLERANCE_UM2):
    """Groups whose members differ by more than the tolerance in some metal, with the spread."""
    found = []
    for group, members in MATCHED.items():
        missing = [name for name in members if name not in figures]
        if missing:
            raise ValueError(f"{group}: no drawn gates for {', '.join(missing)}")
        for metal in ("gate", *METALS):
            values = [figures[name][metal] for name in members]
            if max(values) - min(values) > tolerance:
                found.append((group, metal, min(values), max(values)))
    return found


def table(figures):
    lines = ["| Group | Device | Pieces | Gate (um2) | met1 over gate (um2) | met2 over gate (um2) | met3 over gate (um2) |",
             "|---|---|---|---|---|---|---|"]
    for group, members in MATCHED.items():
        for name in members:
            device = figures[name]
            lines.append(f"| {group} | {name} | {device['pieces']} | {device['gate']:.1f} | "
                         + " | ".join(f"{device[metal]:.2f}" for metal in METALS) + " |")
    return "\n".join(lines)


def main(arguments):
    check = "--check" in arguments
    paths = [argument for argument in arguments if not argument.startswith("--")]
    gds = Path(paths[0]) if paths else GDS
    script = Path(paths[1]) if len(paths) > 1 else SCRIPT
    if not gds.exists():
        sys.exit(f"gate_cover: {gds} does not exist (make gds)")
    figures = measure(gds, script)
    print(table(figures))
    found = mismatches(figures)
    for group, metal, low, high in found:
        print(f"gate_cover: {group} {metal} ranges from {low:.2f} to {high:.2f} um2")
    if check and found:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
