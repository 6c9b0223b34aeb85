"""plot.py -- deterministic matplotlib plots from a JSON spec.

Usage: python lib/plot.py SPEC.json OUT.png
Writes OUT.png (800x500 px) and OUT.png.axes.txt (a text description of the
axes, ticks, grid, legend and series, for tests). See tests/cases/plot/.
"""
import json
import math
import os
import sys

# fixed font cache inside the venv, independent of $HOME
os.environ.setdefault("MPLCONFIGDIR", os.path.join(sys.prefix, "mplconfig"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

W, H, DPI = 8.0, 5.0, 100


class SpecError(Exception):
    """A bad field of the spec; the message names the field."""


def need(d, key, kind, where, optional=False):
    """Return d[key] checked to be of type kind; 'where' names the field."""
    name = f"{where}.{key}" if where else key
    if key not in d:
        if optional:
            return None
        raise SpecError(f"{name}: missing")
    v = d[key]
    ok = isinstance(v, kind) and not (kind in (int, float, (int, float)) and isinstance(v, bool))
    if not ok:
        raise SpecError(f"{name}: expected {getattr(kind, '__name__', 'number')}, got {type(v).__name__}")
    return v


def numbers(d, key, where, optional=False, positive=False, length=None):
    """Return d[key] as a non-empty list of finite floats, checked."""
    name = f"{where}.{key}"
    v = need(d, key, list, where, optional)
    if v is None:
        return None
    if not v:
        raise SpecError(f"{name}: empty list")
    for i, e in enumerate(v):
        if isinstance(e, bool) or not isinstance(e, (int, float)) or not math.isfinite(e):
            raise SpecError(f"{name}[{i}]: not a finite number ({e!r})")
        if positive and e <= 0:
            raise SpecError(f"{name}[{i}]: {e} on a log axis (needs > 0)")
    if length is not None and len(v) != length:
        raise SpecError(f"{name}: {len(v)} values, expected {length}")
    return [float(e) for e in v]


def axis_spec(spec, a):
    """Validate and return the axis dict 'x' or 'y' as (label, unit, log)."""
    d = need(spec, a, dict, "")
    label = need(d, "label", str, a)
    unit = need(d, "unit", str, a)
    if not label.strip():
        raise SpecError(f"{a}.label: empty")
    if not unit.strip():
        raise SpecError(f'{a}.unit: empty (use "1" for dimensionless)')
    log = need(d, "log", bool, a, optional=True) or False
    return label, unit, log


def load(path):
    """Read and validate the spec; return a normalised dict."""
    try:
        with open(path, encoding="utf-8") as fh:
            spec = json.load(fh)
    except OSError as e:
        raise SpecError(f"SPEC: cannot read {path}: {e.strerror}")
    except json.JSONDecodeError as e:
        raise SpecError(f"SPEC: invalid JSON at line {e.lineno}: {e.msg}")
    if not isinstance(spec, dict):
        raise SpecError("SPEC: top level must be an object")
    s = {"title": need(spec, "title", str, ""),
         "x": axis_spec(spec, "x"), "y": axis_spec(spec, "y"),
         "kind": need(spec, "kind", str, ""),
         "note": need(spec, "note", str, "", optional=True)}
    if s["kind"] not in ("line", "hist"):
        raise SpecError(f"kind: '{s['kind']}' is not line or hist")
    xlog, ylog = s["x"][2], s["y"][2]
    raw = need(spec, "series", list, "")
    if not raw:
        raise SpecError("series: empty list")
    s["series"] = []
    for i, r in enumerate(raw):
        w = f"series[{i}]"
        if not isinstance(r, dict):
            raise SpecError(f"{w}: expected object")
        e = {"name": need(r, "name", str, w)}
        if s["kind"] == "line":
            e["x"] = numbers(r, "x", w, positive=xlog)
            n = len(e["x"])
            e["y"] = numbers(r, "y", w, positive=ylog, length=n)
            e["lo"] = numbers(r, "lo", w, optional=True, positive=ylog, length=n)
            e["hi"] = numbers(r, "hi", w, optional=True, positive=ylog, length=n)
            if (e["lo"] is None) != (e["hi"] is None):
                raise SpecError(f"{w}.lo/hi: give both or neither")
            e["style"] = need(r, "style", str, w, optional=True) or "o-"
        else:
            e["values"] = numbers(r, "values", w, positive=xlog)
            e["bins"] = need(r, "bins", int, w, optional=True)
            if e["bins"] is not None and e["bins"] < 1:
                raise SpecError(f"{w}.bins: must be >= 1")
        s["series"].append(e)
    for key, coord, log in (("hlines", "y", ylog), ("vlines", "x", xlog)):
        lines = need(spec, key, list, "", optional=True) or []
        for i, ln in enumerate(lines):
            w = f"{key}[{i}]"
            if not isinstance(ln, dict):
                raise SpecError(f"{w}: expected object")
            v = need(ln, coord, (int, float), w)
            if log and v <= 0:
                raise SpecError(f"{w}.{coord}: {v} on a log axis (needs > 0)")
            need(ln, "label", str, w)
        s[key] = lines
    return s


def set_ticks(axis, log, lim):
    """Put readable major/minor ticks on one axis for limits lim."""
    lo, hi = sorted(abs(v) for v in lim)
    if log:
        decades = math.log10(max(lim) / min(lim))
        subs = ((1.0,) if decades > 4 else (1.0, 2.0, 5.0) if decades > 2 else
                (1.0, 2.0, 3.0, 5.0, 7.0) if decades > 1.2 else tuple(range(1, 10)))
        axis.set_major_locator(ticker.LogLocator(base=10, subs=subs, numticks=20))
        axis.set_minor_locator(ticker.LogLocator(base=10, subs=tuple(range(1, 10)), numticks=20))
        axis.set_minor_formatter(ticker.NullFormatter())
        axis.set_major_formatter(ticker.EngFormatter(sep=""))
    else:
        axis.set_major_locator(ticker.MaxNLocator(nbins=8, min_n_ticks=4))
        axis.set_minor_locator(ticker.AutoMinorLocator())
        if 1e-2 <= hi < 1e4:
            axis.set_major_formatter(ticker.ScalarFormatter(useOffset=False))
        else:
            axis.set_major_formatter(ticker.EngFormatter(sep=""))


def draw(s):
    """Draw the spec onto a new figure; return (fig, ax, legend)."""
    plt.rcParams.update({"font.family": "DejaVu Sans", "font.size": 10,
                         "axes.unicode_minus": False, "path.simplify": False})
    fig, ax = plt.subplots(figsize=(W, H), dpi=DPI)
    for e in s["series"]:
        if s["kind"] == "line":
            lines = ax.plot(e["x"], e["y"], e["style"], label=e["name"], markersize=4)
            if e["lo"] is not None:
                ax.fill_between(e["x"], e["lo"], e["hi"], color=lines[0].get_color(),
                                alpha=0.2, linewidth=0, label=f"{e['name']} corner envelope")
        else:
            bins = e["bins"] or "auto"
            if s["x"][2]:
                import numpy as np
                v = e["values"]
                bins = np.geomspace(min(v), max(v) * 1.000001, (e["bins"] or 20) + 1)
            ax.hist(e["values"], bins=bins, alpha=0.6, edgecolor="black",
                    linewidth=0.5, label=e["name"])
    for ln in s["hlines"]:
        ax.axhline(ln["y"], color="red", linestyle="--", linewidth=1.2, label=ln["label"])
    for ln in s["vlines"]:
        ax.axvline(ln["x"], color="purple", linestyle="--", linewidth=1.2, label=ln["label"])
    for a, axis, setlog in (("x", ax.xaxis, ax.set_xscale), ("y", ax.yaxis, ax.set_yscale)):
        label, unit, log = s[a]
        if log:
            setlog("log")
        axis.set_label_text(f"{label} [{unit}]" + (" (log scale)" if log else ""))
    set_ticks(ax.xaxis, s["x"][2], ax.get_xlim())
    set_ticks(ax.yaxis, s["y"][2], ax.get_ylim())
    ax.set_title(s["title"])
    ax.minorticks_on()
    ax.grid(True, which="major", linewidth=0.8, alpha=0.6)
    ax.grid(True, which="minor", linewidth=0.4, alpha=0.3, linestyle=":")
    leg = ax.legend(loc="best", fontsize=9, framealpha=0.85) if ax.get_legend_handles_labels()[1] else None
    rect = (0, 0.05, 1, 1) if s["note"] else (0, 0, 1, 1)
    fig.tight_layout(rect=rect)
    if s["note"]:
        fig.text(0.01, 0.01, s["note"], fontsize=8, ha="left", va="bottom", color="dimgray")
    fig.canvas.draw()
    return fig, ax, leg


def tick_labels(axis, lim):
    """Labels of the major ticks actually drawn (inside lim, non-empty)."""
    lo, hi = sorted(lim)
    out = []
    for t in axis.get_major_ticks():
        v, txt = t.get_loc(), t.label1.get_text()
        if t.label1.get_visible() and txt and lo * (1 - 1e-9) - 1e-300 <= v <= hi * (1 + 1e-9) + 1e-300:
            out.append(txt)
    return out


def describe(s, fig, ax, leg):
    """Return the .axes.txt text for the drawn figure."""
    r = fig.canvas.get_renderer()
    lines = [f"title {s['title']}"]
    for a, axis, lim in (("x", ax.xaxis, ax.get_xlim()), ("y", ax.yaxis, ax.get_ylim())):
        label, unit, log = s[a]
        scale = "log" if log else "linear"
        lines.append(f"{a} {label} [{unit}] scale={scale} ticks={','.join(tick_labels(axis, lim))}")
    grid = ax.xaxis.get_gridlines() + ax.yaxis.get_gridlines()
    lines.append("grid " + ("on" if grid and all(g.get_visible() for g in grid) else "off"))
    if leg is None:
        lines.append("legend inside=1 entries=0")
    else:
        lb, ab = leg.get_window_extent(r), ax.get_window_extent(r)
        inside = (lb.x0 >= ab.x0 - 0.5 and lb.y0 >= ab.y0 - 0.5
                  and lb.x1 <= ab.x1 + 0.5 and lb.y1 <= ab.y1 + 0.5)
        lines.append(f"legend inside={int(inside)} entries={len(leg.get_texts())}")
    for e in s["series"]:
        n = len(e["x"]) if s["kind"] == "line" else len(e["values"])
        env = int(s["kind"] == "line" and e["lo"] is not None)
        lines.append(f"series {e['name']} points={n} envelope={env}")
    return "\n".join(lines) + "\n"


def write_atomic(path, writer):
    """Call writer(tmp) then rename tmp onto path."""
    tmp = f"{path}.tmp{os.getpid()}"
    try:
        writer(tmp)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)


def save_png(fig, path):
    """Save fig as a small PNG: drawn at DPI, quantised to a 64-colour palette
    (plots are lines and flat fills; a committed plot stays near 20 kB)."""
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=DPI, metadata={"Software": None})
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    img.save(path, format="PNG", optimize=True)


def main(argv):
    """CLI entry: plot.py SPEC.json OUT.png; return the exit code."""
    if len(argv) != 3:
        print("error: plot.py: usage: plot.py SPEC.json OUT.png", file=sys.stderr)
        return 1
    spec_path, out = argv[1], argv[2]
    try:
        s = load(spec_path)
    except SpecError as e:
        print(f"error: plot.py: {spec_path}: {e}", file=sys.stderr)
        return 1
    fig, ax, leg = draw(s)
    text = describe(s, fig, ax, leg)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    write_atomic(out, lambda p: save_png(fig, p))

    def write_text(p):
        """Write the axes description to p."""
        with open(p, "w", encoding="utf-8") as fh:
            fh.write(text)
    write_atomic(out + ".axes.txt", write_text)
    plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
