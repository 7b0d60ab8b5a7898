# ============================================================================
# test_protect.py              Pin junction sizing
# ============================================================================

import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest
import yaml

from pumpsizer import overstress, protect
from pumpsizer.netlist import diode_size
from pumpsizer.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "designs/harvester915/spec.yaml"

EXTRACTED = """\
.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
X0 rfn__label1xt7 sw2__label7xt0 rfp__label0xt5 vss__label4xt7 sky130_fd_pr__nfet_01v8 w=1.04 l=0.15
X14 rfn__label1xt11 vss__label4xt9 sky130_fd_pr__diode_pd2nw_05v5 perim=5.64
+ area=1.9881
X29 rfp__label0xt11 vss__label4xt8 sky130_fd_pr__diode_pd2nw_05v5 perim=5.64 area=1.9881
Rw0 sw2 sw2__label7xt0 5.3
.ends harvester
"""


# ----------------------------------------------------------------------------
# Sides and netlists
# ----------------------------------------------------------------------------

def test_ladder_doubles_the_area_and_keeps_both_ends():
    sides = protect.ladder(0.45, 6.3)
    assert sides[0] == 0.45 and sides[-1] == 6.3
    ratios = [(high / low) ** 2 for low, high in zip(sides, sides[1:-1])]
    assert all(1.95 < ratio < 2.1 for ratio in ratios)


@pytest.mark.parametrize("side, drawn", [(0.64, 0.64), (0.641, 0.65), (0.6364, 0.64)])
def test_sides_round_up_to_the_drawn_grid(side, drawn):
    assert protect.on_grid(side) == drawn


def test_own_junctions_are_left_out():
    text = protect.without_junctions(EXTRACTED)
    assert "pd2nw" not in text and "area=" not in text
    assert "X0 rfn__label1xt7" in text and "Rw0 sw2" in text and ".ends harvester" in text


def test_netlist_without_the_block_is_refused():
    with pytest.raises(protect.ProtectionError, match="no subcircuit harvester"):
        protect.without_junctions(".subckt other a b\n.ends other\n")


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

PAIRS = [("rfp__label0xt5", "vss__label4xt7"), ("rfn__label1xt7", "vss__label4xt7"),
         ("rfn__label1xt7", "sw2__label7xt0"), ("xstage4.x", "xstage4.y")]


def _run(values, vl=1.9, stopped=False, attack=1.2e-6):
    pair_v = {str(index): value for index, value in enumerate(values)}
    pair_v["vl"] = vl
    return overstress.Run(stopped, pair_v, {}, None, attack)


@pytest.mark.parametrize("values, pin, pin_v", [((1.01, 0.98, 1.2, 1.5), "rfp", 1.01),
                                               ((0.98, 1.01, 1.2, 1.5), "rfn", 1.01)])
def test_greater_pin_in_both_orders(values, pin, pin_v):
    figure = protect.stress(_run(values), PAIRS)
    assert (figure.pin, figure.pin_v) == (pin, pin_v)


@pytest.mark.parametrize("values, pair", [((1.0, 1.0, 1.91, 1.90), "rfn__label1xt7 sw2__label7xt0"),
                                          ((1.0, 1.0, 1.90, 1.91), "xstage4.x xstage4.y")])
def test_greatest_pair_in_both_orders(values, pair):
    figure = protect.stress(_run(values), PAIRS)
    assert (figure.pair, figure.pair_v) == (pair, 1.91)


def test_block_with_no_pin_to_vss_device_is_refused():
    with pytest.raises(protect.ProtectionError, match="pins cannot be read against vss"):
        protect.stress(_run((1.0,)), [("xstage4.x", "xstage4.y")])


def _stresses(pair=1.9, pin=1.0, stopped=False, attack=1.2e-6):
    figure = protect.Stress(pair, "a b", pin, "rfp", 1.9, stopped, attack)
    other = protect.Stress(1.85, "a b", 0.9, "rfp", 1.9, False, 1.2e-6)
    return {2: figure, overstress.POWERON: other}


@pytest.mark.parametrize("pair, pin, failing", [(1.93, 1.90, False), (1.9301, 1.90, True),
                                                (1.93, 1.9001, True)])
def test_limits_hold_up_to_their_value(pair, pin, failing):
    assert bool(protect.misses(_stresses(pair, pin), 1.93, 1.90)) == failing


def test_stopped_run_and_missing_attack_fail():
    assert "VL passed" in protect.misses(_stresses(stopped=True), 1.93, 1.90)[0]
    runs = _stresses()
    runs[overstress.POWERON].attack_s = None
    assert "no attack" in protect.misses(runs, 1.93, 1.90)[0]


def test_poweron_run_of_the_protection_ends_after_the_first_attack(tmp_path):
    # The bench's power-on run goes on through the release, which is the
    # switch's case, so the junction is judged on the first 2 us
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "tests/cases/overstress_block.spice").read_text())
    pairs = overstress.pairs(overstress.devices(cells.read_text()))
    text = overstress.deck("header.spice", cells, ROOT, pairs, overstress.POWERON,
                           protect.POWERON_S)
    assert "tran $&step 2e-06 0 $&longest uic" in text
    assert "Vpower pdbm    0 pwl(0 5 2e-06 5)" in text
    assert protect.POWERON_S < overstress.POWERON_S


def test_least_holding_side():
    assert protect.least_holding({1.28: [], 0.64: ["miss"], 0.9: []}) == 0.9
    assert protect.least_holding({0.9: [], 1.28: [], 0.64: ["miss"]}) == 0.9
    assert protect.least_holding({0.64: ["miss"]}) is None


@pytest.mark.parametrize("cost, refused", [(0.2999, False), (0.3001, True)])
def test_cost_just_past_its_limit_is_refused(cost, refused):
    if refused:
        with pytest.raises(protect.ProtectionError, match="costs 0.300 dB .* over 0.3 dB"):
            protect.check_cost(cost, 0.3, 1.28, "ff_85")
    else:
        protect.check_cost(cost, 0.3, 1.28, "ff_85")


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

class LawStressor:
    """A stand-in whose greatest pair falls with area past a threshold."""

    def __init__(self, threshold_um2):
        self.threshold = threshold_um2
        self.results = {}
        self.evaluated = []

    def evaluate(self, sides, pair_most, pin_most):
        for side in sides:
            self.evaluated.append(side)
            holds = protect.area_um2(side) >= self.threshold
            self.results[side] = [] if holds else ["pair over"]


@pytest.mark.parametrize("threshold", [0.2025, 1.0, 2.3, 39.69])
def test_search_finds_the_least_side_within_its_ratio(threshold):
    stressor = LawStressor(threshold)
    sides = protect.ladder(0.45, 6.3)
    found = protect.search(stressor, sides, 1.93, 1.90, per_batch=4)
    assert protect.area_um2(found) >= threshold
    failing = [side for side in stressor.evaluated if side < found]
    assert not failing or found / max(failing) <= protect.FINEST + 0.02 or found == sides[0]


def test_search_past_the_ladder_finds_nothing():
    assert protect.search(LawStressor(50), protect.ladder(0.45, 6.3), 1.93, 1.90, 4) is None


def test_search_stops_at_the_first_batch_that_holds():
    stressor = LawStressor(1.0)
    protect.search(stressor, protect.ladder(0.45, 6.3), 1.93, 1.90, per_batch=2)
    assert max(stressor.evaluated) < 2.0


# ----------------------------------------------------------------------------
# Spec and command
# ----------------------------------------------------------------------------

def _spec(tmp_path, change):
    data = yaml.safe_load(SPEC.read_text())
    change(data["limiter"])
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    return load_spec(path, root=ROOT)


def test_spec_without_protection_is_refused_by_the_sizing(tmp_path):
    spec = _spec(tmp_path, lambda node: node.pop("protection"))
    assert spec.limiter.protection is None
    with pytest.raises(protect.ProtectionError, match="no limiter.protection"):
        protect.size(spec, {}, ROOT, tmp_path, 1)


def test_each_side_is_drawn_and_extracted_with_its_junctions(tmp_path):
    sizing = json.loads((ROOT / "designs/harvester915/sizing.json").read_text())
    drawer = protect.Drawer(sizing, ROOT, tmp_path)
    text = drawer.netlist(0.64).read_text()
    junctions = [line for line in text.splitlines() if "pd2nw" in line]
    assert len(junctions) == 2
    assert all("area=0.4096" in line and "perim=2.56" in line for line in junctions)
    assert re.search(r"^R\S* ", text, re.M)
    assert drawer.netlist(0.64).stat().st_mtime_ns == (tmp_path / "side_0.64/extracted/"
                                                      "harvester.spice").stat().st_mtime_ns


    # a second run of the tool draws the side again in the same folder
    again = protect.Drawer(sizing, ROOT, tmp_path).netlist(0.64).read_text()
    assert [line for line in again.splitlines() if "pd2nw" in line] == junctions


def test_failed_layout_names_its_log(tmp_path):
    sizing = json.loads((ROOT / "designs/harvester915/sizing.json").read_text())
    sizing["vdrv_stage"] = sizing["rectifier"]["stages"]
    with pytest.raises(protect.ProtectionError, match=r"magic failed .* see .*magic.log"):
        protect.Drawer(sizing, ROOT, tmp_path).netlist(0.45)


@pytest.mark.parametrize("field, value, message", [
    ("side", ["0.44 um", "6.3 um"], "under the least 0.45"),
    ("side", ["2 um", "1 um"], "low bound 2 um is above"),
    ("stress", "ss_m40", "expected one of the corners"),
    ("cost", "0 dB", "must be above 0 dB"),
    ("model", "sky130_fd_pr__diode_pw2nd_05v5", "expected the kit's junction"),
])
def test_spec_refuses_bad_protection(tmp_path, field, value, message):
    with pytest.raises(SpecError, match=message):
        _spec(tmp_path, lambda node: node["protection"].update({field: value}))


def test_spec_lacking_a_protection_field_names_it(tmp_path):
    with pytest.raises(SpecError, match="protection.margin: field is missing"):
        _spec(tmp_path, lambda node: node["protection"].pop("margin"))


def test_least_side_is_accepted(tmp_path):
    spec = _spec(tmp_path, lambda node: node["protection"].update(side=["0.45 um", "0.45 um"]))
    assert spec.limiter.protection.side_um_min == 0.45


# ----------------------------------------------------------------------------
# Junction current against the kit's saturation current
# ----------------------------------------------------------------------------

def _model_value(text, name):
    found = re.search(rf"^\+\s*{name}\s*=\s*(\S+)", text, re.M)
    return float(found.group(1))


def test_junction_current_against_hand_calculation(tmp_path):
    """At the model's own reference temperature the current is
    (js area + jsw perimeter)(exp(V / n Vt) - 1), with area in um2 and
    perimeter in um as the netlist gives them."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    models = (library / "continuous/models_diodes.spice").read_text()
    body = models[models.index(".model pdiode d"):]
    js, jsw, n, tref = (_model_value(body, name) for name in ("js", "jsw", "n", "tref"))
    area, perimeter = diode_size(1.41)
    bias = 0.5
    thermal = 1.380649e-23 * (tref + 273.15) / 1.602176634e-19
    hand = (js * float(area) + jsw * float(perimeter)) * (math.exp(bias / (n * thermal)) - 1)

    (tmp_path / ".spiceinit").write_text(protect.SPICEINIT)
    (tmp_path / "diode.sp").write_text(f"""junction current at one bias
.lib {library / 'sky130.lib.spice'} tt
.temp {tref:g}
Vbias anode 0 {bias}
Xjunction anode cathode sky130_fd_pr__diode_pd2nw_05v5 area={area} perim={perimeter}
Vsense cathode 0 0
.control
op
let current = i(Vsense)
echo "@junction $&current"
.endc
.end
""")
    output = subprocess.run(["ngspice", "-b", "diode.sp"], cwd=tmp_path, capture_output=True,
                            text=True).stdout
    simulated = float(re.search(r"^@junction (\S+)", output, re.M).group(1))
    assert simulated == pytest.approx(hand, rel=0.02)
    assert 1e-9 < hand < 1e-8


def test_run_without_a_figure_fails_its_side():
    runs = _stresses()
    runs[overstress.POWERON] = protect.Failed("timestep too small")
    assert protect.misses(runs, 1.93, 1.90) == ["poweron: no figure, timestep too small"]


def test_table_shows_a_failed_run():
    record = {"tried": {"0.54": {"holds": False, "run2": {"pair_v": 1.94, "pin_v": 1.19},
                                 overstress.POWERON: {"failed": "timestep too small"}}}}
    assert "failed" in protect.text_of(record)[1] and "1.9400" in protect.text_of(record)[1]


def test_switch_taller_than_the_capacitor_row_keeps_rfn_off_vss(tmp_path):
    # Units of 28.5 um, as the fault limiter_upsized draws them, once brought
    # the switch's vss bar onto the rfn junction's anode
    sizing = json.loads((ROOT / "designs/harvester915/sizing.json").read_text())
    sizing["limiter"]["switch"]["w_um"] = 28.5
    text = protect.Drawer(sizing, ROOT, tmp_path).netlist(0.45).read_text()
    assert len([line for line in text.splitlines() if "pd2nw" in line]) == 2
    assert len([line for line in text.splitlines() if "w=28.5" in line]) == 7
