#!/usr/bin/env python3
# ============================================================================
# dnw_layouts.py               Small GDS cases for the deep n-well check
# ============================================================================
# usage: $PYTHON_EXE tests/cases/dnw_layouts.py OUTDIR
#
# Writes one GDS per case, named as in CASES.  The layer numbers come from
# the kit's layer table through the check itself.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "checks"))
import dnw_check  # noqa: E402

GRID = 0.005


class Drawing:
    def __init__(self, layers):
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("dnw_case")

    def rect(self, name, x1, y1, x2, y2):
        index = self.layout.layer(*self.layers[f"{name}.drawing"])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def label(self, name, text, x, y):
        index = self.layout.layer(*self.layers[f"{name}.label"])
        self.top.shapes(index).insert(db.DText(text, x, y))

    def ring(self, names, x1, y1, x2, y2, width, gap=False):
        """A ring on each layer of names; with gap, its lower side is cut
        by one grid step."""
        for name in names:
            self.rect(name, x1, y1, x1 + width, y2)
            self.rect(name, x2 - width, y1, x2, y2)
            self.rect(name, x1, y2 - width, x2, y2)
            if gap:
                middle = (x1 + x2) / 2.0
                self.rect(name, x1, y1, middle, y1 + width)
                self.rect(name, middle + GRID, y1, x2, y1 + width)
            else:
                self.rect(name, x1, y1, x2, y1 + width)

    def contacts(self, x1, y1, x2, y2, pitch=0.5):
        """licon1 squares along the centre line of a ring of width 0.3."""
        size = 0.17
        for y in (y1 + 0.15, y2 - 0.15):
            x = x1 + 0.4
            while x + size < x2 - 0.4:
                self.rect("licon1", x, y - size / 2, x + size, y + size / 2)
                x += pitch
        for x in (x1 + 0.15, x2 - 0.15):
            y = y1 + 0.4
            while y + size < y2 - 0.4:
                self.rect("licon1", x - size / 2, y, x + size / 2, y + size)
                y += pitch

    def nfet(self, x, y, lvt=True, ring=True, ring_gap=False, ring_contacts=True):
        """One-finger nfet with its gate at (x, y) and a p-tap ring.
        Returns the ring's outer box."""
        self.rect("diff", x - 0.6, y, x + 0.75, y + 1.0)
        self.rect("poly", x, y - 0.2, x + 0.15, y + 1.2)
        self.rect("nsdm", x - 0.725, y - 0.125, x + 0.875, y + 1.125)
        if lvt:
            self.rect("lvtn", x - 0.8, y - 0.4, x + 0.95, y + 1.4)
        self.rect("licon1", x - 0.4, y + 0.4, x - 0.23, y + 0.57)
        self.rect("licon1", x + 0.38, y + 0.4, x + 0.55, y + 0.57)

        box = (x - 1.3, y - 0.9, x + 1.45, y + 1.9)
        if ring:
            self.ptap_ring(box, gap=ring_gap, contacts=ring_contacts)
        return box

    def ptap_ring(self, box, gap=False, contacts=True):
        self.ring(("tap",), *box, 0.3, gap=gap)
        self.ring(("psdm",), box[0] - 0.125, box[1] - 0.125,
                  box[2] + 0.125, box[3] + 0.125, 0.55)
        self.ring(("li1",), *box, 0.3)
        if contacts:
            self.contacts(*box)

    def tub(self, x1, y1, x2, y2, ring=True, ring_gap=False, taps=True):
        """Deep n-well with its n-well ring over the edge and n-taps."""
        self.rect("dnwell", x1, y1, x2, y2)
        if not ring:
            return
        outer = (x1 - 0.45, y1 - 0.45, x2 + 0.45, y2 + 0.45)
        self.ring(("nwell",), *outer, 1.55, gap=ring_gap)
        middle = (outer[0] + 0.625, outer[1] + 0.625, outer[2] - 0.625, outer[3] - 0.625)
        if not taps:
            return
        self.ring(("tap", "li1"), *middle, 0.3, gap=ring_gap)
        self.ring(("nsdm",), middle[0] - 0.125, middle[1] - 0.125,
                  middle[2] + 0.125, middle[3] + 0.125, 0.55)
        self.contacts(*middle)
        self.label("li1", "vl", middle[0] + 0.15, middle[1] + 2.0)

    def write(self, path):
        self.layout.write(str(path))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def stage(drawing, x=0.0, lvt=True, tub_gap=False, taps=True, ring_gap=False,
          ring_contacts=True, net="low"):
    """One stage: a tub with a pair of nfets whose rings are joined in li1."""
    drawing.tub(x, 0.0, x + 12.0, 8.0, ring_gap=tub_gap, taps=taps)
    first = drawing.nfet(x + 3.5, 3.0, lvt=lvt, ring_gap=ring_gap,
                         ring_contacts=ring_contacts)
    second = drawing.nfet(x + 8.0, 3.0, lvt=lvt)
    drawing.rect("li1", first[2] - 0.3, 3.0, second[0] + 0.3, 3.3)
    drawing.label("li1", net, (first[2] + second[0]) / 2.0, 3.15)


def case_stage_closed(drawing):
    stage(drawing)


def case_stage_turned(drawing):
    """The closed stage turned by 90 degrees, so that W and L lie the other
    way in x and y."""
    stage(drawing)
    drawing.top.transform(db.DCplxTrans(1.0, 90.0, False, 0.0, 0.0))


def case_ptap_gap(drawing):
    stage(drawing, ring_gap=True)


def case_nwell_gap(drawing):
    stage(drawing, tub_gap=True)


def case_ntap_missing(drawing):
    stage(drawing, taps=False)


def case_ptap_uncontacted(drawing):
    stage(drawing, ring_contacts=False)


def case_substrate_ring(drawing):
    """A gate with no ring of its own, inside a substrate p-tap ring drawn
    around the whole tub."""
    drawing.tub(0.0, 0.0, 12.0, 8.0)
    drawing.nfet(5.5, 3.0, ring=False)
    drawing.ptap_ring((-1.5, -1.5, 13.5, 9.5))


def case_gate_outside(drawing):
    stage(drawing)
    drawing.nfet(20.0, 3.0)


def case_shared_pwell(drawing):
    """Two stages' pairs in one tub, each pair's rings joined in li1 and
    the pairs on different nets."""
    drawing.tub(0.0, 0.0, 22.0, 8.0)
    for x, net in ((3.5, "low1"), (13.5, "low2")):
        first = drawing.nfet(x, 3.0)
        second = drawing.nfet(x + 4.5, 3.0)
        drawing.rect("li1", first[2] - 0.3, 3.0, second[0] + 0.3, 3.3)
        drawing.label("li1", net, (first[2] + second[0]) / 2.0, 3.15)


def case_no_lvt(drawing):
    stage(drawing, lvt=False)


def nested(drawing, inner_first):
    """A gate in an inner ring (net inner) inside an outer ring (net outer)."""
    drawing.tub(0.0, 0.0, 12.0, 10.0)
    inner_box = (3.2, 3.1, 5.95, 5.9)
    outer_box = (2.0, 1.9, 7.2, 7.1)

    def inner():
        drawing.nfet(4.5, 4.0)
        drawing.label("li1", "inner", inner_box[0] + 0.15, inner_box[1] + 1.0)

    def outer():
        drawing.ptap_ring(outer_box)
        drawing.label("li1", "outer", outer_box[0] + 0.15, outer_box[1] + 1.0)

    for part in ((inner, outer) if inner_first else (outer, inner)):
        part()


def case_nested_inner_first(drawing):
    nested(drawing, inner_first=True)


def case_nested_outer_first(drawing):
    nested(drawing, inner_first=False)


CASES = {
    name[len("case_"):]: function
    for name, function in sorted(globals().items()) if name.startswith("case_")
}


def main(argv):
    if len(argv) != 1:
        print("usage: dnw_layouts.py OUTDIR", file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    layers = dnw_check.read_layers(dnw_check.kit_lyp())
    for name, function in CASES.items():
        drawing = Drawing(layers)
        function(drawing)
        drawing.write(out / f"{name}.gds")
        print(f"dnw_layouts: wrote {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
