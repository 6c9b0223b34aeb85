"""lef_check.py -- one LEF macro against its GDS (KLayout) and pin list.
usage: $PYTHON_EXE views/lef_check.py X.lef X.gds CELL "name:dir:use ..."
(the pin table, lib/daisy.tcl get VARIANT.tcl pin_table)
Prints one line; exit 0 when every check holds, 1 with the first failure named."""
import re
import sys
import klayout.db as db

TOL = 0.0015  # um, LEF prints 3 decimals


def parse_lef(path):
    mac, pins, cur, layer = None, [], None, None
    origin = size = None
    for raw in open(path):
        t = raw.split()
        if not t:
            continue
        if t[0] == "MACRO":
            mac = t[1]
        elif t[0] == "ORIGIN":
            origin = (float(t[1]), float(t[2]))
        elif t[0] == "SIZE":
            size = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            cur = {"name": t[1], "dir": None, "use": None, "rects": []}
            pins.append(cur)
        elif t[0] == "END" and cur is not None and len(t) > 1 and t[1] == cur["name"]:
            cur = None
        elif cur is not None and t[0] == "DIRECTION":
            cur["dir"] = t[1]
        elif cur is not None and t[0] == "USE":
            cur["use"] = t[1]
        elif cur is not None and t[0] == "LAYER":
            layer = t[1]
        elif cur is not None and t[0] == "RECT":
            cur["rects"].append((layer, *map(float, t[1:5])))
    return mac, origin, size, pins


def main():
    lef, gds, cell = sys.argv[1], sys.argv[2], sys.argv[3]
    table = {n: (d.upper(), u.upper()) for n, d, u in (p.split(":") for p in sys.argv[4].split())}
    want = list(table)
    mac, origin, size, pins = parse_lef(lef)
    err = []
    if mac != cell:
        err.append(f"MACRO {mac}, expected {cell}")
    names = [p["name"] for p in pins]
    if names != want:
        err.append(f"pins {names}, expected {want} in that order")
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise SystemExit(print(f"no cell {cell} in {gds}") or 1)
    bb = top.dbbox()
    if size is None or origin is None:
        err.append("no SIZE or ORIGIN")
    else:
        if abs(size[0] - bb.width()) > TOL or abs(size[1] - bb.height()) > TOL:
            err.append(f"SIZE {size[0]} x {size[1]} != GDS bbox {bb.width():.3f} x {bb.height():.3f}")
        if abs(origin[0] + bb.left) > TOL or abs(origin[1] + bb.bottom) > TOL:
            err.append(f"ORIGIN {origin} != -(GDS lower-left {bb.left:.3f}, {bb.bottom:.3f})")
    # GDS texts of the top cell
    texts = {}
    for li in ly.layer_indexes():
        for s in top.shapes(li).each(db.Shapes.STexts):
            t = s.dtext
            texts.setdefault(t.string, []).append((t.x, t.y))
    for p in pins:
        if p["name"] not in table:
            continue
        d, u = table[p["name"]]
        if (p["dir"], p["use"]) != (d, u):
            err.append(f"pin {p['name']} DIRECTION/USE {p['dir']}/{p['use']}, expected {d}/{u}")
        if not p["rects"]:
            err.append(f"pin {p['name']} has no RECT")
        for lay, x1, y1, x2, y2 in p["rects"]:
            if x1 < bb.left - TOL or y1 < bb.bottom - TOL or x2 > bb.right + TOL or y2 > bb.top + TOL:
                err.append(f"pin {p['name']} rect {x1},{y1},{x2},{y2} outside the bbox")
        hit = any(x1 - TOL <= x <= x2 + TOL and y1 - TOL <= y <= y2 + TOL
                  for (x, y) in texts.get(p["name"], []) for (_, x1, y1, x2, y2) in p["rects"])
        if not hit:
            err.append(f"pin {p['name']}: no GDS label '{p['name']}' inside its LEF rects")
    if err:
        print("; ".join(err))
        return 1
    print(f"{len(pins)} pins {' '.join(names)}, SIZE {size[0]} x {size[1]} um = GDS bbox, ORIGIN {origin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
