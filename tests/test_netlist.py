# ============================================================================
# test_netlist.py              Schematic netlist writer of the block
# ============================================================================

import copy
import json
import re
from pathlib import Path

import pytest

from pumpsizer import cli
from pumpsizer.netlist import PINS, SizingError, block_netlist, load_sizing, write_block

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/harvester915/sizing.json"
CASES = ROOT / "tests/cases"


def sizing_with(tmp_path, change):
    data = json.loads(SIZING.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def own_subcircuits(text):
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SizingError, match="does not exist"):
        load_sizing(tmp_path / "absent.json")


def test_garbled_file_is_refused():
    with pytest.raises(SizingError, match=r"not valid JSON \(line 3"):
        load_sizing(CASES / "sizing_garbled.json")


def test_missing_field_is_named(tmp_path):
    path = sizing_with(tmp_path, lambda data: data["rectifier"]["pfet"].pop("l_um"))
    with pytest.raises(SizingError, match="rectifier.pfet.l_um is missing"):
        load_sizing(path)


@pytest.mark.parametrize("width, refused", [(0.415, True), (0.42, False)])
def test_lvt_width_bound(tmp_path, width, refused):
    path = sizing_with(tmp_path, lambda data: data["rectifier"]["nfet"].update(w_um=width))
    if refused:
        with pytest.raises(SizingError, match=r"rectifier.nfet.w_um: 0.415 um is under"):
            load_sizing(path)
    else:
        assert load_sizing(path)["rectifier"]["nfet"]["w_um"] == 0.42


@pytest.mark.parametrize("length, refused", [(0.345, True), (0.35, False)])
def test_pfet_length_bound(tmp_path, length, refused):
    path = sizing_with(tmp_path, lambda data: data["rectifier"]["pfet"].update(l_um=length))
    if refused:
        with pytest.raises(SizingError, match="rectifier.pfet.l_um"):
            load_sizing(path)
    else:
        load_sizing(path)


@pytest.mark.parametrize("width, refused", [(0.495, True), (0.5, False), (4.935, True)])
def test_size_off_the_drawn_grid_is_refused(tmp_path, width, refused):
    path = sizing_with(tmp_path, lambda data: data["rectifier"]["pfet"].update(w_um=width))
    if refused:
        with pytest.raises(SizingError, match="rectifier.pfet.w_um: .* off the 0.01 um grid"):
            load_sizing(path)
    else:
        assert load_sizing(path)["rectifier"]["pfet"]["w_um"] == width


def test_off_grid_size_is_refused(tmp_path):
    path = sizing_with(tmp_path, lambda data: data["rectifier"]["pfet"].update(w_um=6.002))
    with pytest.raises(SizingError, match="off the 0.005 um grid"):
        load_sizing(path)


@pytest.mark.parametrize("field, value", [("stages", 1), ("stages", 2.5), ("stages", "5")])
def test_stage_count_is_checked(tmp_path, field, value):
    path = sizing_with(tmp_path, lambda data: data["rectifier"].update({field: value}))
    with pytest.raises(SizingError, match="rectifier.stages"):
        load_sizing(path)


@pytest.mark.parametrize("place, refused",
                         [("bottom", True), ("first", False), ("last", False), ("top", True)])
def test_vdrv_tap_lies_inside_the_chain(tmp_path, place, refused):
    stages = json.loads(SIZING.read_text())["rectifier"]["stages"]
    tap = {"bottom": 0, "first": 1, "last": stages - 1, "top": stages}[place]
    path = sizing_with(tmp_path, lambda data: data.update(vdrv_stage=tap))
    if refused:
        with pytest.raises(SizingError, match="vdrv_stage"):
            load_sizing(path)
    else:
        load_sizing(path)


def test_segments_must_name_three_pins(tmp_path):
    path = sizing_with(tmp_path, lambda data: data["limiter"].update(segments=[1, 2]))
    with pytest.raises(SizingError, match="limiter.segments"):
        load_sizing(path)


def test_wrong_device_is_refused(tmp_path):
    path = sizing_with(tmp_path, lambda data: data["rectifier"]["nfet"].update(
        model="sky130_fd_pr__nfet_01v8"))
    with pytest.raises(SizingError, match="rectifier.nfet.model"):
        load_sizing(path)


def test_cli_reports_error_and_exit_code(tmp_path, capsys):
    code = cli.main(["netlist", str(tmp_path / "absent.json"), "-o", str(tmp_path / "out.spice")])
    assert code == 2
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


# ----------------------------------------------------------------------------
# Netlist of the starting sizes
# ----------------------------------------------------------------------------

def test_pins_in_schematic_order(tmp_path):
    write_block(SIZING, tmp_path / "harvester.spice")
    text = (tmp_path / "harvester.spice").read_text()
    header = re.search(r"^\.subckt harvester (.*)$", text, re.M)[1].split()
    assert tuple(header) == PINS == ("rfp", "rfn", "vl", "vss", "vdrv", "sw0", "sw1", "sw2")


def test_no_own_subcircuit_carries_m():
    text = block_netlist(load_sizing(SIZING))
    own = own_subcircuits(text)
    assert own == {"ccdd_stage", "harvester"}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            params = [field for field in fields if "=" in field]
            model = [field for field in fields if "=" not in field][-1]
            if model in own:
                assert not params, line
            assert not any(param.lower().startswith("m=") for param in params), line


def test_chain_is_stacked_and_tapped():
    sizing = load_sizing(SIZING)
    text = block_netlist(sizing)
    stages = re.findall(r"^Xstage\d+ rfp rfn (\S+) (\S+) ccdd_stage$", text, re.M)
    assert len(stages) == sizing["rectifier"]["stages"]
    assert stages[0][0] == "vss" and stages[-1][1] == "vl"
    for lower, upper in zip(stages, stages[1:]):
        assert lower[1] == upper[0]
    assert stages[sizing["vdrv_stage"] - 1][1] == "vdrv"


def test_switch_units_are_repeated_instances():
    sizing = load_sizing(SIZING)
    text = block_netlist(sizing)
    for segment, units in enumerate(sizing["limiter"]["segments"]):
        found = re.findall(rf"^XMsw{segment}_\d+ rfp sw{segment} rfn vss sky130_fd_pr__nfet_01v8 ",
                           text, re.M)
        assert len(found) == units


def test_stage_devices_are_cross_coupled():
    text = block_netlist(load_sizing(SIZING))
    stage = text[text.index(".subckt ccdd_stage"):text.index(".ends ccdd_stage")]
    terminals = {fields[0]: (fields[1:5], fields[5])
                 for fields in (line.split() for line in stage.splitlines())
                 if fields and fields[0].startswith("XM")}
    assert terminals == {
        "XMnx": (["x", "y", "low", "low"], "sky130_fd_pr__nfet_01v8_lvt"),
        "XMny": (["y", "x", "low", "low"], "sky130_fd_pr__nfet_01v8_lvt"),
        "XMpx": (["x", "y", "high", "high"], "sky130_fd_pr__pfet_01v8_lvt"),
        "XMpy": (["y", "x", "high", "high"], "sky130_fd_pr__pfet_01v8_lvt"),
    }


def test_pump_cap_top_plate_on_the_stage_node():
    text = block_netlist(load_sizing(SIZING))
    assert re.search(r"^XCx x rfp sky130_fd_pr__cap_mim_m3_1 ", text, re.M)
    assert re.search(r"^XCy y rfn sky130_fd_pr__cap_mim_m3_1 ", text, re.M)


def test_sizes_are_written_exactly(tmp_path):
    def change(data):
        data["rectifier"]["pfet"].update(w_um=1234.57)
        data["limiter"]["switch"].update(w_um=2.0)
    text = block_netlist(load_sizing(sizing_with(tmp_path, change)))
    assert " w=1234.57 l=0.35" in text
    assert " w=2 l=0.15" in text


def test_other_stage_count_follows_the_file(tmp_path):
    def three_stages(data):
        data["rectifier"]["stages"] = 3
        data["vdrv_stage"] = 2
    text = block_netlist(load_sizing(sizing_with(tmp_path, three_stages)))
    assert len(re.findall(r"^Xstage", text, re.M)) == 3


# ----------------------------------------------------------------------------
# Pin protection
# ----------------------------------------------------------------------------

def _protected(side, model="sky130_fd_pr__diode_pd2nw_05v5"):
    return lambda data: data["limiter"].update(protection={"model": model, "side_um": side})


def test_pin_diodes_are_written_with_magic_area_and_perimeter(tmp_path):
    text = block_netlist(load_sizing(sizing_with(tmp_path, _protected(1.41))))
    diodes = re.findall(r"^XD(\S+) (\S+) (\S+) (\S+) area=(\S+) perim=(\S+)$", text, re.M)
    assert diodes == [("rfp", "rfp", "vss", "sky130_fd_pr__diode_pd2nw_05v5", "1.9881", "5.64"),
                      ("rfn", "rfn", "vss", "sky130_fd_pr__diode_pd2nw_05v5", "1.9881", "5.64")]


def test_no_protection_writes_no_diode(tmp_path):
    path = sizing_with(tmp_path, lambda data: data["limiter"].pop("protection", None))
    assert "pd2nw" not in block_netlist(load_sizing(path))


@pytest.mark.parametrize("side, refused", [(0.44, "under the least 0.45"), (0.45, None),
                                           (1.415, "off the 0.01 um grid"),
                                           ("1.41", "expected a number")])
def test_pin_diode_side_bounds(tmp_path, side, refused):
    path = sizing_with(tmp_path, _protected(side))
    if refused:
        with pytest.raises(SizingError, match=refused):
            load_sizing(path)
    else:
        assert "area=0.2025 perim=1.8" in block_netlist(load_sizing(path))


def test_pin_diode_of_another_model_is_refused(tmp_path):
    path = sizing_with(tmp_path, _protected(1.41, "sky130_fd_pr__diode_pw2nd_05v5"))
    with pytest.raises(SizingError, match="protection.model must be"):
        load_sizing(path)
