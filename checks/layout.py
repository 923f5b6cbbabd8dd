#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ET
from fractions import Fraction

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID_TCL = os.path.join(ROOT, "tech", "grid.tcl")
LYP_REL = os.path.join("sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
PDK_ROOT_DEFAULT = "/opt/pdk"  # the Makefile's default PDK_ROOT

INVARIANTS = ("centroid", "dummies", "orientation", "ring", "pin_grid", "pitch")
PITCH_LIMIT_NM = 1

# layer names in the kit's .lyp
LAYER_NAMES = {
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "nwell": "nwell.drawing",
    "poly": "poly.drawing",
    "licon": "licon1.drawing",
    "li1": "li1.drawing",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "via": "via.drawing",
    "met2": "met2.drawing",
    "met2_pin": "met2.pin",
    "met2_label": "met2.label",
    "boundary": "prBoundary.boundary",
    "psdm": "psdm.drawing",
    "nsdm": "nsdm.drawing",
    "hvi": "hvi.drawing",
    "poly_res": "poly.res",
    "rpm": "rpm.drawing",
    "urpm": "urpm",
}


class CheckError(Exception):
    pass


def lyp_path():
    return os.path.join(os.environ.get("PDK_ROOT") or PDK_ROOT_DEFAULT, LYP_REL)


def read_lyp(path):
    try:
        tree = ET.parse(path)
    except (OSError, ET.ParseError) as e:
        raise CheckError(f"layer file {path}: cannot read: {e}")
    table = {}
    for props in tree.iter("properties"):
        name_el = props.find("name")
        if name_el is None or not (name_el.text or "").strip():
            continue
        m = re.fullmatch(r"\s*(\S+)\s+-\s+(\d+)/(\d+)\s*", name_el.text)
        if not m:
            continue
        name, num = m.group(1), (int(m.group(2)), int(m.group(3)))
        src_el = props.find("source")
        if src_el is not None and src_el.text:
            s = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", src_el.text)
            if s and (int(s.group(1)), int(s.group(2))) != num:
                raise CheckError(f"layer file {path}: entry '{name_el.text.strip()}' has source {src_el.text.strip()}")
        table.setdefault(name, set()).add(num)
    if not table:
        raise CheckError(f"layer file {path}: no entry of the form 'NAME - L/D'")
    return table


def layer_numbers(path):
    table = read_lyp(path)
    missing = [n for n in LAYER_NAMES.values() if n not in table]
    if missing:
        raise CheckError(f"layer file {path}: no entry named {', '.join(missing)}")
    twice = [n for n in LAYER_NAMES.values() if len(table[n]) > 1]
    if twice:
        raise CheckError(f"layer file {path}: name(s) {', '.join(twice)} stand for more than one layer")
    return {k: next(iter(table[n])) for k, n in LAYER_NAMES.items()}


def read_grid(path=GRID_TCL):
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise CheckError(f"grid file {path}: cannot read: {e}")
    values = {}
    for line in text.splitlines():
        m = re.match(r"\s*variable\s+(\w+)\s+([^\s;]+)", line)
        if m:
            if m.group(1) in values:
                raise CheckError(f"grid file {path}: variable {m.group(1)} is set twice")
            values[m.group(1)] = m.group(2)
    out = {}
    for key in ("grid_um", "units_per_um", "track", "unit_tracks", "res_tracks_x"):
        if key not in values:
            raise CheckError(f"grid file {path}: no 'variable {key}' line")
        try:
            out[key] = Fraction(values[key])
        except ValueError:
            raise CheckError(f"grid file {path}: variable {key} '{values[key]}' is not a number")
        if out[key] <= 0:
            raise CheckError(f"grid file {path}: variable {key} '{values[key]}' is not positive")
    if out["grid_um"] * out["units_per_um"] != 1:
        raise CheckError(f"grid file {path}: grid_um {values['grid_um']} is not 1/units_per_um {values['units_per_um']}")
    for key in ("unit_tracks", "res_tracks_x"):
        if out[key].denominator != 1:
            raise CheckError(f"grid file {path}: variable {key} '{values[key]}' is not a whole number")
    return {"grid_um": out["grid_um"], "track_um": out["track"] / out["units_per_um"], "track_units": out["track"],
            "unit_tracks": int(out["unit_tracks"]), "res_tracks": int(out["res_tracks_x"])}


def plural(n, word, many=None):
    return f"{n} {word if n == 1 else (many or word + 's')}"


def fmt(value):
    v = float(value)
    if value == int(value):
        return str(int(value))
    return f"{v:.3f}".rstrip("0").rstrip(".")


def poly_area_centroid(poly):
    """Exact area and area-weighted centroid sums of a polygon with holes (dbu): (A, Sx, Sy), centroid = S/A."""
    a_tot = sx_tot = sy_tot = Fraction(0)
    contours = [list(poly.each_point_hull())] + [list(poly.each_point_hole(i)) for i in range(poly.holes())]
    for k, pts in enumerate(contours):
        a = sx = sy = 0
        n = len(pts)
        for i in range(n):
            x0, y0 = pts[i].x, pts[i].y
            x1, y1 = pts[(i + 1) % n].x, pts[(i + 1) % n].y
            c = x0 * y1 - x1 * y0
            a += c
            sx += (x0 + x1) * c
            sy += (y0 + y1) * c
        # hull and holes are signed opposite; take magnitudes and subtract holes
        sign = 1 if a > 0 else -1
        a, sx, sy = sign * a, sign * sx, sign * sy
        if k == 0:
            a_tot += Fraction(a, 2)
            sx_tot += Fraction(sx, 6)
            sy_tot += Fraction(sy, 6)
        else:
            a_tot -= Fraction(a, 2)
            sx_tot -= Fraction(sx, 6)
            sy_tot -= Fraction(sy, 6)
    return a_tot, sx_tot, sy_tot


def region_centroid(polys):
    a = sx = sy = Fraction(0)
    for p in polys:
        pa, px, py = poly_area_centroid(p)
        a, sx, sy = a + pa, sx + px, sy + py
    if a == 0:
        return None
    return sx / a, sy / a


def inner_point(db, poly):
    """A point inside a polygon: the vertex mean of its first convex piece."""
    pieces = poly.decompose_convex() if hasattr(poly, "decompose_convex") else poly.decompose_trapezoids()
    piece = pieces[0]
    pts = list(piece.each_point())
    return db.Point(round(sum(p.x for p in pts) / len(pts)), round(sum(p.y for p in pts) / len(pts)))


def edge_angle(e):
    """Current direction across an edge, degrees in [0, 180): 0 = current in x (the edge runs in y)."""
    a = math.degrees(math.atan2(e.p2.y - e.p1.y, e.p2.x - e.p1.x)) + 90.0
    a = round(a % 180.0, 3)
    return 0.0 if a == 180.0 else a


class Unit:
    def __init__(self, kind, dtype, terms, polys):
        self.kind = kind          # "mos" or "res"
        self.dtype = dtype        # device class name, e.g. nfet_g5v0d10v5
        self.terms = terms        # terminal -> net id (mos: S G D B; res: A B)
        self.polys = polys        # gate or body polygons (dbu)
        self.dummy = False
        self.box = None
        self.centroid = region_centroid(polys)
        area = Fraction(0)
        for p in polys:
            area += poly_area_centroid(p)[0]
        self.area = area

    def ends(self):
        return (self.terms["S"], self.terms["D"]) if self.kind == "mos" else (self.terms["A"], self.terms["B"])

    def gate(self):
        return self.terms["G"] if self.kind == "mos" else None


class Device:
    def __init__(self, units, ends):
        self.units = units
        self.kind = units[0].kind
        self.dtype = units[0].dtype
        self.gate = units[0].gate()
        self.ends = tuple(sorted(ends))
        a = sx = sy = Fraction(0)
        for u in units:
            a += u.area
            sx += u.area * u.centroid[0]
            sy += u.area * u.centroid[1]
        self.centroid = (sx / a, sy / a)


def read_gds(db, path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    if not os.access(path, os.R_OK):
        raise CheckError(f"{path}: not readable")
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # klayout raises RuntimeError for a file it cannot parse
        raise CheckError(f"{path}: unreadable GDS: {str(e).splitlines()[0] if str(e) else type(e).__name__}")
    tops = ly.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells ({', '.join(c.name for c in tops) or 'none'}); one is needed")
    return ly, tops[0]


def boundary_box(ly, top, li, name):
    """The one prBoundary rectangle drawn in the top cell itself (read before flattening). Subcells' prBoundary
    shapes (an abutted pair's halves, a wrapped cell's FIXED_BBOX) are the subcells' outlines: they are ignored."""
    def own(cell):
        return [s for s in cell.shapes(li).each() if s.is_box() or s.is_polygon() or s.is_path()]

    shapes = own(top)
    if not shapes:
        in_sub = sum(len(own(ly.cell(ci))) for ci in top.called_cells())
        raise CheckError(f"{name}: no prBoundary shape in the top cell"
                         + (f" ({plural(in_sub, 'prBoundary shape')} in its subcells, which do not count)"
                            if in_sub else ""))
    if len(shapes) > 1:
        raise CheckError(f"{name}: {len(shapes)} prBoundary shapes in the top cell; one is needed")
    poly = shapes[0].polygon
    if not poly.is_box():
        raise CheckError(f"{name}: the prBoundary shape is not a rectangle")
    return poly.bbox()


def refuse_leftover(name, dbu, region, what):
    if not region.is_empty():
        c = region.bbox().center()
        raise CheckError(f"{name}: {what} near ({fmt(c.x * dbu)}, {fmt(c.y * dbu)}) um: cannot decide")


def derive(db, top, name, dbu, R):
    nwell = R["nwell"]
    gate = R["poly"] & R["diff"]
    sdiff = R["diff"] - R["poly"]
    X = {}
    X["ngate"] = (gate & R["nsdm"]) - nwell - R["psdm"]
    X["pgate"] = (gate & R["psdm"] & nwell) - R["nsdm"]
    refuse_leftover(name, dbu, gate - X["ngate"] - X["pgate"],
                    "a gate neither n-type (nsdm outside the n-well) nor p-type (psdm in the n-well)")
    X["nsd"] = (sdiff & R["nsdm"]) - nwell - R["psdm"]
    X["psd"] = (sdiff & R["psdm"] & nwell) - R["nsdm"]
    refuse_leftover(name, dbu, sdiff - X["nsd"] - X["psd"], "diffusion neither n+ outside the n-well nor p+ in it")
    X["ptap"] = (R["tap"] & R["psdm"]) - nwell - R["nsdm"]
    X["ntap"] = (R["tap"] & R["nsdm"] & nwell) - R["psdm"]
    refuse_leftover(name, dbu, R["tap"] - X["ptap"] - X["ntap"],
                    "tap neither a p-tap (psdm outside the n-well) nor an n-tap (nsdm in the n-well)")
    X["psub"] = db.Region(top.bbox().enlarged(1000, 1000)) - nwell
    X["polyc"] = R["poly"] - R["poly_res"]
    body = R["poly"] & R["poly_res"]
    for pol in ("n", "p"):
        g = X[pol + "gate"].merged()
        if g.overlapping(R["hvi"]).count() != g.inside(R["hvi"]).count():
            raise CheckError(f"{name}: a {pol}-type gate lies partly under hvi: cannot decide its oxide")
        X[pol + "g_hv"], X[pol + "g_lv"] = g.inside(R["hvi"]), g.outside(R["hvi"])
    X["b_x"] = body.overlapping(R["urpm"]).outside(R["rpm"])
    X["b_h"] = body.overlapping(R["rpm"]).outside(R["urpm"])
    X["b_o"] = body - X["b_x"] - X["b_h"]
    return X


def extract(db, ly, top, name, dbu, idx):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    R = {}
    for key in idx:
        R[key] = l2n.make_text_layer(idx[key], key) if key == "met2_label" else l2n.make_layer(idx[key], key)
    X = derive(db, top, name, dbu, R)
    for k, r in X.items():
        l2n.register(r, k)
    mos = [("nfet_g5v0d10v5", X["ng_hv"], X["nsd"], X["psub"]), ("nfet_01v8", X["ng_lv"], X["nsd"], X["psub"]),
           ("pfet_g5v0d10v5", X["pg_hv"], X["psd"], R["nwell"]), ("pfet_01v8", X["pg_lv"], X["psd"], R["nwell"])]
    for cname, g, sd, bulk in mos:
        if not g.is_empty():
            l2n.extract_devices(db.DeviceExtractorMOS4Transistor(cname), {"SD": sd, "G": g, "P": X["polyc"], "W": bulk})
    res = [("res_xhigh_po", X["b_x"]), ("res_high_po", X["b_h"]), ("res_generic_po", X["b_o"])]
    for cname, b in res:
        if not b.is_empty():
            # sheet resistance 1 ohm per square: the checks use geometry and nets, never the value
            l2n.extract_devices(db.DeviceExtractorResistor(cname, 1.0), {"R": b, "C": X["polyc"]})
    L = dict(R, **X)
    for a, b in [("nsd", "licon"), ("psd", "licon"), ("ptap", "licon"), ("ntap", "licon"), ("polyc", "licon"),
                 ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                 ("met2", "met2_pin"), ("met2_pin", "met2_label"), ("ntap", "nwell")]:
        l2n.connect(L[a], L[b])
    for k in ("licon", "li1", "mcon", "met1", "via", "met2", "met2_pin", "nwell", "nsd", "psd", "ptap", "ntap",
              "psub", "polyc"):
        l2n.connect(L[k])
    l2n.connect_global(X["ptap"], "SUBSTRATE")
    l2n.connect_global(X["psub"], "SUBSTRATE")
    l2n.extract_netlist()
    errors = [e.to_s() for e in l2n.each_log_entry() if e.severity == db.LogEntryData.Error]
    if errors:
        raise CheckError(f"{name}: klayout.db extraction reports {plural(len(errors), 'error')}: {errors[0]}")
    if l2n.netlist().top_circuit() is None:
        raise CheckError(f"{name}: extraction gave no circuit")
    return l2n, L, mos, res


def pin_labels(db, top, li_pin, li_label, name, dbu, l2n, pin_layer):
    """Pin shapes, labels (text, point) and label names per net; refuses a label with no met2.pin shape under it."""
    pins = list(db.Region(top.begin_shapes_rec(li_pin)).merged().each())
    labels, by_net = [], {}
    for it in top.begin_shapes_rec(li_label):
        sh = it.shape()
        if not sh.is_text():
            continue
        t = sh.text.transformed(it.trans())
        pt = db.Point(t.trans.disp.x, t.trans.disp.y)
        if not any(q.inside(pt) for q in pins):
            raise CheckError(f"{name}: pin label '{t.string}' at ({fmt(pt.x * dbu)}, {fmt(pt.y * dbu)}) um has no "
                             f"met2.pin shape under it")
        net = l2n.probe_net(pin_layer, pt)
        if net is None:
            raise CheckError(f"{name}: pin label '{t.string}': no net found under it")
        by_net.setdefault(net.cluster_id, set()).add(t.string)
        labels.append((t.string, pt))
    return pins, labels, by_net


def terminal_region(db, l2n, d, dc, tname):
    reg = db.Region()
    for r in l2n.shapes_of_terminal(d.terminal_ref(dc.terminal_id(tname))).values():
        reg += db.Region(list(r.each()))
    return reg


def collect_units(db, l2n, mos, res, name, net_id):
    """Every extracted unit. A MOS unit's gate polygons are the gate-region polygons under its G terminal shape;
    a resistor unit's body is the one body polygon that touches both its A and its B terminal shapes."""
    gate_polys = {cname: list(g.merged().each()) for cname, g, _, _ in mos}
    body_polys = {cname: list(b.merged().each()) for cname, b in res}
    units = []
    for d in l2n.netlist().top_circuit().each_device():
        dc = d.device_class()
        terms = {td.name: net_id(d.net_for_terminal(td.id())) for td in dc.terminal_definitions()}
        if dc.name in body_polys:
            ra, rb = terminal_region(db, l2n, d, dc, "A"), terminal_region(db, l2n, d, dc, "B")
            polys = [p for p in body_polys[dc.name]
                     if not (db.Region(p).sized(1) & ra).is_empty() and not (db.Region(p).sized(1) & rb).is_empty()]
            if len(polys) != 1:
                raise CheckError(f"{name}: a {dc.name} unit touches {len(polys)} resistor bodies at both ends: "
                                 f"cannot decide its body")
            u = Unit("res", dc.name, terms, polys)
        else:
            rg = terminal_region(db, l2n, d, dc, "G")
            u = Unit("mos", dc.name, terms, [p for p in gate_polys[dc.name] if not (db.Region(p) & rg).is_empty()])
        if not u.polys or u.centroid is None:
            raise CheckError(f"{name}: a {u.dtype} unit has no gate or body geometry: cannot decide")
        u.box = db.Box()
        for p in u.polys:
            u.box += p.bbox()
        units.append(u)
    if not units:
        raise CheckError(f"{name}: no devices (no MOS gate and no resistor body)")
    return units


class Ring:
    """A guard ring: one merged tap polygon with at least one hole; its units and interior tap strips."""

    def __init__(self, db, poly, net):
        self.poly = poly
        self.net = net            # net id of its tap, or None when no net was found
        self.hole = db.Region()   # every hole of the polygon, filled
        for i in range(poly.holes()):
            self.hole += db.Region(db.Polygon(list(poly.each_point_hole(i))))
        self.units = []           # units whose gate or body lies in this ring's hole
        self.strips = []          # tap polygons with no hole that lie in this ring's hole

    def encloses(self, db, polys):
        return (db.Region(polys) - self.hole).is_empty()


def find_rings(db, l2n, L, net_id, units):
    """The merged tap polygons: rings (with a hole, ordered by lower-left corner, x first), interior strips (no
    hole, inside a ring's hole) and broken rings (no hole, outside every ring's hole); each unit's rings (u.rings,
    indices). Returns (rings, broken polygons, the set of nets of every tap polygon)."""
    nets = set()
    found = []
    for p in (L["ptap"] + L["ntap"]).merged().each():
        layer = L["ptap"] if not (db.Region(p) & L["ptap"]).is_empty() else L["ntap"]
        nid = net_id(l2n.probe_net(layer, inner_point(db, p)))
        if nid is not None:
            nets.add(nid)
        found.append((p, nid))
    rings = [Ring(db, p, nid) for p, nid in sorted((f for f in found if f[0].holes() > 0),
                                                     key=lambda f: (f[0].bbox().left, f[0].bbox().bottom))]
    broken = []
    for p, _ in found:
        if p.holes() == 0:
            home = [r for r in rings if r.encloses(db, [p])]
            if home:
                home[0].strips.append(p)
            else:
                broken.append(p)
    for u in units:
        u.rings = [k for k, r in enumerate(rings) if r.encloses(db, u.polys)]
        for k in u.rings:
            rings[k].units.append(u)
    return rings, broken, nets


def strap_trace(db, ly, top, idx, labels, name):
    """Nets through contacts and metal alone (licon to li1, li1, mcon, met1, via, met2, pins). Tap, well and
    substrate join nothing here: a ring whose own contacts are missing must not borrow a tie through the
    substrate or the n-well from an interior tap strip. Returns (l2n, layers, {net id: pin labels})."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    keys = ("licon", "li1", "mcon", "met1", "via", "met2", "met2_pin")
    M = {k: l2n.make_layer(idx[k], "strap_" + k) for k in keys}
    for a, b in zip(keys, keys[1:]):
        l2n.connect(M[a], M[b])
    for k in keys:
        l2n.connect(M[k])
    l2n.extract_netlist()
    errors = [e.to_s() for e in l2n.each_log_entry() if e.severity == db.LogEntryData.Error]
    if errors:
        raise CheckError(f"{name}: klayout.db metal trace reports {plural(len(errors), 'error')}: {errors[0]}")
    pinned = {}
    for text, pt in labels:
        net = l2n.probe_net(M["met2_pin"], pt)
        if net is None:
            raise CheckError(f"{name}: pin label '{text}': no net found under it in the metal trace")
        pinned.setdefault(net.cluster_id, set()).add(text)
    return l2n, M, pinned


def ring_edges(db, ring):
    """The ring's hole as a box, or None when it is not one rectangle (the straight edges are then undefined)."""
    if ring.poly.holes() != 1:
        return None
    hole = db.Polygon(list(ring.poly.each_point_hole(0)))
    return hole.bbox() if hole.is_box() else None


EDGES = ("bottom", "top", "left", "right")


def edge_of(box, hole):
    """The straight edge of a ring that holds a contact, by the contact's centre: below the hole is the bottom
    edge and above it the top edge, corners included; beside the hole are the left and right edges."""
    x2, y2 = box.left + box.right, box.bottom + box.top
    if y2 < 2 * hole.bottom:
        return "bottom"
    if y2 > 2 * hole.top:
        return "top"
    if x2 < 2 * hole.left:
        return "left"
    if x2 > 2 * hole.right:
        return "right"
    return None


def ring_tie(db, c, ring):
    """Per straight edge of the ring, its tap contacts (licon on its tap) and its mcons (over its tap) whose metal
    reaches a pin label in the metal trace. Returns ({edge: [licons, mcons]}, pin labels reached) or None when
    the edges are undefined."""
    hole = ring_edges(db, ring)
    if hole is None:
        return None
    l2n, M, pinned = c["strap"]
    tap = db.Region(ring.poly)
    counts = {e: [0, 0] for e in EDGES}
    reached = set()
    for k, key in enumerate(("licon", "mcon")):
        for p in c["L"][key].merged().interacting(tap).each():
            edge = edge_of(p.bbox(), hole)
            net = l2n.probe_net(M[key], inner_point(db, p))
            if edge is None or net is None or net.cluster_id not in pinned:
                continue
            counts[edge][k] += 1
            reached |= pinned[net.cluster_id]
    return counts, reached


def analyse(path, layers, grid):
    import klayout.db as db

    ly, top = read_gds(db, path)
    name = top.name
    dbu = Fraction(str(ly.dbu))
    step = grid["grid_um"] / dbu          # one grid step in dbu
    track = grid["track_um"] / dbu        # track pitch in dbu
    if step.denominator != 1 or track.denominator != 1:
        raise CheckError(f"{path}: database unit {ly.dbu} um does not divide the grid step or the track")
    idx = {}
    for key, (ln, dt) in layers.items():
        li = ly.find_layer(ln, dt)
        idx[key] = li if li is not None else ly.layer(ln, dt)
    bbox = boundary_box(ly, top, idx["boundary"], name)
    top.flatten(-1, True)
    l2n, L, mos, res = extract(db, ly, top, name, dbu, idx)
    pins, labels, labels_by_net = pin_labels(db, top, idx["met2_pin"], idx["met2_label"], name, dbu, l2n,
                                             L["met2_pin"])
    strap = strap_trace(db, ly, top, idx, labels, name)
    names = {}

    def net_id(net):
        # a net is named by its pin labels, else by klayout.db
        if net is None:
            return None
        cid = net.cluster_id
        if cid not in names:
            lab = labels_by_net.get(cid)
            names[cid] = ",".join(sorted(lab)) if lab else f"${net.expanded_name().lstrip('$')}"
        return cid

    units = collect_units(db, l2n, mos, res, name, net_id)
    rings, broken, ring_nets = find_rings(db, l2n, L, net_id, units)
    pinned = set(labels_by_net)
    # partner rule 2, dummies: every terminal on one net that reaches a pin (a rail) or is the ring net
    for u in units:
        nets = set(u.terms.values())
        u.dummy = len(nets) == 1 and None not in nets and (nets <= pinned or nets <= ring_nets)
    active = [u for u in units if not u.dummy]
    if not active:
        raise CheckError(f"{name}: no devices: all {len(units)} units are dummies")
    devices = merge_units(active, pinned)
    n_mos = sum(1 for u in units if u.kind == "mos")
    lines = [f"cell: {name} from {path}",
             f"devices: {plural(len(units), 'unit')} ({plural(n_mos, 'MOS gate')}, "
             f"{plural(len(units) - n_mos, 'resistor body', 'resistor bodies')}), "
             f"{plural(len(units) - len(active), 'dummy', 'dummies')}, {plural(len(devices), 'device')}"]
    ctx = dict(db=db, name=name, dbu=dbu, nm=Fraction(1, 1000) / dbu, step=step, track=track, bbox=bbox,
               unit_tracks=grid["unit_tracks"], res_tracks=grid["res_tracks"], units=units, devices=devices, names=names, pinned=pinned,
               labels_by_net=labels_by_net, labels=labels, pins=pins, L=L, ring_nets=ring_nets, rings=rings,
               broken=broken, strap=strap)
    results = {}
    for inv in INVARIANTS:
        ok, measured, reason = CHECKS[inv](ctx)
        lines.append(f"{inv}: {measured}")
        lines.append(f"PASS {inv}" if ok else f"FAIL {inv}: {reason}")
        results[inv] = ok
    return name, lines, results


def merge_units(active, pinned):
    """Partner rule 1: series chains through inner nets, then parallel strings, into devices."""
    # inner nets: reach no pin, touch exactly two channel ends of two units of one type and one gate net,
    # and are no unit's gate or bulk
    touches = {}
    other_use = set()
    for i, u in enumerate(active):
        for n in u.ends():
            touches.setdefault(n, []).append(i)
        if u.kind == "mos":
            other_use.add(u.terms["G"])
            other_use.add(u.terms["B"])
    parent = list(range(len(active)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    inner = set()
    for n, idxs in touches.items():
        if n in pinned or n in other_use or n is None or len(idxs) != 2 or idxs[0] == idxs[1]:
            continue
        a, b = active[idxs[0]], active[idxs[1]]
        if a.kind != b.kind or a.dtype != b.dtype or a.gate() != b.gate():
            continue
        if a.kind == "mos" and a.terms["B"] != b.terms["B"]:
            continue
        inner.add(n)
        parent[find(idxs[0])] = find(idxs[1])
    chains = {}
    for i in range(len(active)):
        chains.setdefault(find(i), []).append(active[i])
    strings = []
    for members in chains.values():
        ends = [n for u in members for n in u.ends() if n not in inner]
        strings.append((members, ends))
    # parallel: strings of one type with the same gate, bulk and (unordered) end nets
    groups = {}
    for members, ends in strings:
        u = members[0]
        # a resistor's terminal B is one of its ends, not a bulk
        bulk = u.terms["B"] if u.kind == "mos" else None
        key = (u.kind, u.dtype, u.gate(), bulk, tuple(sorted(ends, key=str)))
        groups.setdefault(key, []).append((members, ends))
    devices = []
    for key, items in groups.items():
        members = [m for ms, _ in items for m in ms]
        devices.append(Device(members, list(key[4])))
    devices.sort(key=lambda d: (d.kind, d.dtype, str(d.gate), d.ends, d.centroid))
    return devices


def describe(dev, names):
    """A device by its type, nets and unit count, e.g. 'nfet_g5v0d10v5 g=D0 sd=D1/S (2 units)'."""
    ends = "/".join(sorted(names.get(n, "?") for n in dev.ends))
    g = f" g={names.get(dev.gate, '?')}" if dev.kind == "mos" else ""
    term = "sd" if dev.kind == "mos" else "ab"
    return f"{dev.dtype}{g} {term}={ends} ({plural(len(dev.units), 'unit')})"


def source_ends(dev):
    """The ends of a MOS device that may be its source. An end on the device's own body net is its source, so a
    tail whose drain is the pair's source net does not share that net as a source; otherwise either end may be."""
    body = dev.units[0].terms["B"]
    return {body} if body in dev.ends else set(dev.ends)


def partner_groups(devices):
    """Partner rule 3: shared gate net; differential pair; all resistors of one type (one array)."""
    groups = []
    by_gate = {}
    for d in devices:
        if d.kind == "mos":
            by_gate.setdefault((d.dtype, d.gate), []).append(d)
    for key, ds in by_gate.items():
        if len(ds) >= 2:
            groups.append(("gate", ds))
    single = [d for d in devices if d.kind == "mos" and len(by_gate[(d.dtype, d.gate)]) == 1]
    by_src = {}
    for d in single:
        for n in source_ends(d):
            by_src.setdefault((d.dtype, n), []).append(d)
    for key, ds in by_src.items():
        if len(ds) >= 2:
            groups.append(("pair", ds))
    by_res = {}
    for d in devices:
        if d.kind == "res":
            by_res.setdefault(d.dtype, []).append(d)
    for key, ds in by_res.items():
        if len(ds) >= 2:
            groups.append(("array", ds))
    return groups


def check_centroid(c):
    groups = partner_groups(c["devices"])
    if not groups:
        # nothing to match: one device, or devices of which no two are partners by the rule
        return True, f"no partner group: {plural(len(c['devices']), 'device')}", ""
    worst = None
    for kind, ds in groups:
        for i in range(len(ds)):
            for j in range(i + 1, len(ds)):
                a, b = ds[i], ds[j]
                dx = abs(a.centroid[0] - b.centroid[0])
                dy = abs(a.centroid[1] - b.centroid[1])
                off = max(dx, dy)
                if worst is None or off > worst[0]:
                    worst = (off, dx, dy, a, b)
    off, dx, dy, a, b = worst
    nm = c["nm"]
    n_groups = len(groups)
    n_dev = sum(len(ds) for _, ds in groups)
    measured = (f"largest partner offset {fmt(off / nm)} nm (x {fmt(dx / nm)} nm, y {fmt(dy / nm)} nm) between "
                f"{describe(a, c['names'])} and {describe(b, c['names'])}; "
                f"{plural(n_groups, 'partner group')} of {plural(n_dev, 'device')}")
    if off > c["step"]:
        return False, measured, f"offset {fmt(off / nm)} nm > one grid step {fmt(c['step'] / nm)} nm"
    return True, measured, ""


def dummy_fields(name):
    """The N of every _dN field of a cell name, in order (an abutted pair's name has one per half)."""
    return [int(n) for n in re.findall(r"(?:^|_)d(\d+)(?=_|$)", name)]


def cell_dummies(name):
    """The requested dummy count per row end: 0 when the name has no _dN field; N when every _dN field is N and
    N >= 1; None (cannot decide) when the fields disagree or ask 0."""
    found = dummy_fields(name)
    if not found:
        return 0
    if len(set(found)) != 1 or found[0] < 1:
        return None
    return found[0]


def rows_of(units, box=lambda u: u.box):
    """Rows of units (or of polygons, with box=bbox): groups whose gate (or body) y-spans overlap, bottom first;
    each row sorted by x."""
    order = sorted(units, key=lambda u: (box(u).bottom, box(u).top))
    rows = []
    top = None
    for u in order:
        if rows and box(u).bottom < top:
            rows[-1].append(u)
            top = max(top, box(u).top)
        else:
            rows.append([u])
            top = box(u).top
    return [sorted(r, key=lambda u: (box(u).left + box(u).right, box(u).bottom)) for r in rows]


def ring_groups(units, rings):
    """Units by their ring, in ring order; units in no ring's hole, or in several, form a last group (key None)."""
    groups = [(k, [u for u in units if u.rings == [k]]) for k in range(len(rings))]
    rest = [u for u in units if len(u.rings) != 1]
    groups = [(k, us) for k, us in groups if us]
    if rest:
        groups.append((None, rest))
    return groups


def check_dummies(c):
    name = c["name"]
    fields = dummy_fields(name)
    asked = cell_dummies(name)
    groups = ring_groups(c["units"], c["rings"])
    n_dummy = sum(1 for u in c["units"] if u.dummy)
    parts = []
    short = []
    for key, members in groups:
        if len(groups) == 1:
            where = ""
        else:
            where = f"ring {key} " if key is not None else "outside the rings "
        for k, row in enumerate(rows_of(members)):
            left = 0
            while left < len(row) and row[left].dummy:
                left += 1
            right = 0
            while right < len(row) and row[len(row) - 1 - right].dummy:
                right += 1
            y0 = min(u.box.bottom for u in row) * c["dbu"]
            y1 = max(u.box.top for u in row) * c["dbu"]
            parts.append(f"{where}row {k} (y {fmt(y0)} to {fmt(y1)} um, {plural(len(row), 'unit')}): "
                         f"left {left}, right {right}")
            if asked:
                if left < asked:
                    short.append(f"{where}row {k} left end {left}")
                if right < asked:
                    short.append(f"{where}row {k} right end {right}")
    if not fields:
        head = f"asked 0 (no _dN in the name), found {n_dummy}"
    elif asked is None:
        head = f"asked ? per end (fields {', '.join(f'_d{n}' for n in fields)})"
    else:
        head = f"asked {asked} per end"
    measured = "; ".join([head] + parts)
    if asked is None:
        why = "disagree" if len(set(fields)) > 1 else "ask 0 (N >= 1 is needed)"
        return False, measured, (f"cannot decide: the _dN fields of cell name '{name}' "
                                 f"({', '.join(f'_d{n}' for n in fields)}) {why}")
    if asked == 0 and n_dummy:
        return False, measured, (f"cannot decide: cell name '{name}' has no _dN field but the cell holds "
                                 f"{plural(n_dummy, 'dummy unit')}")
    if short:
        return False, measured, f"fewer than {asked} dummies at " + ", ".join(short)
    return True, measured, ""


def area_groups(db, area, rings):
    """Gate or body area split as ring_groups splits units: the part in the hole of one ring alone under that
    ring's index, the rest under None."""
    groups = []
    rest = area
    for k, r in enumerate(rings):
        own = r.hole
        for j, other in enumerate(rings):
            if j != k:
                own = own - other.hole
        rest = rest - own
        part = area & own
        if not part.is_empty():
            groups.append((k, part))
    if not rest.is_empty():
        groups.append((None, rest))
    return groups


def footprints_held(width, pitch):
    """The unit footprints a gate or body polygon holds: its width in unit pitches, rounded up. That is one for a
    unit's own gate or body, and N for the gates or bodies of N neighbouring units merged into one polygon."""
    return math.ceil(Fraction(width) / pitch)


def footprint_rows(c):
    """Rows of unit footprints from the gate and body layers alone: (where, kind, row index, extracted units in
    the row, footprints held). A row is the gate or body polygons of one ring whose y-spans overlap."""
    db, L = c["db"], c["L"]
    pitch_of = {"mos": c["unit_tracks"] * c["track"], "res": c["res_tracks"] * c["track"]}
    area = {"mos": (L["ngate"] + L["pgate"]).merged(), "res": (L["b_x"] + L["b_h"] + L["b_o"]).merged()}
    found = []
    for kind in ("mos", "res"):
        for key, part in area_groups(db, area[kind], c["rings"]):
            rows = rows_of(list(part.each()), box=lambda p: p.bbox())
            found.append((key, kind, rows, [db.Region(row) for row in rows]))

    # each unit in the first row that holds part of its gate or body
    members = {}
    for u in c["units"]:
        own = db.Region(u.polys)
        for key, kind, rows, regions in found:
            hit = next((k for k, r in enumerate(regions) if kind == u.kind and not (own & r).is_empty()), None)
            if hit is not None:
                members[(key, kind, hit)] = members.get((key, kind, hit), 0) + 1
                break

    keys = set(f[0] for f in found)
    out = []
    for key, kind, rows, _ in found:
        where = "" if len(keys) == 1 else (f"ring {key} " if key is not None else "outside the rings ")
        for k, row in enumerate(rows):
            held = sum(footprints_held(p.bbox().width(), pitch_of[kind]) for p in row)
            out.append((where, kind, k, members.get((key, kind, k), 0), held))
    return out


KIND_WORDS = {"mos": ("MOS", "MOS gate", "MOS gates"), "res": ("resistor", "resistor body", "resistor bodies")}


def check_orientation(c):
    db = c["db"]
    sd = c["L"]["nsd"] + c["L"]["psd"]
    sd_edges = sd.merged().edges()
    polyc_edges = c["L"]["polyc"].merged().edges()
    found = {}
    undecided = 0
    for u in c["units"]:
        ref = sd_edges if u.kind == "mos" else polyc_edges
        e = db.Region(u.polys).merged().edges() & ref
        angles = set(edge_angle(x) for x in e.each() if x.length() > 0)
        if not angles:
            undecided += 1
        key = (u.kind, tuple(sorted(angles)))
        found.setdefault(key, []).append(u)
    parts = []
    for kind in ("mos", "res"):
        keys = sorted(k for k in found if k[0] == kind)
        for k in keys:
            what = "MOS channel" if kind == "mos" else "resistor body"
            ang = "+".join(fmt(Fraction(a).limit_denominator(1000)) for a in k[1]) or "none"
            n = len(found[k])
            parts.append(f"{what} {ang} deg ({plural(n, 'gate') if kind == 'mos' else plural(n, 'body', 'bodies')})")

    # gates or bodies that the extraction merged or left out were never judged
    total = {}
    short = []
    for where, kind, k, n, m in footprint_rows(c):
        total[kind] = total.get(kind, 0) + m
        if n != m:
            _, one, many = KIND_WORDS[kind]
            short.append(f"{plural(n, one, many)} {'was' if n == 1 else 'were'} extracted where {where}row {k} "
                         f"holds {plural(m, 'unit')}")
    for kind in ("mos", "res"):
        if kind in total:
            parts.append(plural(total[kind], f"{KIND_WORDS[kind][0]} unit footprint"))
    measured = "; ".join(parts)

    undecided_parts = []
    if undecided:
        undecided_parts.append(f"{undecided} unit(s) have no source/drain or terminal edge")
    undecided_parts += short
    if undecided_parts:
        return False, measured, "cannot decide: " + ", ".join(undecided_parts)
    for kind in ("mos", "res"):
        keys = [k for k in found if k[0] == kind]
        if len(keys) > 1 or any(len(k[1]) > 1 for k in keys):
            return False, measured, f"{'gates' if kind == 'mos' else 'resistor bodies'} differ in direction"
    return True, measured, ""


def um_box(box, dbu):
    return f"({fmt(box.left * dbu)}, {fmt(box.bottom * dbu)} to {fmt(box.right * dbu)}, {fmt(box.top * dbu)} um)"


def check_ring(c):
    db, dbu, units, rings = c["db"], c["dbu"], c["units"], c["rings"]
    n_strips = sum(len(r.strips) for r in rings)
    parts = [f"{plural(len(rings), 'ring')}, {plural(n_strips, 'interior strip')}, {plural(len(units), 'unit')}"]
    bad = []
    if not rings:
        bad.append("no tap polygon has a hole: no ring")
    for k, r in enumerate(rings):
        head = f"ring {k} {um_box(r.poly.bbox(), dbu)}"
        n_in = len(r.units)
        ring_parts = [f"{head}: tap {plural(r.poly.holes(), 'hole')}, hole encloses {n_in} of "
                      f"{plural(len(units), 'unit')}, {plural(len(r.strips), 'interior strip')}"]
        if r.poly.holes() != 1:
            bad.append(f"ring {k} has {plural(r.poly.holes(), 'hole')}, not one")
        if n_in == 0:
            bad.append(f"ring {k} encloses no unit")
        tap = db.Region(r.poly)
        for key in ("li1", "met1"):
            polys = list(c["L"][key].merged().overlapping(tap).each())
            holes = sum(p.holes() for p in polys)
            encl = ""
            if len(polys) == 1 and holes == 1:
                hole = db.Region(db.Polygon(list(polys[0].each_point_hole(0))))
                n_encl = sum(1 for u in r.units if (db.Region(u.polys) - hole).is_empty())
                encl = f", hole encloses {n_encl} of {n_in}"
                if n_encl < n_in:
                    bad.append(f"ring {k} {key} hole leaves {n_in - n_encl} of its {plural(n_in, 'unit')} outside")
            else:
                bad.append(f"ring {k} {key} is {plural(len(polys), 'polygon')} with {plural(holes, 'hole')}, "
                           f"not one loop with one hole")
            ring_parts.append(f"{key} {plural(len(polys), 'polygon')} {plural(holes, 'hole')}{encl}")
        tie = ring_tie(db, c, r)
        if tie is None:
            ring_parts.append("own contacts: edges undefined")
            bad.append(f"ring {k}: cannot decide its tie: its tap has no single rectangular hole, so its edges "
                       f"are undefined")
        else:
            counts, reached = tie
            per_edge = ", ".join(f"{e} {counts[e][0]}/{counts[e][1]}" for e in EDGES)
            ring_parts.append(f"own contacts to a pin (licon/mcon) {per_edge}, "
                              f"pin {','.join(sorted(reached)) or 'none'}")
            short = [f"{e} edge {plural(counts[e][0], 'tap contact')} and {plural(counts[e][1], 'mcon')}"
                     for e in EDGES if not all(counts[e])]
            if short:
                bad.append(f"ring {k} tap is not tied to its pin by its own contacts: " + ", ".join(short))
        name = c["names"].get(r.net, "?") if r.net is not None else "none"
        if r.net is None:
            ring_parts.append("net none")
            bad.append(f"ring {k}: cannot decide: no net found on its tap")
        elif r.net in c["pinned"]:
            ring_parts.append(f"net {name} reaches pin {','.join(sorted(c['labels_by_net'][r.net]))}")
        else:
            ring_parts.append(f"net {name} reaches no pin")
            bad.append(f"ring {k} net {name}: the ring net reaches no pin label")
        parts.append(", ".join(ring_parts))
    for p in c["broken"]:
        where = um_box(p.bbox(), dbu)
        parts.append(f"tap polygon {where} with 0 holes outside every ring's hole")
        bad.append(f"tap polygon {where} has no hole and lies in no ring's hole: a broken ring")
    nowhere = [u for u in units if not u.rings]
    twice = [u for u in units if len(u.rings) > 1]
    if nowhere:
        parts.append(f"{plural(len(nowhere), 'unit')} in no ring's hole")
        bad.append(f"{plural(len(nowhere), 'unit')} outside every ring's hole")
    if twice:
        parts.append(f"{plural(len(twice), 'unit')} in the holes of two or more rings")
        bad.append(f"{plural(len(twice), 'unit')} in the holes of two or more rings")
    measured = "; ".join(parts)
    if bad:
        return False, measured, "; ".join(bad)
    return True, measured, ""


def check_pin_grid(c):
    db = c["db"]
    pins = c["pins"]
    if not pins:
        return False, "no met2.pin shape", "cannot decide: the cell has no pin shape"
    bbox = c["bbox"]
    breg = db.Region(bbox)
    track = c["track"]
    nm = c["nm"]
    worst = None
    outside = []
    for p in pins:
        b = p.bbox()
        cx = Fraction(b.left + b.right, 2) - bbox.left
        cy = Fraction(b.bottom + b.top, 2) - bbox.bottom
        ox = abs(cx - round(cx / track) * track)
        oy = abs(cy - round(cy / track) * track)
        off = max(ox, oy)
        names = sorted(set(n for n, pt in c["labels"] if p.inside(pt))) or ["(unlabelled)"]
        if worst is None or off > worst[0]:
            worst = (off, ox, oy, ",".join(names), cx, cy)
        if not (db.Region(p) - breg).is_empty():
            outside.append(",".join(names))
    off, ox, oy, pname, cx, cy = worst
    measured = (f"{plural(len(pins), 'pin')}, largest offset {fmt(off / nm)} nm (x {fmt(ox / nm)} nm, y {fmt(oy / nm)} nm) at pin "
                f"{pname} ({fmt(cx * c['dbu'])}, {fmt(cy * c['dbu'])}) um from the boundary's corner; track "
                f"{fmt(track * c['dbu'])} um; {len(pins) - len(outside)} of {len(pins)} inside the boundary")
    bad = []
    if off >= c["step"]:
        bad.append(f"pin {pname} is {fmt(off / nm)} nm off a track crossing (limit: under {fmt(c['step'] / nm)} nm)")
    if outside:
        bad.append(f"pin(s) {', '.join(outside)} outside the boundary")
    if bad:
        return False, measured, "; ".join(bad)
    return True, measured, ""


def most_common(values):
    """The value held by most entries; on a tie, the one that comes first."""
    count = {}
    for v in values:
        count[v] = count.get(v, 0) + 1
    best = max(count.values())
    return next(v for v in values if count[v] == best)


def check_pitch(c):
    dbu, nm, track = c["dbu"], c["nm"], c["track"]
    limit = PITCH_LIMIT_NM * nm
    pitch_of = {"mos": c["unit_tracks"] * track, "res": c["res_tracks"] * track}
    groups = ring_groups(c["units"], c["rings"])
    worst = None
    off = []
    gaps = []
    undecided = []
    n_rows = 0
    kinds = set()
    for key, members in groups:
        if len(groups) == 1:
            where = ""
        else:
            where = f"ring {key} " if key is not None else "outside the rings "
        for kind in ("mos", "res"):
            rows = rows_of([u for u in members if u.kind == kind])
            if not rows:
                continue
            kinds.add(kind)
            n_rows += len(rows)
            pitch = pitch_of[kind]
            xc = {id(u): Fraction(u.box.left + u.box.right, 2) for row in rows for u in row}
            yc = {id(u): Fraction(u.box.bottom + u.box.top, 2) for row in rows for u in row}
            # the rows of one ring share their columns: the phase held by most units is the reference
            x_ref = most_common([xc[id(u)] % pitch for row in rows for u in row])
            for k, row in enumerate(rows):
                y_ref = most_common([yc[id(u)] for u in row])
                cols = []
                for i, u in enumerate(row):
                    d = xc[id(u)] - x_ref
                    col = round(d / pitch)
                    dx, dy = abs(d - col * pitch), abs(yc[id(u)] - y_ref)
                    cols.append(col)
                    what = "dummy" if u.dummy else u.dtype
                    unit = (f"{where}row {k} unit {i} ({what} at {fmt(xc[id(u)] * dbu)}, "
                            f"{fmt(yc[id(u)] * dbu)} um)")
                    if worst is None or max(dx, dy) > worst[0]:
                        worst = (max(dx, dy), dx, dy, unit)
                    if max(dx, dy) > limit:
                        off.append(unit)
                for i in range(1, len(cols)):
                    step = cols[i] - cols[i - 1]
                    if step < 1:
                        undecided.append(f"{where}row {k} units {i - 1} and {i} share a column")
                    elif step > 1:
                        gaps.append(f"{where}row {k} between units {i - 1} and {i} "
                                    f"({plural(step - 1, 'empty column')})")
    if worst is None:
        return False, "no row measured", "cannot decide the pitch: no unit in a row"
    size, dx, dy, unit = worst
    names = {"mos": ("MOS unit pitch", c["unit_tracks"]), "res": ("resistor unit pitch", c["res_tracks"])}
    pitches = [f"{names[k][0]} {fmt(pitch_of[k] * dbu)} um ({names[k][1]} tracks, tech/grid.tcl)"
               for k in ("mos", "res") if k in kinds]
    measured = (f"{'; '.join(pitches)}; {plural(n_rows, 'row')} of {plural(len(c['units']), 'unit')}; largest "
                f"offset {fmt(size / nm)} nm (x {fmt(dx / nm)} nm, y {fmt(dy / nm)} nm) at {unit}; "
                f"{plural(len(gaps), 'gap')}")
    bad = []
    if undecided:
        bad.append("cannot decide the pitch: " + ", ".join(undecided))
    if off:
        bad.append(f"{unit} is {fmt(size / nm)} nm off its row's pitch or baseline (limit {PITCH_LIMIT_NM} nm); "
                   f"{plural(len(off), 'unit')} off")
    if gaps:
        bad.append("a row leaves a gap: " + ", ".join(gaps))
    if bad:
        return False, measured, "; ".join(bad)
    return True, measured, ""


CHECKS = {"centroid": check_centroid, "dummies": check_dummies, "orientation": check_orientation,
          "ring": check_ring, "pin_grid": check_pin_grid, "pitch": check_pitch}


def run(paths, lyp=None, grid_file=None, out=sys.stdout):
    status = 0
    lyp = lyp or lyp_path()
    setup_error = None
    try:
        import klayout.db  # noqa: F401  (the extraction needs it; a missing module fails every cell)
        layers = layer_numbers(lyp)
        grid = read_grid(grid_file or GRID_TCL)
    except ImportError as e:
        setup_error = f"python {sys.executable}: no klayout.db module ({e})"
    except CheckError as e:
        setup_error = str(e)
    for path in paths:
        label = os.path.splitext(os.path.basename(path))[0] or path
        if setup_error:
            print(f"ERROR {setup_error}", file=out)
            print(f"layout: {label} FAIL (error)", file=out)
            status = 1
            continue
        try:
            name, lines, results = analyse(path, layers, grid)
        except CheckError as e:
            print(f"ERROR {e}", file=out)
            print(f"layout: {label} FAIL (error)", file=out)
            status = 1
            continue
        except Exception as e:  # a crash is never a pass: report it as this cell's error
            print(f"ERROR {path}: internal error {type(e).__name__}: {e}", file=out)
            print(f"layout: {label} FAIL (error)", file=out)
            status = 1
            continue
        print(f"layers: {lyp}; grid: {grid_file or GRID_TCL} (track {fmt(grid['track_um'])} um, "
              f"grid step {fmt(grid['grid_um'])} um)", file=out)
        for line in lines:
            print(line, file=out)
        failed = [k for k in INVARIANTS if not results[k]]
        if failed:
            status = 1
            print(f"layout: {name} FAIL ({', '.join(failed)})", file=out)
        else:
            print(f"layout: {name} PASS", file=out)
    return status


def main(argv=None):
    ap = argparse.ArgumentParser(description="Layout invariants of generated cells (architecture section 7).")
    ap.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    ap.add_argument("--lyp", help="KLayout layer file (default: $PDK_ROOT/" + LYP_REL + ")")
    ap.add_argument("--grid", help="grid file (default: tech/grid.tcl of this repository)")
    a = ap.parse_args(argv)
    return run(a.gds, a.lyp, a.grid)


if __name__ == "__main__":
    sys.exit(main())
