import importlib.util
import os
import random
import re
import subprocess
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECKER = os.path.join(ROOT, "checks", "layout.py")
FIXDIR = os.path.join(ROOT, "build", "fixtures")


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


layout = _load("layout", CHECKER)
draw = _load("fixtures_draw", os.path.join(ROOT, "tests", "fixtures", "draw.py"))

_paths = {}
_runs = {}


def setUpModule():
    _paths.update(draw.draw_all(FIXDIR))


def check(*args):
    key = tuple(args)
    if key not in _runs:
        p = subprocess.run([sys.executable, CHECKER, *args], cwd=ROOT, capture_output=True, text=True, timeout=120)
        _runs[key] = (p.returncode, p.stdout.splitlines(), p.stderr)
    return _runs[key]


def fixture(name):
    return check(_paths[name])


def line(lines, head):
    found = [s for s in lines if s.startswith(head)]
    if len(found) != 1:
        raise AssertionError(f"expected one line starting '{head}', got {len(found)}:\n" + "\n".join(lines))
    return found[0]


class Base(unittest.TestCase):
    def assertPass(self, name):
        rc, lines, err = fixture(name)
        self.assertEqual(lines[-1], f"layout: {name} PASS", "\n".join(lines) + err)
        self.assertEqual(rc, 0)
        for inv in layout.INVARIANTS:
            self.assertIn(f"PASS {inv}", lines)

    def assertFails(self, name, invariant, alone=True):
        rc, lines, err = fixture(name)
        self.assertNotEqual(rc, 0, "\n".join(lines))
        self.assertTrue(line(lines, f"FAIL {invariant}:"))
        if alone:
            self.assertEqual(lines[-1], f"layout: {name} FAIL ({invariant})", "\n".join(lines))
        else:
            self.assertRegex(lines[-1], rf"^layout: {name} FAIL \(.*\b{invariant}\b.*\)$")
        return lines

    def assertUndecided(self, name, measured, found, what, units):
        """NAME fails orientation, among others, on a row whose FOUND gates or bodies (WHAT) fall short of UNITS."""
        lines = self.assertFails(name, "orientation", alone=False)
        self.assertEqual(line(lines, "orientation:"), f"orientation: {measured}")
        self.assertEqual(line(lines, "FAIL orientation"),
                         f"FAIL orientation: cannot decide: {found} {what} were extracted where row 0 holds {units} units")

    def assertFailsWith(self, name, *invariants):
        rc, lines, err = fixture(name)
        self.assertNotEqual(rc, 0, "\n".join(lines))
        self.assertEqual(lines[-1], f"layout: {name} FAIL ({', '.join(invariants)})", "\n".join(lines) + err)
        for inv in layout.INVARIANTS:
            self.assertIn(f"FAIL {inv}" if inv in invariants else f"PASS {inv}",
                          [s.split(":")[0] for s in lines], inv)
        return lines

    def assertError(self, rc, lines, label, pattern):
        self.assertNotEqual(rc, 0, "\n".join(lines))
        self.assertRegex(line(lines, "ERROR"), pattern)
        self.assertEqual(lines[-1], f"layout: {label} FAIL (error)")
        for inv in layout.INVARIANTS:
            self.assertNotIn(f"PASS {inv}", lines)


class TestInputs(Base):
    def test_layers_come_from_the_lyp(self):
        # architecture section 7 names poly_res 66/13 and urpm 79/20; the reader finds them by name in the kit's file
        layers = layout.layer_numbers(layout.lyp_path())
        self.assertEqual(layers["poly_res"], (66, 13))
        self.assertEqual(layers["urpm"], (79, 20))
        self.assertEqual(set(layers), set(layout.LAYER_NAMES))

    def test_grid_from_grid_tcl(self):
        g = layout.read_grid()
        self.assertEqual(g["track_um"], layout.Fraction(46, 100))
        self.assertEqual(g["grid_um"], layout.Fraction(5, 1000))
        self.assertEqual(g["unit_tracks"], 11)
        self.assertEqual(g["res_tracks"], 4)

    def test_area_centroid_hand_calculation(self):
        import klayout.db as db
        # L shape = [0,20]x[0,10] (area 200 nm2, centroid (10, 5)) + [0,10]x[10,20] (area 100 nm2, centroid (5, 15)):
        # area 300 nm2; x = (200*10 + 100*5) / 300 = 25/3 nm; y = (200*5 + 100*15) / 300 = 25/3 nm.
        L = db.Polygon([db.Point(0, 0), db.Point(20, 0), db.Point(20, 10), db.Point(10, 10), db.Point(10, 20),
                        db.Point(0, 20)])
        a, sx, sy = layout.poly_area_centroid(L)
        self.assertEqual((a, sx / a, sy / a), (300, layout.Fraction(25, 3), layout.Fraction(25, 3)))
        # [0,30]x[0,40] with the hole [10,20]x[10,20]: area 1200 - 100 = 1100 nm2;
        # x = (1200*15 - 100*15) / 1100 = 15 nm; y = (1200*20 - 100*15) / 1100 = 22500/1100 = 225/11 nm.
        ring = db.Polygon(db.Box(0, 0, 30, 40))
        ring.insert_hole(db.Box(10, 10, 20, 20))
        a, sx, sy = layout.poly_area_centroid(ring)
        self.assertEqual((a, sx / a, sy / a), (1100, 15, layout.Fraction(225, 11)))

    def test_missing_file(self):
        rc, lines, _ = check(os.path.join(FIXDIR, "no_such_cell.gds"))
        self.assertError(rc, lines, "no_such_cell", r"no such file")

    def test_garbled_file(self):
        rnd = random.Random(20261225)
        path = os.path.join(FIXDIR, "garbled.gds")
        with open(path, "wb") as f:
            f.write(bytes(rnd.randrange(256) for _ in range(4096)))
        rc, lines, _ = check(path)
        self.assertError(rc, lines, "garbled", r"unreadable GDS")

    def test_truncated_file(self):
        with open(_paths["fx_mirror_n_d1"], "rb") as f:
            data = f.read()
        path = os.path.join(FIXDIR, "truncated.gds")
        with open(path, "wb") as f:
            f.write(data[: len(data) // 2])
        rc, lines, _ = check(path)
        self.assertError(rc, lines, "truncated", r"unreadable GDS")

    def test_no_top_cell(self):
        rc, lines, _ = fixture("fx_err_empty_d1")
        self.assertError(rc, lines, "fx_err_empty_d1", r"0 top cells")

    def test_two_top_cells(self):
        rc, lines, _ = fixture("fx_err_twotops_d1")
        self.assertError(rc, lines, "fx_err_twotops_d1", r"2 top cells")

    def test_no_boundary(self):
        rc, lines, _ = fixture("fx_err_noboundary_d1")
        self.assertError(rc, lines, "fx_err_noboundary_d1", r"no prBoundary shape in the top cell$")

    def test_subcell_boundary_is_ignored(self):
        # the fixture sits in a subcell whose own prBoundary lies half a track (230 nm) inside the top cell's:
        # measured from the top cell's boundary every pin is on a track crossing
        self.assertPass("fx_sub_boundary_d1")
        rc, lines, _ = fixture("fx_sub_boundary_d1")
        self.assertRegex(line(lines, "pin_grid:"), r"^pin_grid: 4 pins, largest offset 0 nm ")

    def test_only_a_subcell_boundary(self):
        rc, lines, _ = fixture("fx_err_subboundary_d1")
        self.assertError(rc, lines, "fx_err_subboundary_d1",
                         r"no prBoundary shape in the top cell \(1 prBoundary shape in its subcells, which do not "
                         r"count\)$")

    def test_no_devices(self):
        rc, lines, _ = fixture("fx_err_nodevices_d1")
        self.assertError(rc, lines, "fx_err_nodevices_d1", r"no devices")

    def test_dummies_only(self):
        rc, lines, _ = fixture("fx_err_alldummies_d1")
        self.assertError(rc, lines, "fx_err_alldummies_d1", r"no devices: all 2 units are dummies")

    def test_label_without_pin_shape(self):
        rc, lines, _ = fixture("fx_err_labeloff_d1")
        self.assertError(rc, lines, "fx_err_labeloff_d1", r"pin label 'D1' .* has no met2.pin shape")

    def test_layer_missing_from_lyp(self):
        with open(layout.lyp_path(), encoding="utf-8") as f:
            text = f.read()
        self.assertEqual(text.count("<name>met2.pin - "), 1)
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "cut.lyp")
            with open(path, "w", encoding="utf-8") as f:
                f.write(text.replace("<name>met2.pin - ", "<name>met2.pinx - "))
            rc, lines, _ = check(_paths["fx_mirror_n_d1"], "--lyp", path)
        self.assertError(rc, lines, "fx_mirror_n_d1", r"no entry named met2\.pin$")

    def test_lyp_missing(self):
        rc, lines, _ = check(_paths["fx_mirror_n_d1"], "--lyp", os.path.join(FIXDIR, "none.lyp"))
        self.assertError(rc, lines, "fx_mirror_n_d1", r"cannot read")

    def test_grid_without_track(self):
        with open(layout.GRID_TCL, encoding="utf-8") as f:
            text = f.read()
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "grid.tcl")
            with open(path, "w", encoding="utf-8") as f:
                f.write(re.sub(r"(?m)^\s*variable track .*$", "", text))
            rc, lines, _ = check(_paths["fx_mirror_n_d1"], "--grid", path)
        self.assertError(rc, lines, "fx_mirror_n_d1", r"no 'variable track' line")

    def grid_run(self, pattern, repl):
        with open(layout.GRID_TCL, encoding="utf-8") as f:
            text = f.read()
        self.assertRegex(text, pattern)
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "grid.tcl")
            with open(path, "w", encoding="utf-8") as f:
                f.write(re.sub(pattern, repl, text))
            return check(_paths["fx_mirror_n_d1"], "--grid", path)

    def test_grid_without_unit_tracks(self):
        rc, lines, _ = self.grid_run(r"(?m)^\s*variable unit_tracks .*$", "")
        self.assertError(rc, lines, "fx_mirror_n_d1", r"no 'variable unit_tracks' line")

    def test_grid_unit_tracks_not_whole(self):
        rc, lines, _ = self.grid_run(r"(?m)^(\s*variable unit_tracks) 11 ", r"\1 11.5 ")
        self.assertError(rc, lines, "fx_mirror_n_d1", r"variable unit_tracks '11.5' is not a whole number")

    def test_grid_without_resistor_footprint(self):
        rc, lines, _ = self.grid_run(r"(?m)^\s*variable res_tracks_x .*$", "")
        self.assertError(rc, lines, "fx_mirror_n_d1", r"no 'variable res_tracks_x' line")

    def test_grid_resistor_footprint_not_whole(self):
        rc, lines, _ = self.grid_run(r"(?m)^(\s*variable res_tracks_x) 4 ", r"\1 4.5 ")
        self.assertError(rc, lines, "fx_mirror_n_d1", r"variable res_tracks_x '4.5' is not a whole number")

    def test_unknown_gds_layer_is_ignored(self):
        rc, lines, _ = fixture("fx_extra_layer_d1")
        self.assertEqual((rc, lines[-1]), (0, "layout: fx_extra_layer_d1 PASS"), "\n".join(lines))

    def test_several_files_one_run(self):
        rc, lines, _ = check(_paths["fx_mirror_n_d1"], _paths["fx_dum_left_d1"])
        self.assertNotEqual(rc, 0)
        verdicts = [s for s in lines if s.startswith("layout: ")]
        self.assertEqual(verdicts, ["layout: fx_mirror_n_d1 PASS", "layout: fx_dum_left_d1 FAIL (dummies)"])


class TestCentroid(Base):
    def test_base_passes(self):
        self.assertPass("fx_mirror_n_d1")
        rc, lines, _ = fixture("fx_mirror_n_d1")
        self.assertIn("largest partner offset 0 nm", line(lines, "centroid:"))

    def test_one_device_passes_with_a_note(self):
        # row D A A D: one device of 2 units, so no two devices are partners
        self.assertPass("fx_cen_one_d1")
        rc, lines, _ = fixture("fx_cen_one_d1")
        self.assertEqual(line(lines, "centroid:"), "centroid: no partner group: 1 device")
        self.assertRegex(line(lines, "devices:"), r"2 dummies, 1 device$")

    def test_one_grid_step_passes_hand_calculation(self):
        # Row D A B B A D, unit pitch 5060 nm; gate area 4000 nm x 4000 nm in every unit.
        # A's unit in column 1 is moved by (+10 nm, +5 nm); A's other unit (column 4) stays.
        # A's centroid: x = (x1 + 10 + x4) / 2 = (x1 + x4) / 2 + 5 nm; y = (y + 5 + y) / 2 = y + 2.5 nm.
        # B (columns 2 and 3): x = (x2 + x3) / 2 = (x1 + x4) / 2, since x2 + x3 = x1 + x4; y unchanged.
        # Offset A - B: x 5 nm, y 2.5 nm; largest 5 nm = one grid step (0.005 um): not more, so centroid passes.
        # The moved unit is off its pitch: pitch fails.
        lines = self.assertFailsWith("fx_cen_step1_d1", "pitch")
        self.assertIn("largest partner offset 5 nm (x 5 nm, y 2.5 nm)", line(lines, "centroid:"))

    def test_two_grid_steps_fail(self):
        # A's unit moved by +20 nm: A's centroid moves by 10 nm = two grid steps.
        lines = self.assertFailsWith("fx_cen_step2_d1", "centroid", "pitch")
        self.assertIn("largest partner offset 10 nm (x 10 nm, y 0 nm)", line(lines, "centroid:"))

    def test_worst_axis_x_then_y(self):
        # moved by (40, 20) nm: offset (20, 10) nm; moved by (20, 40) nm: offset (10, 20) nm; both report 20 nm
        lx = self.assertFailsWith("fx_cen_xlarge_d1", "centroid", "pitch")
        ly = self.assertFailsWith("fx_cen_ylarge_d1", "centroid", "pitch")
        self.assertIn("largest partner offset 20 nm (x 20 nm, y 10 nm)", line(lx, "centroid:"))
        self.assertIn("largest partner offset 20 nm (x 10 nm, y 20 nm)", line(ly, "centroid:"))

    def test_worst_pair_in_both_orders(self):
        # Rows A B C / C B A share the centroid; A moved by +10 nm, C by +40 nm: pairs A-B 10, A-C 30, B-C 40 nm.
        # Reversed (A +40, C +10): A-B 40, A-C 30, B-C 10 nm. The worst pair is reported in both orders.
        # These two fixtures have no dummies (6 units in 2 rows), so dummies fails there too; pitch fails too.
        c = self.assertFails("fx_cen_three_cfar_d1", "centroid", alone=False)
        a = self.assertFails("fx_cen_three_afar_d1", "centroid", alone=False)
        lc, la = line(c, "centroid:"), line(a, "centroid:")
        self.assertIn("largest partner offset 40 nm (x 40 nm, y 0 nm)", lc)
        self.assertIn("largest partner offset 40 nm (x 40 nm, y 0 nm)", la)
        self.assertRegex(lc, r"sd=D[12]/S .* and .*sd=D[12]/S ")
        self.assertRegex(la, r"sd=D[01]/S .* and .*sd=D[01]/S ")

    def test_swap_hand_calculation(self):
        # Series fixture D A1 B1 B2 A2 D, swapped to D B1 A1 B2 A2 D: A in columns 2 and 4, B in columns 1 and 3.
        # Centroid x: A = x0 + 5060 nm * (2 + 4) / 2 = x0 + 15180 nm; B = x0 + 5060 nm * (1 + 3) / 2 = x0 + 10120 nm.
        # Offset 15180 nm - 10120 nm = 5060 nm in x, 0 nm in y.
        lines = self.assertFails("fx_series_n_swap_d1", "centroid")
        self.assertIn("largest partner offset 5060 nm (x 5060 nm, y 0 nm)", line(lines, "centroid:"))


class TestDummies(Base):
    def test_name_field(self):
        self.assertEqual(layout.cell_dummies("dm_mirror_n_2x8_cc_r2_d2"), 2)
        self.assertEqual(layout.cell_dummies("dm_mirror_n_1x4_cc_r2_d2_ss"), 2)
        self.assertEqual(layout.cell_dummies("dm_pair_top_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2"), 2)
        self.assertEqual(layout.cell_dummies("dm_mirror_n_1x4_cc_r2"), 0)       # no field: asks 0
        self.assertEqual(layout.cell_dummies("dm_ring_n_plain_nfet_netS"), 0)
        self.assertEqual(layout.cell_dummies("x_diffpair"), 0)
        self.assertIsNone(layout.cell_dummies("x_d1_d2"))                     # fields disagree, both orders
        self.assertIsNone(layout.cell_dummies("x_d2_d1"))
        self.assertIsNone(layout.cell_dummies("x_d0"))                        # N >= 1 is needed
        self.assertIsNone(layout.cell_dummies("x_d0_d0"))
        self.assertEqual(layout.dummy_fields("dm_pair_right_a_d1_b_d1"), [1, 1])

    def test_one_per_end_passes(self):
        rc, lines, _ = fixture("fx_mirror_n_d1")
        self.assertRegex(line(lines, "dummies:"), r"^dummies: asked 1 per end; row 0 \(.*6 units\): left 1, right 1$")

    def test_left_end_missing(self):
        lines = self.assertFails("fx_dum_left_d1", "dummies")
        self.assertRegex(line(lines, "dummies:"), r"left 0, right 1$")
        self.assertIn("row 0 left end 0", line(lines, "FAIL dummies"))

    def test_right_end_missing(self):
        lines = self.assertFails("fx_dum_right_d1", "dummies")
        self.assertRegex(line(lines, "dummies:"), r"left 1, right 0$")
        self.assertIn("row 0 right end 0", line(lines, "FAIL dummies"))

    def test_asked_two_has_one(self):
        lines = self.assertFails("fx_dum_asks2_d2", "dummies")
        self.assertRegex(line(lines, "dummies:"), r"^dummies: asked 2 per end; .*left 1, right 1$")

    def test_name_without_field_cannot_decide(self):
        # no _dN field asks 0 dummies; the cell holds 2: cannot decide
        lines = self.assertFails("fx_dum_noname", "dummies")
        self.assertRegex(line(lines, "dummies:"), r"^dummies: asked 0 \(no _dN in the name\), found 2; ")
        self.assertIn("cannot decide: cell name 'fx_dum_noname' has no _dN field but the cell holds 2 dummy units",
                      line(lines, "FAIL dummies"))

    def test_name_without_field_no_dummies_passes(self):
        self.assertPass("fx_dum_none")
        rc, lines, _ = fixture("fx_dum_none")
        self.assertRegex(line(lines, "dummies:"),
                         r"^dummies: asked 0 \(no _dN in the name\), found 0; row 0 \(.*4 units\): left 0, right 0$")

    def test_fields_disagree_both_orders(self):
        for name, fields in (("fx_dum_mixed_d1_d2", "_d1, _d2"), ("fx_dum_mixed_d2_d1", "_d2, _d1")):
            with self.subTest(fixture=name):
                lines = self.assertFails(name, "dummies")
                self.assertIn(f"asked ? per end (fields {fields})", line(lines, "dummies:"))
                self.assertIn(f"cannot decide: the _dN fields of cell name '{name}' ({fields}) disagree",
                              line(lines, "FAIL dummies"))

    def test_fields_disagree_even_when_both_counts_are_met(self):
        # 2 dummies at each end meet both _d1 and _d2; the request is still undecided
        lines = self.assertFails("fx_dum_mixed2_d1_d2", "dummies")
        self.assertRegex(line(lines, "dummies:"), r"left 2, right 2$")

    def test_equal_fields_pass(self):
        self.assertPass("fx_dum_twice_d2_d2")
        rc, lines, _ = fixture("fx_dum_twice_d2_d2")
        self.assertRegex(line(lines, "dummies:"), r"^dummies: asked 2 per end; row 0 \(.*8 units\): left 2, right 2$")


class TestOrientation(Base):
    def test_one_direction_passes(self):
        rc, lines, _ = fixture("fx_mirror_n_d1")
        self.assertEqual(line(lines, "orientation:"), "orientation: MOS channel 0 deg (6 gates); 6 MOS unit footprints")

    def test_left_unit_turned(self):
        lines = self.assertFails("fx_ori_left_d1", "orientation")
        self.assertEqual(line(lines, "orientation:"),
                         "orientation: MOS channel 0 deg (5 gates); MOS channel 90 deg (1 gate); 6 MOS unit footprints")

    def test_right_unit_turned(self):
        lines = self.assertFails("fx_ori_right_d1", "orientation")
        self.assertEqual(line(lines, "orientation:"),
                         "orientation: MOS channel 0 deg (5 gates); MOS channel 90 deg (1 gate); 6 MOS unit footprints")

    def test_resistor_bodies_one_way(self):
        # the body's current runs from head to head, in y: 90 degrees, as a gate whose channel runs in y
        self.assertPass("fx_res_d1")
        rc, lines, _ = fixture("fx_res_d1")
        self.assertEqual(line(lines, "orientation:"),
                         "orientation: resistor body 90 deg (6 bodies); 6 resistor unit footprints")

    def test_resistor_body_turned(self):
        # one body keeps its box and its nets, but its heads lie left and right of it: its current runs in x
        lines = self.assertFails("fx_ori_res_d1", "orientation")
        self.assertEqual(line(lines, "orientation:"),
                         "orientation: resistor body 0 deg (1 body); resistor body 90 deg (5 bodies); 6 resistor unit "
                         "footprints")
        self.assertEqual(line(lines, "FAIL orientation"), "FAIL orientation: resistor bodies differ in direction")

    def test_interdigitated_resistor_array_passes(self):
        self.assertPass("fx_res_id_d2")
        rc, lines, _ = fixture("fx_res_id_d2")
        self.assertEqual(line(lines, "orientation:"),
                         "orientation: resistor body 90 deg (12 bodies); 12 resistor unit footprints")

    def test_resistor_unit_turned_in_place(self):
        # unit 4 turned about its own centre: its body, 3.6 um long, now lies across both neighbours' bodies and
        # the three merge into one body with four heads, which the extraction leaves out; the nine bodies left
        # all run at 90 degrees
        self.assertUndecided("fx_ori_res_spun_d2", "resistor body 90 deg (9 bodies); 12 resistor unit footprints",
                             9, "resistor bodies", 12)

    def test_one_body_short(self):
        # the outer left dummy moved 460 nm right: its body merges with the next dummy's, 2.79 um wide, two
        # footprints that make one resistor
        self.assertUndecided("fx_ori_res_short_d2", "resistor body 90 deg (11 bodies); 12 resistor unit footprints",
                             11, "resistor bodies", 12)

    def test_two_bodies_in_one_footprint(self):
        # two strips of one unit are two bodies, each judged; it is the pitch check that refuses them
        lines = self.assertFails("fx_ori_res_over_d2", "pitch", alone=False)
        self.assertIn("PASS orientation", lines)
        self.assertEqual(line(lines, "orientation:"),
                         "orientation: resistor body 90 deg (13 bodies); 13 resistor unit footprints")
        self.assertIn("row 0 units 4 and 5 share a column", line(lines, "FAIL pitch"))

    def test_footprints_held_by_width(self):
        # resistor unit pitch 1840 nm: a body of 1410 nm, a merged body just inside and just past two pitches
        for width, held in ((1410, 1), (1840, 1), (1841, 2), (3680, 2), (3681, 3)):
            with self.subTest(width=width):
                self.assertEqual(layout.footprints_held(width, 1840), held)

    def test_one_gate_short(self):
        # the outer left dummy's gate merged with the next dummy's: one device of both
        self.assertUndecided("fx_ori_mos_short_d2", "MOS channel 0 deg (7 gates); 8 MOS unit footprints",
                             7, "MOS gates", 8)

    def test_body_without_a_device(self):
        # a resistor body with no heads above the ring, from which no device is extracted
        lines = self.assertFails("fx_ori_stray_body_d1", "orientation")
        self.assertEqual(line(lines, "orientation:"),
                         "orientation: MOS channel 0 deg (6 gates); 6 MOS unit footprints; 1 resistor unit footprint")
        self.assertEqual(line(lines, "FAIL orientation"), "FAIL orientation: cannot decide: 0 resistor bodies were "
                         "extracted where outside the rings row 0 holds 1 unit")


class TestRing(Base):
    def test_closed_ring_passes(self):
        rc, lines, _ = fixture("fx_mirror_n_d1")
        self.assertEqual(line(lines, "ring:"),
                         "ring: 1 ring, 0 interior strips, 6 units; ring 0 (0.46, 0.46 to 33.58, 9.2 um): tap 1 hole, "
                         "hole encloses 6 of 6 units, 0 interior strips, li1 1 polygon 1 hole, hole encloses 6 of 6, "
                         "met1 1 polygon 1 hole, hole encloses 6 of 6, own contacts to a pin (licon/mcon) bottom 1/1, "
                         "top 1/1, left 1/1, right 1/1, pin B, net B reaches pin B")

    def test_tap_gap_of_one_grid_step(self):
        # a 5 nm cut through the tap loop: the ring is a tap polygon with 0 holes, outside every ring's hole
        lines = self.assertFails("fx_ring_gap_tap_d1", "ring")
        self.assertIn("ring: 0 rings, 0 interior strips, 6 units; tap polygon (0.46, 0.46 to 33.58, 9.2 um) with 0 "
                      "holes outside every ring's hole; 6 units in no ring's hole", line(lines, "ring:"))
        self.assertIn("no ring", line(lines, "FAIL ring"))
        self.assertIn("has no hole and lies in no ring's hole: a broken ring", line(lines, "FAIL ring"))

    def test_strap_gap_of_one_grid_step(self):
        for key in ("li1", "met1"):
            with self.subTest(layer=key):
                lines = self.assertFails(f"fx_ring_gap_{key}_d1", "ring")
                self.assertIn(f"{key} 1 polygon 0 holes,", line(lines, "ring:"))
                self.assertEqual(line(lines, "FAIL ring"),
                                 f"FAIL ring: ring 0 {key} is 1 polygon with 0 holes, not one loop with one hole")

    def test_strap_hole_leaves_a_unit_outside(self):
        # a li1 tongue from the ring over the first unit's gate: li1 is still one loop, its hole holds 5 of 6 units
        lines = self.assertFails("fx_ring_li1_tongue_d1", "ring")
        self.assertIn("li1 1 polygon 1 hole, hole encloses 5 of 6,", line(lines, "ring:"))
        self.assertEqual(line(lines, "FAIL ring"), "FAIL ring: ring 0 li1 hole leaves 1 of its 6 units outside")

    def test_untied(self):
        # the ring net's buses end short of the ring: the ring is the substrate net alone, with no pin label;
        # the dummies' bodies are then apart from their other terminals, so dummies fails too
        lines = self.assertFails("fx_ring_untied_d1", "ring", alone=False)
        self.assertIn("net $SUBSTRATE reaches no pin", line(lines, "ring:"))
        self.assertIn("the ring net reaches no pin label", line(lines, "FAIL ring"))
        self.assertIn("bottom 0/0, top 0/0, left 0/0, right 0/0, pin none", line(lines, "ring:"))

    def test_unit_outside(self):
        lines = self.assertFails("fx_ring_outside_d1", "ring", alone=False)
        # 5 units inside the ring, one more above it
        text = line(lines, "ring:")
        self.assertIn("tap 1 hole, hole encloses 5 of 6 units", text)
        self.assertIn("; 1 unit in no ring's hole", text)
        self.assertEqual(line(lines, "FAIL ring"), "FAIL ring: 1 unit outside every ring's hole")

    def test_units_in_two_rings(self):
        # a second tap loop (tap only) around the cell's ring: the units lie in the holes of both rings
        lines = self.assertFails("fx_ring_nested_d1", "ring")
        self.assertTrue(line(lines, "ring:").startswith("ring: 2 rings, 0 interior strips, 6 units; "))
        self.assertIn("; 6 units in the holes of two or more rings", line(lines, "ring:"))
        reasons = line(lines, "FAIL ring")
        self.assertEqual(line(lines, "ring:").count("tap 1 hole, hole encloses 6 of 6 units"), 2)
        for r in ("ring 0 li1 is 0 polygons with 0 holes", "6 units in the holes of two or more rings"):
            self.assertIn(r, reasons)

    def test_ring_around_no_unit(self):
        # a closed tap, li1 and met1 loop above the cell's ring, tied by its own contacts and met2 to the ring
        # net: a second ring that guards nothing
        lines = self.assertFails("fx_ring_stray_d1", "ring")
        self.assertIn("2 rings", line(lines, "ring:"))
        self.assertEqual(line(lines, "FAIL ring"), "FAIL ring: ring 1 encloses no unit")


class TestStrips(Base):
    def test_interior_strip_passes(self):
        # 2 rows; a p-tap strip under row 1, tied by met1 pads to the ring net's bus below: one strip, one ring
        for name in ("fx_strip_n_d1", "fx_strip_p_d1"):
            with self.subTest(fixture=name):
                self.assertPass(name)
                rc, lines, _ = fixture(name)
                self.assertEqual(line(lines, "ring:"),
                                 "ring: 1 ring, 1 interior strip, 12 units; ring 0 (0.46, 0.46 to 35.42, 16.56 um): tap "
                                 "1 hole, hole encloses 12 of 12 units, 1 interior strip, li1 1 polygon 1 hole, hole "
                                 "encloses 12 of 12, met1 1 polygon 1 hole, hole encloses 12 of 12, own contacts to a "
                                 "pin (licon/mcon) bottom 1/1, top 1/1, left 1/1, right 1/1, pin B, net B reaches pin B")

    def test_strip_touching_the_ring(self):
        # the same strip stretched into the ring's left and right sides: the ring polygon gets a second hole
        lines = self.assertFails("fx_strip_touch_d1", "ring")
        self.assertIn("ring 0 (0.46, 0.46 to 35.42, 16.56 um): tap 2 holes, hole encloses 12 of 12 units, "
                      "0 interior strips", line(lines, "ring:"))
        self.assertRegex(line(lines, "FAIL ring"), r"^FAIL ring: ring 0 has 2 holes, not one(;|$)")


class TestRingTie(Base):
    def test_each_edge_tied(self):
        rc, lines, _ = fixture("fx_mirror_n_d1")
        self.assertIn("own contacts to a pin (licon/mcon) bottom 1/1, top 1/1, left 1/1, right 1/1, pin B",
                      line(lines, "ring:"))

    def test_no_ring_contacts_beside_tap_strips(self):
        # the ring's tap meets net B through the substrate (n) or the n-well (p) and the interior strip's
        # contacts; the ring itself carries no tap contact
        for name in ("fx_tie_strip_n_d1", "fx_tie_strip_p_d1"):
            with self.subTest(fixture=name):
                lines = self.assertFails(name, "ring")
                text = line(lines, "ring:")
                self.assertIn("own contacts to a pin (licon/mcon) bottom 0/1, top 0/1, left 0/1, right 0/1, pin B, "
                              "net B reaches pin B", text)
                self.assertEqual(line(lines, "FAIL ring"),
                                 "FAIL ring: ring 0 tap is not tied to its pin by its own contacts: bottom edge 0 tap "
                                 "contacts and 1 mcon, top edge 0 tap contacts and 1 mcon, left edge 0 tap contacts "
                                 "and 1 mcon, right edge 0 tap contacts and 1 mcon")

    def test_one_edge_without_tap_contact(self):
        for name, edge, counts in (("fx_tie_left_d1", "left", "bottom 1/1, top 1/1, left 0/1, right 1/1"),
                                   ("fx_tie_top_d1", "top", "bottom 1/1, top 0/1, left 1/1, right 1/1")):
            with self.subTest(fixture=name):
                lines = self.assertFails(name, "ring")
                self.assertIn(f"(licon/mcon) {counts}, pin B", line(lines, "ring:"))
                self.assertEqual(line(lines, "FAIL ring"), "FAIL ring: ring 0 tap is not tied to its pin by its own "
                                 f"contacts: {edge} edge 0 tap contacts and 1 mcon")

    def test_one_edge_without_mcon(self):
        lines = self.assertFails("fx_tie_mcon_right_d1", "ring")
        self.assertIn("(licon/mcon) bottom 1/1, top 1/1, left 1/1, right 1/0, pin B", line(lines, "ring:"))
        self.assertEqual(line(lines, "FAIL ring"), "FAIL ring: ring 0 tap is not tied to its pin by its own contacts: "
                         "right edge 1 tap contact and 0 mcons")

    def test_hole_not_a_rectangle_cannot_decide(self):
        # a tap tongue into the hole from the ring's left side
        lines = self.assertFails("fx_tie_notch_d1", "ring")
        self.assertIn("own contacts: edges undefined", line(lines, "ring:"))
        self.assertEqual(line(lines, "FAIL ring"), "FAIL ring: ring 0: cannot decide its tie: its tap has no single "
                         "rectangular hole, so its edges are undefined")

    def test_edge_of_contact(self):
        import klayout.db as db
        hole = db.Box(100, 100, 900, 500)
        for box, edge in ((db.Box(0, 0, 20, 20), "bottom"), (db.Box(880, 520, 900, 540), "top"),
                          (db.Box(40, 100, 60, 120), "left"), (db.Box(940, 480, 960, 500), "right"),
                          (db.Box(400, 200, 420, 220), None)):
            with self.subTest(box=str(box)):
                self.assertEqual(layout.edge_of(box, hole), edge)


class TestPairs(Base):
    def test_two_rings_side_by_side(self):
        self.assertPass("fx_pair_right_nn_d1_d1")
        rc, lines, _ = fixture("fx_pair_right_nn_d1_d1")
        text = line(lines, "ring:")
        self.assertTrue(text.startswith("ring: 2 rings, 0 interior strips, 12 units; "), text)
        self.assertIn("ring 0 (0.46, 0.46 to 33.58, 9.2 um): tap 1 hole, hole encloses 6 of 12 units", text)
        self.assertIn("ring 1 (34.5, 0.46 to 67.62, 9.2 um): tap 1 hole, hole encloses 6 of 12 units", text)
        # both p-tap rings are the substrate: one port AB_B
        self.assertEqual(text.count("net AB_B,B reaches pin AB_B,B"), 2)
        self.assertRegex(line(lines, "dummies:"), r"^dummies: asked 1 per end; ring 0 row 0 .*; ring 1 row 0 ")
        self.assertRegex(line(lines, "pin_grid:"), r"^pin_grid: 8 pins, largest offset 0 nm .*8 of 8 inside")

    def test_two_rings_stacked_n_under_p(self):
        self.assertPass("fx_pair_top_np_d1_d1")
        rc, lines, _ = fixture("fx_pair_top_np_d1_d1")
        text = line(lines, "ring:")
        self.assertIn("net A_B,B reaches pin A_B,B", text)
        self.assertIn("net B,B_B reaches pin B,B_B", text)

    def test_one_ring_with_a_gap(self):
        lines = self.assertFails("fx_pair_right_gap_d1_d1", "ring")
        text = line(lines, "ring:")
        self.assertTrue(text.startswith("ring: 1 ring, 0 interior strips, 12 units; "), text)
        self.assertIn("tap polygon (34.5, 0.46 to 67.62, 9.2 um) with 0 holes outside every ring's hole", text)
        self.assertEqual(line(lines, "FAIL ring"),
                         "FAIL ring: tap polygon (34.5, 0.46 to 67.62, 9.2 um) has no hole and lies in no ring's "
                         "hole: a broken ring; 6 units outside every ring's hole")

    def test_one_half_short_of_dummies_both_orders(self):
        # rows are taken per ring: the inner end of either half counts
        a = self.assertFails("fx_pair_right_adum_d1_d1", "dummies")
        b = self.assertFails("fx_pair_right_bdum_d1_d1", "dummies")
        self.assertEqual(line(a, "FAIL dummies"), "FAIL dummies: fewer than 1 dummies at ring 0 row 0 left end 0")
        self.assertEqual(line(b, "FAIL dummies"), "FAIL dummies: fewer than 1 dummies at ring 1 row 0 left end 0")


class TestPinGrid(Base):
    def test_on_grid_passes(self):
        rc, lines, _ = fixture("fx_mirror_n_d1")
        self.assertRegex(line(lines, "pin_grid:"), r"^pin_grid: 4 pins, largest offset 0 nm .*4 of 4 inside")

    def test_one_step_off_fails(self):
        lines = self.assertFails("fx_pin_step1_d1", "pin_grid")
        self.assertIn("largest offset 5 nm (x 5 nm, y 0 nm) at pin D1", line(lines, "pin_grid:"))

    def test_worst_pin_in_both_orders(self):
        a = self.assertFails("fx_pin_d0far_d1", "pin_grid")
        b = self.assertFails("fx_pin_d1far_d1", "pin_grid")
        self.assertIn("largest offset 10 nm (x 0 nm, y 10 nm) at pin D0", line(a, "pin_grid:"))
        self.assertIn("largest offset 10 nm (x 0 nm, y 10 nm) at pin D1", line(b, "pin_grid:"))

    def test_outside_boundary(self):
        lines = self.assertFails("fx_pin_outside_d1", "pin_grid")
        self.assertIn("3 of 4 inside the boundary", line(lines, "pin_grid:"))
        self.assertIn("D1 outside the boundary", line(lines, "FAIL pin_grid"))


class TestPitch(Base):
    def test_on_pitch(self):
        rc, lines, _ = fixture("fx_mirror_n_d1")
        self.assertEqual(line(lines, "pitch:"),
                         "pitch: MOS unit pitch 5.06 um (11 tracks, tech/grid.tcl); 1 row of 6 units; largest offset "
                         "0 nm (x 0 nm, y 0 nm) at row 0 unit 0 (dummy at 3.91, 3.61 um); 0 gaps")

    def test_one_nm_passes(self):
        self.assertPass("fx_pitch_at_limit_d1")
        rc, lines, _ = fixture("fx_pitch_at_limit_d1")
        self.assertIn("largest offset 1 nm (x 1 nm, y 1 nm) at row 0 unit 2 (nfet_g5v0d10v5 at 14.031, 3.611 um)",
                      line(lines, "pitch:"))

    def test_two_nm_fails(self):
        lines = self.assertFails("fx_pitch_x2_d1", "pitch")
        self.assertIn("largest offset 2 nm (x 2 nm, y 0 nm) at row 0 unit 2", line(lines, "pitch:"))
        self.assertEqual(line(lines, "FAIL pitch"), "FAIL pitch: row 0 unit 2 (nfet_g5v0d10v5 at 14.032, 3.61 um) is "
                         "2 nm off its row's pitch or baseline (limit 1 nm); 1 unit off")

    def test_five_nm_left_and_right(self):
        # the unit's gate centre sits at 14.03 um on pitch
        for name, x in (("fx_pitch_left5_d1", "14.025"), ("fx_pitch_right5_d1", "14.035")):
            with self.subTest(fixture=name):
                lines = self.assertFails(name, "pitch")
                self.assertIn(f"largest offset 5 nm (x 5 nm, y 0 nm) at row 0 unit 2 (nfet_g5v0d10v5 at {x}, 3.61 um)",
                              line(lines, "pitch:"))

    def test_off_baseline(self):
        for name, off, y in (("fx_pitch_up5_d1", 5, "3.615"), ("fx_pitch_down2_d1", 2, "3.608")):
            with self.subTest(fixture=name):
                lines = self.assertFails(name, "pitch")
                self.assertIn(f"largest offset {off} nm (x 0 nm, y {off} nm) at row 0 unit 2 (nfet_g5v0d10v5 at "
                              f"14.03, {y} um)", line(lines, "pitch:"))

    def test_worst_axis_both_orders(self):
        lx = self.assertFails("fx_pitch_xlarge_d1", "pitch")
        ly = self.assertFails("fx_pitch_ylarge_d1", "pitch")
        self.assertIn("largest offset 10 nm (x 10 nm, y 5 nm) at row 0 unit 2", line(lx, "pitch:"))
        self.assertIn("largest offset 10 nm (x 5 nm, y 10 nm) at row 0 unit 2", line(ly, "pitch:"))

    def test_worst_unit_both_orders(self):
        # both dummies moved right, 10 nm and 5 nm, in either order
        a = self.assertFails("fx_pitch_leftfar_d1", "pitch")
        b = self.assertFails("fx_pitch_rightfar_d1", "pitch")
        self.assertIn("largest offset 10 nm (x 10 nm, y 0 nm) at row 0 unit 0 (dummy at 3.92, 3.61 um)",
                      line(a, "pitch:"))
        self.assertIn("largest offset 10 nm (x 10 nm, y 0 nm) at row 0 unit 5 (dummy at 29.22, 3.61 um)",
                      line(b, "pitch:"))
        for lines in (a, b):
            self.assertTrue(line(lines, "FAIL pitch").endswith("; 2 units off"))

    def test_interior_gap(self):
        lines = self.assertFails("fx_pitch_gap_d1", "pitch")
        self.assertRegex(line(lines, "pitch:"), r"largest offset 0 nm .*; 1 gap$")
        self.assertEqual(line(lines, "FAIL pitch"),
                         "FAIL pitch: a row leaves a gap: row 0 between units 2 and 3 (1 empty column)")

    def test_upper_row(self):
        lines = self.assertFails("fx_pitch_row1_d1", "pitch")
        self.assertIn("2 rows of 12 units; largest offset 5 nm (x 5 nm, y 0 nm) at row 1 unit 3",
                      line(lines, "pitch:"))

    def test_rows_share_their_columns(self):
        # every unit of row 1 moved 5 nm: each row is regular, the columns are not
        lines = self.assertFails("fx_pitch_rowshift_d1", "pitch")
        self.assertIn("largest offset 5 nm (x 5 nm, y 0 nm) at row 1 unit 0", line(lines, "pitch:"))
        self.assertTrue(line(lines, "FAIL pitch").endswith("; 6 units off"))

    def test_abutted_half(self):
        lines = self.assertFails("fx_pair_right_pitch_d1_d1", "pitch")
        self.assertIn("largest offset 5 nm (x 5 nm, y 0 nm) at ring 1 row 0 unit 2", line(lines, "pitch:"))

    def test_resistor_row(self):
        rc, lines, _ = fixture("fx_res_d1")
        self.assertEqual(line(lines, "pitch:"),
                         "pitch: resistor unit pitch 1.84 um (4 tracks, tech/grid.tcl); 1 row of 6 units; largest "
                         "offset 0 nm (x 0 nm, y 0 nm) at row 0 unit 0 (dummy at 2.3, 3.88 um); 0 gaps")
        lines = self.assertFails("fx_res_pitch_d1", "pitch")
        self.assertIn("largest offset 5 nm (x 5 nm, y 0 nm) at row 0 unit 2 (res_xhigh_po", line(lines, "pitch:"))

    def test_resistor_row_evenly_off_the_footprint(self):
        # every body 5 tracks from the next: a regular row, but not at the footprint of tech/grid.tcl; measured
        # from unit 0, units 1 to 5 sit 1, 2, 3, 4 and 5 tracks late, so the columns held by most units are
        # those of units 0 and 4 (2.3 um phase) and the others fall between them
        lines = self.assertFails("fx_res_pitch5_d1", "pitch")
        self.assertIn("largest offset 920 nm (x 920 nm, y 0 nm) at row 0 unit 2", line(lines, "pitch:"))

    def test_resistor_pitch_read_from_grid(self):
        # the same resistor row judged with a footprint of 5 tracks in the grid file
        with open(layout.GRID_TCL, encoding="utf-8") as f:
            text = f.read()
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "grid.tcl")
            with open(path, "w", encoding="utf-8") as f:
                f.write(re.sub(r"(?m)^(\s*variable res_tracks_x) 4 ", r"\1 5 ", text))
            rc5, lines5, _ = check(_paths["fx_res_pitch5_d1"], "--grid", path)
            rc4, lines4, _ = check(_paths["fx_res_d1"], "--grid", path)
        self.assertEqual((rc5, lines5[-1]), (0, "layout: fx_res_pitch5_d1 PASS"), "\n".join(lines5))
        self.assertIn("resistor unit pitch 2.3 um (5 tracks, tech/grid.tcl)", line(lines5, "pitch:"))
        self.assertNotEqual(rc4, 0)
        self.assertEqual(lines4[-1], "layout: fx_res_d1 FAIL (pitch)")

    def test_most_common_takes_the_first_on_a_tie(self):
        self.assertEqual(layout.most_common([3, 5, 5, 3]), 3)
        self.assertEqual(layout.most_common([5, 3, 3, 5]), 5)
        self.assertEqual(layout.most_common([5, 3, 3]), 3)


class TestDeviceKinds(Base):
    CASES = {
        "fx_series_n": ("nfet_g5v0d10v5 g=D0 sd=D0/S (2 units)", "nfet_g5v0d10v5 g=D0 sd=D1/S (2 units)"),
        "fx_cascode_n": ("nfet_g5v0d10v5 g=VB sd=S/VB (2 units)", "nfet_g5v0d10v5 g=VB sd=OUT/S (1 unit)"),
        "fx_res": ("res_xhigh_po ab=A1/B1 (2 units)", "res_xhigh_po ab=A2/B2 (2 units)"),
        # each resistor two parallel strings of 2 series units: one device of 4 units, whichever unit of a string
        # the extraction meets first
        "fx_res_par": ("res_xhigh_po ab=A1/B1 (4 units)", "res_xhigh_po ab=A2/B2 (4 units)"),
        "fx_mirror_p": ("pfet_g5v0d10v5 g=D0 sd=D0/S (2 units)", "pfet_g5v0d10v5 g=D0 sd=D1/S (2 units)"),
        "fx_diffpair_n": ("nfet_g5v0d10v5 g=INP sd=DP/TAIL (2 units)", "nfet_g5v0d10v5 g=INN sd=DN/TAIL (2 units)"),
    }

    def test_pass_as_drawn_fail_after_swap(self):
        for base, devices in self.CASES.items():
            with self.subTest(fixture=base):
                self.assertPass(base + "_d1")
                rc, lines, _ = fixture(base + "_d1")
                text = line(lines, "centroid:")
                self.assertIn("1 partner group of 2 devices", text)
                for d in devices:
                    self.assertIn(d, text)
                self.assertIn("2 devices", line(lines, "devices:"))
                self.assertFails(base + "_swap_d1", "centroid")


class TestDiffPairTail(Base):
    # The tail's drain is the pair's source net S, its source the body net B. Off the pair's centre by 1.5 units,
    # it must not join the pair's partner group.
    def test_tail_is_no_partner(self):
        for pol in ("n", "p"):
            with self.subTest(polarity=pol):
                name = f"fx_diffpair_tail_{pol}_d1"
                self.assertPass(name)
                rc, lines, _ = fixture(name)
                text = line(lines, "centroid:")
                self.assertIn("1 partner group of 2 devices", text)
                self.assertIn(f"{pol}fet_g5v0d10v5 g=INP sd=DP/S (2 units)", text)
                self.assertIn(f"{pol}fet_g5v0d10v5 g=INN sd=DN/S (2 units)", text)
                self.assertIn("3 devices", line(lines, "devices:"))

    def test_pair_swap_fails_beside_the_tail(self):
        for pol in ("n", "p"):
            with self.subTest(polarity=pol):
                self.assertFails(f"fx_diffpair_tail_{pol}_swap_d1", "centroid")


def case_names():
    # as the Makefile's CASES
    with open(os.path.join(ROOT, "tests", "cases", "cases.tcl"), encoding="utf-8") as f:
        return [w[1] for w in (ln.split() for ln in f) if len(w) >= 2 and w[0] == "case"]


class TestCaseCells(Base):
    def test_every_case_cell_passes(self):
        names = case_names()
        self.assertTrue(names, "tests/cases/cases.tcl lists no case")
        cells = [os.path.join(ROOT, "build", "gds", n + ".gds") for n in names]
        if not any(os.path.isfile(c) for c in cells):
            self.skipTest("build/gds/ holds no case cell: run `make` first")
        rc, lines, err = check(*cells)
        verdicts = [s for s in lines if s.startswith("layout: ")]
        self.assertEqual(verdicts, [f"layout: {n} PASS" for n in names], "\n".join(lines) + err)
        self.assertEqual(rc, 0)


if __name__ == "__main__":
    unittest.main()
