"""The macro's LEF hands the receiver chip a closed block (review R33): li1 and metal1 to metal5 are
obstructed over the whole macro but for its pins and the spacing the LEF writer leaves round them, so
no router runs over the RF core. The built LEF (build/layout/kolvar_macro.lef, written by
layout/kolvar_macro.tcl in `make layout`) is read; a missing LEF fails, naming the command that makes
it. The check itself is tried on small LEF texts written here."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "build" / "layout" / "kolvar_macro.lef"
MAKES_LEF = "run `make layout` (layout/kolvar_macro.tcl writes it with Magic; `make pytest` runs it first)"

LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
# The most the LEF writer may leave open round a pin, on its own layer (um). Magic's `lef write -hide`
# cuts each pin out with the layer's spacing: 0.28 on met2, 0.4 on met4, 1.6 on met5 as written.
MARGIN = {"li1": 0.5, "met1": 0.5, "met2": 0.5, "met3": 0.5, "met4": 0.5, "met5": 2.0}
EPS = 1e-6   # um2


def parse_lef(text):
    """{'box': (x0, y0, x1, y1), 'pins': {layer: [(name, rect)]}, 'obs': {layer: [rect]}} of the one
    MACRO in a LEF text, in the LEF's own coordinates (the box from SIZE and ORIGIN)."""
    size = origin = None
    pins, obs = {}, {}
    pin = layer = None
    in_obs = False
    for line in text.splitlines():
        t = line.replace(";", " ").split()
        if not t:
            continue
        key = t[0]
        if key == "SIZE":
            size = (float(t[1]), float(t[3]))
        elif key == "ORIGIN":
            origin = (float(t[1]), float(t[2]))
        elif key == "PIN":
            pin, layer = t[1], None
        elif key == "OBS":
            in_obs, layer = True, None
        elif key == "LAYER":
            layer = t[1]
        elif key == "RECT":
            rect = tuple(float(v) for v in t[1:5])
            if in_obs:
                obs.setdefault(layer, []).append(rect)
            elif pin is not None:
                pins.setdefault(layer, []).append((pin, rect))
        elif key == "END":
            if in_obs and len(t) == 1:
                in_obs = False
            elif pin is not None and t[1:2] == [pin]:
                pin = None
    if size is None:
        raise ValueError("the LEF has no SIZE")
    ox, oy = origin or (0.0, 0.0)
    return {"box": (-ox, -oy, -ox + size[0], -oy + size[1]), "pins": pins, "obs": obs}


def grow(rect, d):
    x0, y0, x1, y1 = rect
    return (x0 - d, y0 - d, x1 + d, y1 + d)


def uncovered(box, rects):
    """The parts of box that no rectangle covers: [(x0, y0, x1, y1)], exact (on the grid of all the
    rectangles' edges)."""
    bx0, by0, bx1, by1 = box
    xs = sorted({bx0, bx1} | {min(max(v, bx0), bx1) for r in rects for v in (r[0], r[2])})
    ys = sorted({by0, by1} | {min(max(v, by0), by1) for r in rects for v in (r[1], r[3])})
    out = []
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            if xb - xa <= 0 or yb - ya <= 0:
                continue
            xm, ym = (xa + xb) / 2, (ya + yb) / 2
            if not any(r[0] <= xm <= r[2] and r[1] <= ym <= r[3] for r in rects):
                out.append((xa, ya, xb, yb))
    return out


def area(rects):
    return sum((r[2] - r[0]) * (r[3] - r[1]) for r in rects)


def open_layers(text, layers=LAYERS, margin=MARGIN):
    """Each layer of `layers` that is open anywhere in the macro outside its pins and their margin:
    {layer: (open um2, [open rectangles])}; empty when every layer is obstructed."""
    lef = parse_lef(text)
    bad = {}
    for layer in layers:
        cover = list(lef["obs"].get(layer, []))
        cover += [grow(r, margin[layer]) for _, r in lef["pins"].get(layer, [])]
        holes = uncovered(lef["box"], cover)
        if area(holes) > EPS:
            bad[layer] = (area(holes), holes)
    return bad


def blocked_pins(text):
    """Pins that an obstruction on their own layer overlaps: [(pin, layer, um2)]."""
    lef = parse_lef(text)
    out = []
    for layer, pins in lef["pins"].items():
        for name, p in pins:
            a = sum(max(0.0, min(p[2], o[2]) - max(p[0], o[0])) * max(0.0, min(p[3], o[3]) - max(p[1], o[1]))
                    for o in lef["obs"].get(layer, []))
            if a > EPS:
                out.append((name, layer, a))
    return out


def describe(bad):
    return "; ".join(f"{layer}: {a:.1f} um2 open, first at {[round(v, 3) for v in holes[0]]}"
                     for layer, (a, holes) in bad.items())


def built_lef():
    if not LEF.exists():
        pytest.fail(f"{LEF.relative_to(ROOT)} is missing: {MAKES_LEF}")
    return LEF.read_text()


# --- the built LEF ---

def test_built_lef_obstructs_every_routing_layer_over_the_macro():
    bad = open_layers(built_lef())
    assert not bad, f"{LEF.relative_to(ROOT)} leaves routing open over the macro: {describe(bad)}"


def test_built_lef_leaves_its_pins_open():
    assert blocked_pins(built_lef()) == []


def test_built_lef_pins_read_by_the_datasheet():
    from kolvar.datasheet import read_lef_pins
    built_lef()
    names = {p[0] for p in read_lef_pins(LEF)}
    assert names == {"G", "S", "D", "RF_OUT", "VDD", "VSS", "PD", "B3", "B2", "B1", "B0", "F2", "F1", "F0"}


# --- the check on small LEF texts ---

def macro(obs, pin):
    """A LEF text of a 10 x 10 um macro with its lower-left corner at (-2, -1), one pin and OBS."""
    name, layer, r = pin
    lines = ["VERSION 5.7 ;", "MACRO m", "  CLASS BLOCK ;", "  ORIGIN 2.000 1.000 ;", "  SIZE 10.000 BY 10.000 ;",
             f"  PIN {name}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT", f"      LAYER {layer} ;",
             "        RECT %.3f %.3f %.3f %.3f ;" % r, "    END", f"  END {name}", "  OBS"]
    for layer_, rects in obs.items():
        lines.append(f"      LAYER {layer_} ;")
        lines += ["        RECT %.3f %.3f %.3f %.3f ;" % r for r in rects]
    lines += ["  END", "END m", "END LIBRARY"]
    return "\n".join(lines) + "\n"


FULL = (-2.0, -1.0, 8.0, 9.0)
# met2 round the pin at (-2, -1) .. (-1, 0) with 0.3 um of spacing, as Magic cuts it
MET2 = [(-0.7, -1.0, 8.0, 9.0), (-2.0, 0.3, -0.7, 9.0)]
CLOSED = {"li1": [FULL], "met1": [FULL], "met2": MET2, "met3": [FULL], "met4": [FULL], "met5": [FULL]}
PIN = ("A", "met2", (-2.0, -1.0, -1.0, 0.0))


def test_check_passes_a_fully_obstructed_macro():
    text = macro(CLOSED, PIN)
    assert parse_lef(text)["box"] == FULL
    assert open_layers(text) == {}
    assert blocked_pins(text) == []


def test_check_catches_a_layer_left_open():
    # metal3 obstructed over the south half only, as the old LEF left half of it over the core
    text = macro({**CLOSED, "met3": [(-2.0, -1.0, 8.0, 4.0)]}, PIN)
    bad = open_layers(text)
    assert list(bad) == ["met3"]
    assert bad["met3"][0] == pytest.approx(50.0)


def test_check_catches_a_layer_missing_from_obs():
    closed = dict(CLOSED)
    del closed["met5"]
    bad = open_layers(macro(closed, PIN))
    assert list(bad) == ["met5"] and bad["met5"][0] == pytest.approx(100.0)


def test_check_catches_a_strip_wider_than_the_pin_spacing():
    # 1 um open beside the pin on met2, more than the 0.5 um the writer may leave
    text = macro({**CLOSED, "met2": [(0.0, -1.0, 8.0, 9.0), (-2.0, 1.0, 0.0, 9.0)]}, PIN)
    assert list(open_layers(text)) == ["met2"]


def test_check_catches_an_obstructed_pin():
    text = macro({**CLOSED, "met2": [FULL]}, PIN)
    assert open_layers(text) == {}
    assert blocked_pins(text) == [("A", "met2", pytest.approx(1.0))]
