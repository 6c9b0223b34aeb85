#!/usr/bin/env bash
# drc_chip.sh V1 V2 ... -- one kit DRC run (run_drc.py --no_density, every
# other rule on) over a chip that holds every listed variant side by side
# (build/chip/dr_chip.gds, 20 um apart, each variant's cells copied in
# whole: this also proves the variants' cell names coexist).  The markers are
# split back per variant by cell (and, for markers in the chip top, by
# position) into build/<v>/drc.rpt, the same format verify/drc.sh writes.
# One run instead of one per variant: the deck's fixed cost (38 tables, each
# a KLayout start) is paid once.  Exit 0 only when every variant is clean.
set -eu
[ $# -gt 0 ] || { echo "usage: drc_chip.sh VARIANT..."; exit 2; }
: "${PDK_ROOT:?PDK_ROOT not set}" "${PYTHON_EXE:=python3}"
# BROOT: folder holding <v>/dr_<v>.gds (default build); CHIP: run folder
export BROOT=${BROOT:-build}
c=${CHIP:-build/chip}; rm -rf "$c/drc"; mkdir -p "$c/drc"
for v in "$@"; do [ -r "$BROOT/$v/dr_$v.gds" ] || { echo "drc_chip: $BROOT/$v/dr_$v.gds missing"; exit 2; }; done
"$PYTHON_EXE" - "$c" "$@" <<'PY'
import sys, os, json, klayout.db as k
br = os.environ["BROOT"]
c, vs = sys.argv[1], sys.argv[2:]
chip = k.Layout(); chip.dbu = 0.001
top = chip.create_cell("dr_chip")
x, owner, boxes = 0.0, {}, {}
for v in vs:
    src = k.Layout(); src.read(f"{br}/{v}/dr_{v}.gds")
    s = src.cell(f"dr_{v}")
    before = set(ci.cell_index() for ci in chip.each_cell())
    t = chip.create_cell(f"dr_{v}")
    t.copy_tree(s)
    for ci in chip.each_cell():
        if ci.cell_index() not in before: owner[ci.name] = v
    b = t.dbbox()
    dx = x - b.left
    top.insert(k.DCellInstArray(t.cell_index(), k.DTrans(k.DVector(dx, 0))))
    boxes[v] = [x, b.bottom, x + b.width(), b.top]
    x += b.width() + 20.0
chip.write(f"{c}/dr_chip.gds")
json.dump({"owner": owner, "boxes": boxes}, open(f"{c}/owner.json", "w"))
PY
mp=${JOBS:-$(nproc)}
"$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$c/dr_chip.gds" --topcell=dr_chip --run_dir="$c/drc" --mp="$mp" --no_density \
    > "$c/drc/run.log" 2>&1 || true
dbs=$(ls "$c"/drc/*.lyrdb 2>/dev/null || true)
[ -n "$dbs" ] || { echo "drc_chip: no .lyrdb in $c/drc (see $c/drc/run.log)"; exit 2; }
"$PYTHON_EXE" - "$c" $dbs <<'PY'
import sys, os, re, json, collections, xml.etree.ElementTree as ET
c, dbs = sys.argv[1], sys.argv[2:]
br = os.environ["BROOT"]
o = json.load(open(f"{c}/owner.json"))
owner, boxes = o["owner"], o["boxes"]
n = {v: collections.Counter() for v in boxes}
def where(item):
    cell = (item.findtext("cell") or "").split(":")[0]
    if cell in owner: return owner[cell]
    nums = [float(t) for t in re.findall(r"-?\d+\.?\d*", item.find("values")[0].text or "")]
    xs = nums[0::2]
    for v, (x1, y1, x2, y2) in boxes.items():
        if xs and all(x1 - 1 <= xx <= x2 + 1 for xx in xs): return v
    return None
stray = collections.Counter()
for f in dbs:
    for it in ET.parse(f).getroot().iter("item"):
        r = it.findtext("category").strip("'"); v = where(it)
        (n[v] if v else stray)[r] += 1
for v, cnt in n.items():
    cnt.update(stray)   # a marker no variant owns counts against all of them
    p = f"{br}/{v}/drc.rpt"
    with open(p + ".tmp", "w") as fh:
        fh.write(f"# kit DRC (run_drc.py --no_density) of the combined chip {c}/dr_chip.gds\n")
        for k2 in sorted(cnt): fh.write(f"{k2} {cnt[k2]}\n")
        fh.write(f"total {sum(cnt.values())}\n")
    os.replace(p + ".tmp", p)
    print(f"drc: {v} " + ("clean" if not cnt else "violations " + " ".join(f"{a}={b}" for a, b in sorted(cnt.items()))))
bad = sum(sum(cn.values()) for cn in n.values())
sys.exit(1 if bad else 0)
PY
