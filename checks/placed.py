#!/usr/bin/env python3
import argparse
import io
import os
import sys
from fractions import Fraction

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout  # noqa: E402

MET3_PIN = (70, 16)
MET3_LABEL = (70, 5)


def read_block(db, path):
    ly, top = layout.read_gds(db, path)
    layers = layout.layer_numbers(layout.lyp_path())
    bli = ly.find_layer(*layers["boundary"])
    if bli is None:
        raise layout.CheckError(f"{top.name}: no prBoundary layer")
    return ly, top, layout.boundary_box(ly, top, bli, top.name)


# Each case cell placed in the block is copied out with its placement, so that the cell's invariants are judged as
# it lies in the block: its own shapes and its subcell instances go through the instance's transformation.
def cut_out(block_path, folder):
    import klayout.db as db

    ly, top, _ = read_block(db, block_path)
    insts = sorted(top.each_inst(), key=lambda i: (i.cell.name, i.trans.disp.x, i.trans.disp.y))
    if not insts:
        raise layout.CheckError(f"{top.name}: no cell placed in the block")
    os.makedirs(folder, exist_ok=True)
    written = []
    count = {}
    for inst in insts:
        child = inst.cell
        n = count.get(child.name, 0)
        count[child.name] = n + 1
        name = f"{child.name}_at{n}"
        placed = ly.create_cell(name)
        trans = inst.cplx_trans
        for li in ly.layer_indexes():
            for shape in child.shapes(li).each():
                placed.shapes(li).insert(shape, trans)
        for sub in child.each_inst():
            array = sub.cell_inst.dup()
            array.transform(trans)
            placed.insert(array)
        path = os.path.join(folder, name + ".gds")
        options = db.SaveLayoutOptions()
        options.select_cell(placed.cell_index())
        ly.write(path, options)
        written.append(path)
    return written


# The block's pins: met3 pin shapes in the top cell, each touching one edge of the prBoundary, its centre on a
# track along that edge.
def block_pins(block_path, grid, out=sys.stdout):
    import klayout.db as db

    ly, top, box = read_block(db, block_path)
    dbu = Fraction(str(ly.dbu))
    track = Fraction(str(grid["track_um"])) / dbu
    step = Fraction(str(grid["grid_um"])) / dbu
    pli = ly.find_layer(*MET3_PIN)
    tli = ly.find_layer(*MET3_LABEL)
    pins = [s.box for s in top.shapes(pli).each() if s.is_box()] if pli is not None else []
    texts = [s for s in top.shapes(tli).each() if s.is_text()] if tli is not None else []
    if not pins:
        raise layout.CheckError(f"{top.name}: no met3 pin shape in the top cell")
    bad = []
    worst = None
    for b in pins:
        names = sorted(t.text.string for t in texts if b.contains(t.text.trans.disp)) or ["(unlabelled)"]
        pname = ",".join(names)
        edges = [e for e, hit in (("bottom", b.bottom == box.bottom), ("top", b.top == box.top),
                                  ("left", b.left == box.left), ("right", b.right == box.right)) if hit]
        if len(edges) != 1:
            bad.append(f"pin {pname} touches {len(edges)} edges of the boundary, one is due")
            continue
        along = Fraction(b.left + b.right, 2) - box.left if edges[0] in ("bottom", "top") \
            else Fraction(b.bottom + b.top, 2) - box.bottom
        off = abs(along - round(along / track) * track)
        if worst is None or off > worst[0]:
            worst = (off, pname)
        if off >= step:
            bad.append(f"pin {pname} on the {edges[0]} edge is {layout.fmt(off * dbu * 1000)} nm off a track")
    measured = f"{len(pins)} pins"
    if worst is not None:
        measured += f", largest offset {layout.fmt(worst[0] * dbu * 1000)} nm at {worst[1]}"
    print(f"block_pins: {measured}", file=out)
    if bad:
        print(f"FAIL block_pins: {'; '.join(bad)}", file=out)
        return False
    print("PASS block_pins", file=out)
    return True


def run(block_path, folder, out=sys.stdout):
    try:
        grid = layout.read_grid()
        ok = block_pins(block_path, grid, out)
        paths = cut_out(block_path, folder)
    except layout.CheckError as e:
        print(f"ERROR {e}", file=out)
        print("placed: 0 passed, 1 failed", file=out)
        return 1
    report = io.StringIO()
    status = layout.run(paths, out=report)
    out.write(report.getvalue())
    verdicts = [line for line in report.getvalue().splitlines() if line.startswith("layout: ")]
    passed = sum(1 for line in verdicts if line.endswith(" PASS")) + (1 if ok else 0)
    failed = len(paths) + 1 - passed
    print(f"placed: {passed} passed, {failed} failed", file=out)
    return 1 if failed or status else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description="Layout invariants of a block's cells as placed, and its pins.")
    ap.add_argument("gds", help="the block's GDS")
    ap.add_argument("--out", default=os.path.join(layout.ROOT, "build", "placed"), help="folder for the cut-out cells")
    a = ap.parse_args(argv)
    return run(a.gds, a.out)


if __name__ == "__main__":
    sys.exit(main())
