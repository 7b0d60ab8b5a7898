#!/usr/bin/env python3
# ============================================================================
# dnw_check.py                 Deep n-well isolation of the rectifier nfets
# ============================================================================
# usage: $PYTHON_EXE checks/dnw_check.py [--top CELL] [--lyp FILE] GDS

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

DRAWN = ("dnwell", "nwell", "diff", "tap", "psdm", "nsdm", "poly", "lvtn",
         "hvi", "licon1", "li1", "mcon", "met1", "via", "met2", "via2",
         "met3", "via3", "met4", "via4", "met5", "capm")
LABELS = ("li1", "met1", "met2", "met3", "met4", "met5")

# The stack from tap and diffusion up to metal5, in pairs joined by a cut.
# The cuts on a MIM top plate meet capm, not the metal3 plate below.
STACK = (
    ("licon1", ("sd", "ptap", "ntap", "poly", "li1")),
    ("mcon", ("li1", "met1")),
    ("via", ("met1", "met2")),
    ("via2", ("met2", "met3")),
    ("via3_metal", ("met3", "met4")),
    ("via3_cap", ("capm", "met4")),
    ("via4", ("met4", "met5")),
)


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------

def kit_lyp():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's layer table can't be found")
    pdk = os.environ.get("PDK", "sky130A")
    return Path(root) / pdk / "libs.tech" / "klayout" / "tech" / f"{pdk}.lyp"


def read_layers(lyp):
    """Layer and datatype of each purpose in the kit's layer properties,
    keyed 'name.purpose' as the file names them (dnwell.drawing)."""
    try:
        tree = ElementTree.parse(lyp)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"can't read the layer table {lyp}: {error}") from None

    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name") or ""
        source = entry.findtext("source") or ""
        key = name.split(" - ")[0].strip()
        spec = source.split("@")[0]
        if "/" not in spec or not key:
            continue
        layer, datatype = spec.split("/")
        if layer.isdigit() and datatype.isdigit():
            layers[key] = (int(layer), int(datatype))

    wanted = [f"{name}.drawing" for name in DRAWN] + [f"{name}.label" for name in LABELS]
    missing = [key for key in wanted if key not in layers]
    if missing:
        raise CheckError(f"{lyp} has no {', '.join(missing)}")
    return layers


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_gds(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable: {error}") from None

    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError(f"{path}: no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops) or "none"
        raise CheckError(f"{path}: top cells {names}, give one with --top")
    return layout, layout.cell(tops[0])


@dataclass
class Gate:
    polygon: db.Polygon
    width: float
    length: float
    in_dnwell: bool = False
    ring: str = "none"
    ring_net: str = ""
    pwell: int = 0
    tub: int = 0
    faults: list = field(default_factory=list)


@dataclass
class Tub:
    box: db.Box
    ring: str = "none"
    ntap_net: str = ""
    faults: list = field(default_factory=list)


class Extraction:
    def __init__(self, layout, top, layers):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {}
        for name in DRAWN:
            index = layout.find_layer(*layers[f"{name}.drawing"])
            if index is None:
                region = db.Region()
                self.l2n.register(region, name)
            else:
                region = self.l2n.make_layer(index, name)
            self.regions[name] = region

        get = self.regions.get
        self.add("sd", get("diff") - get("poly"))
        self.add("ptap", (get("tap") & get("psdm")) - get("nwell"))
        self.add("ntap", get("tap") & get("nsdm") & get("nwell"))
        self.add("via3_metal", get("via3") - get("capm"))
        self.add("via3_cap", get("via3") & get("capm"))

        for cut, (lower, *uppers) in STACK:
            self.l2n.connect(self.regions[cut])
            for conductor in (lower, *uppers):
                self.l2n.connect(self.regions[conductor])
                self.l2n.connect(self.regions[cut], self.regions[conductor])

        for name in LABELS:
            index = layout.find_layer(*layers[f"{name}.label"])
            if index is not None:
                texts = self.l2n.make_text_layer(index, f"{name}_label")
                self.l2n.connect(self.regions[name], texts)
        self.l2n.extract_netlist()

    def add(self, name, region):
        self.l2n.register(region, name)
        self.regions[name] = region

    def merged(self, name):
        return self.regions[name].dup().merged()

    def net_of(self, layer, polygon):
        """Name of the net that a polygon of a conductor layer belongs to."""
        trapezoid = next(iter(polygon.decompose_trapezoids()))
        points = list(trapezoid.each_point())
        x = sum(point.x for point in points) / len(points)
        y = sum(point.y for point in points) / len(points)
        net = self.l2n.probe_net(self.regions[layer], db.Point(round(x), round(y)))
        if net is None:
            return ""
        return net.name or f"${net.cluster_id}"


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

def region_of(shape):
    return db.Region(shape)


def hull(polygon):
    return region_of(db.Polygon(list(polygon.each_point_hull())))


def encloses(ring, shape):
    """True where the shape lies in a hole of the ring polygon."""
    if ring.holes() == 0 or shape.inside(hull(ring)).is_empty():
        return False
    return not shape.inside(region_of(ring).holes()).is_empty()


def gate_size(gate, diff, dbu):
    box = gate.bbox()
    left = db.Box(box.left - 1, box.bottom, box.left, box.top)
    if not (region_of(left) & diff).is_empty():
        return box.height() * dbu, box.width() * dbu
    return box.width() * dbu, box.height() * dbu


def check(layout, top, layers):
    extraction = Extraction(layout, top, layers)
    merged = extraction.merged
    dbu = extraction.dbu

    nwell = merged("nwell")
    diff = merged("diff")
    gates_region = (merged("poly") & diff & merged("nsdm") & merged("lvtn")) \
        - nwell - merged("hvi")
    dnwell = merged("dnwell")
    pwells = sorted((dnwell - nwell).each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    licon = merged("licon1")
    ptap = merged("ptap")
    ntap = merged("ntap")

    # deep n-well tubs and their n-well rings
    tubs = []
    for polygon in sorted(dnwell.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        tub = Tub(polygon.bbox())
        body = region_of(polygon)
        rings = [ring for ring in nwell.interacting(body).each()
                 if ring.holes() > 0 and (body - hull(ring)).is_empty()]
        if not rings:
            tub.ring = "open"
            tub.faults.append("no closed n-well ring around the deep n-well")
        else:
            tub.ring = "closed"
            taps = ntap.interacting(region_of(rings[0]))
            contacted = taps.interacting(licon)
            if contacted.is_empty():
                tub.faults.append("n-well ring has no contacted n-tap")
            else:
                tub.ntap_net = extraction.net_of("ntap", next(iter(contacted.each())))
        tubs.append(tub)

    # nets of the p-taps in each isolated p-well
    well_nets = []
    for well in pwells:
        taps = ptap.interacting(region_of(well))
        well_nets.append(sorted({extraction.net_of("ptap", tap) for tap in taps.each()}))

    # gates
    gates = []
    for polygon in sorted(gates_region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        width, length = gate_size(polygon, diff, dbu)
        gate = Gate(polygon, width, length)
        shape = region_of(polygon)
        gate.in_dnwell = not shape.inside(dnwell).is_empty()
        if not gate.in_dnwell:
            gate.faults.append("not in deep n-well")

        for index, well in enumerate(pwells, start=1):
            if not shape.inside(region_of(well)).is_empty():
                gate.pwell = index
        for index, tub in enumerate(tubs, start=1):
            if not shape.inside(region_of(db.Polygon(tub.box))).is_empty():
                gate.tub = index

        enclosing = [ring for ring in ptap.each() if encloses(ring, shape)]
        if not enclosing:
            gate.ring = "open"
            gate.faults.append("no closed p-tap ring around the gate")
        else:
            ring = min(enclosing, key=lambda r: r.area())
            gate.ring = "closed"
            if region_of(ring).interacting(licon).is_empty():
                gate.faults.append("p-tap ring has no contact")
            gate.ring_net = extraction.net_of("ptap", ring)
            if gate.pwell and region_of(ring).inside(region_of(pwells[gate.pwell - 1])).is_empty():
                gate.faults.append("p-tap ring is not in the gate's p-well")

        if gate.tub:
            gate.faults.extend(tubs[gate.tub - 1].faults)
        if gate.pwell:
            nets = well_nets[gate.pwell - 1]
            if len(nets) > 1:
                gate.faults.append(f"p-well shared by the taps of nets {', '.join(nets)}")
        gates.append(gate)

    return gates, tubs


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(gates, tubs, dbu, out=sys.stdout):
    print(f"{'device':<15} {'x um':>9} {'y um':>9} {'w um':>6} {'l um':>5} "
          f"{'tub':>3} {'p-tap ring':<10} {'tap net':<12} verdict", file=out)
    for gate in gates:
        centre = gate.polygon.bbox().center()
        verdict = "ok" if not gate.faults else "FAIL " + "; ".join(gate.faults)
        print(f"{'nfet_01v8_lvt':<15} {centre.x * dbu:9.3f} {centre.y * dbu:9.3f} "
              f"{gate.width:6.2f} {gate.length:5.2f} {gate.tub or '-':>3} "
              f"{gate.ring:<10} {gate.ring_net or '-':<12} {verdict}", file=out)

    print(file=out)
    print(f"{'tub':>3} {'x1 um':>9} {'y1 um':>9} {'x2 um':>9} {'y2 um':>9} "
          f"{'n-well ring':<11} {'n-tap net':<12} verdict", file=out)
    for index, tub in enumerate(tubs, start=1):
        box = tub.box
        print(f"{index:>3} {box.left * dbu:9.3f} {box.bottom * dbu:9.3f} "
              f"{box.right * dbu:9.3f} {box.top * dbu:9.3f} {tub.ring:<11} "
              f"{tub.ntap_net or '-':<12} {'; '.join(tub.faults) or 'ok'}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="dnw_check",
        description="Confirm from the mask layers that every nfet_01v8_lvt gate lies "
                    "in an isolated p-well of its own stage")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    parser.add_argument("--lyp", help="layer properties (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        layers = read_layers(Path(args.lyp) if args.lyp else kit_lyp())
        layout, top = read_gds(args.gds, args.top)
        gates, tubs = check(layout, top, layers)
    except CheckError as error:
        print(f"dnw_check: FAIL, {error}")
        return 2

    report(gates, tubs, layout.dbu)
    print()
    if not gates:
        print(f"dnw_check: FAIL, {args.gds} holds no nfet_01v8_lvt gate")
        return 1
    failed = [gate for gate in gates if gate.faults]
    open_tubs = [tub for tub in tubs if tub.faults]
    if failed or open_tubs:
        print(f"dnw_check: FAIL, {len(failed)} of {len(gates)} nfet_01v8_lvt gates "
              f"and {len(open_tubs)} of {len(tubs)} deep n-well tubs break a rule")
        return 1
    tubs_text = "tub" if len(tubs) == 1 else "tubs"
    print(f"dnw_check: PASS, {len(gates)} nfet_01v8_lvt gates in {len(tubs)} deep n-well {tubs_text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
