import importlib.util
import io
import os
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "checks"))

spec = importlib.util.spec_from_file_location("placed", os.path.join(ROOT, "checks", "placed.py"))
placed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(placed)
layout = placed.layout

import klayout.db as db  # noqa: E402

TRACK = 460
BOUNDARY = (235, 4)


# a block of 20 by 10 tracks with met3 pins given as (x0, y0, x1, y1, name) in nm
def block(folder, pins, child=None, name="blk"):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    top.shapes(ly.layer(*BOUNDARY)).insert(db.Box(0, 0, 20 * TRACK, 10 * TRACK))
    for x0, y0, x1, y1, label in pins:
        top.shapes(ly.layer(*placed.MET3_PIN)).insert(db.Box(x0, y0, x1, y1))
        top.shapes(ly.layer(*placed.MET3_LABEL)).insert(db.Text(label, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))
    if child:
        child(ly, top)
    path = os.path.join(folder, name + ".gds")
    ly.write(path)
    return path


def bottom_pin(x_nm, label):
    return (x_nm - 165, 0, x_nm + 165, 330, label)


def pins_of(path):
    out = io.StringIO()
    ok = placed.block_pins(path, layout.read_grid(), out)
    return ok, out.getvalue().splitlines()


class BlockPins(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def test_on_track(self):
        ok, lines = pins_of(block(self.dir, [bottom_pin(3 * TRACK, "A"), bottom_pin(5 * TRACK, "B")]))
        self.assertTrue(ok, lines)
        self.assertEqual(lines[0], "block_pins: 2 pins, largest offset 0 nm at A")

    def test_under_one_step_off(self):
        ok, lines = pins_of(block(self.dir, [bottom_pin(3 * TRACK + 4, "A")]))
        self.assertTrue(ok, lines)

    def test_one_step_off(self):
        ok, lines = pins_of(block(self.dir, [bottom_pin(3 * TRACK + 5, "A")]))
        self.assertFalse(ok)
        self.assertEqual(lines[-1], "FAIL block_pins: pin A on the bottom edge is 5 nm off a track")

    def test_worst_either_order(self):
        for order in ((0, 20), (20, 0)):
            with self.subTest(order=order):
                pins = [bottom_pin(3 * TRACK + order[0], "A"), bottom_pin(6 * TRACK + order[1], "B")]
                ok, lines = pins_of(block(self.dir, pins))
                self.assertFalse(ok)
                self.assertEqual(lines[0], f"block_pins: 2 pins, largest offset 20 nm at {'B' if order[1] else 'A'}")

    def test_top_edge(self):
        ok, lines = pins_of(block(self.dir, [(2 * TRACK - 165, 10 * TRACK - 330, 2 * TRACK + 165, 10 * TRACK, "V")]))
        self.assertTrue(ok, lines)

    def test_inside(self):
        ok, lines = pins_of(block(self.dir, [(3 * TRACK - 165, 100, 3 * TRACK + 165, 430, "A")]))
        self.assertFalse(ok)
        self.assertEqual(lines[-1], "FAIL block_pins: pin A touches 0 edges of the boundary, one is due")

    def test_corner(self):
        ok, lines = pins_of(block(self.dir, [(0, 0, 330, 330, "A")]))
        self.assertFalse(ok)
        self.assertIn("touches 2 edges", lines[-1])

    def test_no_pin(self):
        with self.assertRaisesRegex(layout.CheckError, "no met3 pin shape"):
            pins_of(block(self.dir, []))

    def test_missing_file(self):
        with self.assertRaisesRegex(layout.CheckError, "no such file"):
            pins_of(os.path.join(self.dir, "none.gds"))

    def test_garbled_file(self):
        path = os.path.join(self.dir, "garbled.gds")
        with open(path, "wb") as f:
            f.write(b"\x00\x06\x00\x02\x00\x07garbled")
        with self.assertRaisesRegex(layout.CheckError, "unreadable GDS"):
            pins_of(path)

    def test_run_error_counts_a_failure(self):
        out = io.StringIO()
        self.assertEqual(placed.run(os.path.join(self.dir, "none.gds"), self.dir, out), 1)
        self.assertEqual(out.getvalue().splitlines()[-1], "placed: 0 passed, 1 failed")


class CutOut(unittest.TestCase):
    def test_flipped_instance_keeps_its_place(self):
        folder = tempfile.mkdtemp()

        def child(ly, top):
            leaf = ly.create_cell("leaf")
            leaf.shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 100, 50))
            cell = ly.create_cell("cell")
            cell.shapes(ly.layer(*BOUNDARY)).insert(db.Box(0, 0, 4 * TRACK, 2 * TRACK))
            cell.shapes(ly.layer(69, 20)).insert(db.Box(0, 0, 200, 100))
            cell.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Point(300, 200))))
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, db.Point(TRACK, 5 * TRACK))))

        path = block(folder, [bottom_pin(3 * TRACK, "A")], child)
        written = placed.cut_out(path, folder)
        self.assertEqual([os.path.basename(p) for p in written], ["cell_at0.gds"])
        ly = db.Layout()
        ly.read(written[0])
        top = ly.top_cells()[0]
        self.assertEqual(top.name, "cell_at0")
        own = lambda layer: [s.box for s in top.shapes(ly.layer(*layer)).each()]
        self.assertEqual(own(BOUNDARY), [db.Box(TRACK, 3 * TRACK, 5 * TRACK, 5 * TRACK)])
        self.assertEqual(own((69, 20)), [db.Box(TRACK, 5 * TRACK - 100, TRACK + 200, 5 * TRACK)])
        self.assertEqual(top.bbox_per_layer(ly.layer(68, 20)),
                         db.Box(TRACK + 300, 5 * TRACK - 250, TRACK + 400, 5 * TRACK - 200))


if __name__ == "__main__":
    unittest.main()
