# ============================================================================
# test_spec.py                 YAML specification reader
# ============================================================================

import re
from pathlib import Path

import pytest
import yaml

from pumpsizer.spec import SpecError, load_spec, parse_quantity

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "designs/harvester915/spec.yaml"
CASES = ROOT / "tests/cases"
DELETE = object()


def spec_with(tmp_path, changes):
    """The instance file with fields such as devices.nfet.w[0] set or deleted."""
    data = yaml.safe_load(SPEC.read_text())
    for field, value in changes.items():
        *parents, last = [int(key) if key.isdigit() else key
                          for key in re.findall(r"[^.\[\]]+", field)]
        node = data
        for key in parents:
            node = node[key]
        if value is DELETE:
            del node[last]
        else:
            node[last] = value
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def refused(path, field):
    with pytest.raises(SpecError) as caught:
        load_spec(path, root=ROOT)
    message = str(caught.value)
    assert message.startswith(f"spec: {field}"), message
    return message


# ----------------------------------------------------------------------------
# Instance file
# ----------------------------------------------------------------------------

def test_instance_loads_in_si_units():
    spec = load_spec(SPEC)
    assert (spec.block, spec.kit) == ("harvester", "sky130A")
    assert (spec.output.vl_v, spec.output.il_a, spec.output.detector_budget_a) == (1.2, 1e-6, 100e-9)
    assert (spec.carrier.frequency_hz, spec.carrier.band_low_hz, spec.carrier.band_high_hz) \
        == (915e6, 902e6, 928e6)
    assert spec.carrier.band_loss_db == 1.0
    assert spec.corners == ("tt_27", "tt_m20", "tt_85", "ss_m20", "ss_27", "ss_85",
                            "ff_m20", "ff_27", "ff_85")
    assert (spec.source.impedance_ohm, spec.source.termination) == (50.0, None)
    assert spec.package.pad_capacitance_f == 300e-15
    assert (spec.package.bond_wire.inductance_h, spec.package.bond_wire.q,
            spec.package.bond_wire.at_hz) == (2e-9, 20.0, 900e6)
    assert spec.package.esd_resistance_ohm == 10e6
    assert (spec.match.inductor_q, spec.match.capacitor_q) == (30.0, 100.0)
    pfet = spec.devices.pfet
    assert (pfet.model, pfet.l_um, pfet.w_um_min, pfet.w_um_max) \
        == ("sky130_fd_pr__pfet_01v8_lvt", 0.35, 0.42, 24.0)
    assert (spec.devices.nfet.l_um, spec.devices.nfet.w_um_max) == (0.15, 8.0)
    assert (spec.devices.nfet.l_um_max, spec.devices.pfet.l_um_max) == (1.0, 1.0)
    leakage = spec.leakage
    assert (leakage.row, leakage.corner, leakage.margin_db) == ("leakage", "ff_85", 0.5)
    assert leakage.limit_a == pytest.approx(20e-9, rel=1e-12, abs=0)
    assert leakage.study_a == pytest.approx((120e-9, 40e-9, 15e-9), rel=1e-12, abs=0)
    assert (spec.devices.pump_cap.c_f_min, spec.devices.pump_cap.c_f_max) == (0.3e-12, 1.6e-12)
    assert (spec.devices.stages_min, spec.devices.stages_max) == (2, 12)
    assert (spec.limiter.switch.w_um, spec.limiter.switch.l_um) == (2.0, 0.15)
    assert (spec.limiter.segments, spec.limiter.vdrv_stage) == ((1, 2, 4), 3)
    detector = spec.limiter.detector
    assert (detector.current_a, detector.offset_v, detector.delay_s, detector.sense_v) \
        == pytest.approx((90e-9, 0.01, 5e-9, 0.15), rel=1e-6, abs=0)
    assert (detector.resistor_w_um, detector.hold_f) == pytest.approx((0.35, 1e-12), rel=1e-6, abs=0)
    assert (spec.evaluations.von_points, spec.evaluations.refinement,
            spec.evaluations.seed) == (48, 36, 1)


@pytest.mark.parametrize("text, unit, value", [
    ("300 fF", "F", 300e-15), ("1.6 pF", "F", 1.6e-12), ("100 nA", "A", 100e-9),
    ("1 uA", "A", 1e-6), ("2 mV", "V", 2e-3), ("1.2V", "V", 1.2), ("1 kohm", "ohm", 1e3),
    ("10 Mohm", "ohm", 10e6), ("2.4 GHz", "Hz", 2.4e9), ("2 nH", "H", 2e-9),
    ("350 nm", "m", 350e-9), ("1 dB", "dB", 1.0),
])
def test_unit_prefixes(text, unit, value):
    assert float(parse_quantity(text, "field", unit)) == value


def test_one_length_holds_it(tmp_path):
    spec = load_spec(spec_with(tmp_path, {"devices.pfet.l": "0.5 um"}), root=ROOT)
    assert (spec.devices.pfet.l_um_min, spec.devices.pfet.l_um_max) == (0.5, 0.5)


def test_spec_without_leakage_choice(tmp_path):
    assert load_spec(spec_with(tmp_path, {"leakage": DELETE}), root=ROOT).leakage is None


def test_lengths_in_nm_land_on_the_grid(tmp_path):
    spec = load_spec(spec_with(tmp_path, {"devices.pfet.l": "350 nm"}), root=ROOT)
    assert spec.devices.pfet.l_um == 0.35


def test_termination_and_default_match(tmp_path):
    path = spec_with(tmp_path, {"source.termination": {"resistance": "760 ohm",
                                                       "inductance": "20 nH"},
                                "match": DELETE})
    spec = load_spec(path, root=ROOT)
    assert (spec.source.termination.resistance_ohm,
            spec.source.termination.inductance_h) == (760.0, 20e-9)
    assert (spec.match.inductor_q, spec.match.capacitor_q) == (30.0, 100.0)


def test_corner_order_is_kept(tmp_path):
    spec = load_spec(spec_with(tmp_path, {"corners": ["ff_85", "tt_27", "ss_m20"]}), root=ROOT)
    assert spec.corners == ("ff_85", "tt_27", "ss_m20")


# ----------------------------------------------------------------------------
# Bounds, just past and at
# ----------------------------------------------------------------------------

TERMINATION = {"resistance": "760 ohm", "inductance": "20 nH"}

BOUNDS = [
    ("output.vl",                       "0 V",        "1e-12 V"),
    ("output.il",                       "0 A",        "1e-12 A"),
    ("output.detector_budget",          "0 A",        "90 nA"),
    ("carrier.frequency",               "0 Hz",       {"carrier.frequency": "1e-12 Hz",
                                                       "carrier.band": ["1e-15 Hz", "1 Hz"]}),
    ("carrier.band",                    ["915 MHz", "928 MHz"], ["914999999 Hz", "928 MHz"]),
    ("carrier.band",                    ["902 MHz", "915 MHz"], ["902 MHz", "915000001 Hz"]),
    ("carrier.band[0]",                 "0 Hz",       "1e-12 Hz"),
    ("carrier.band_loss",               "0 dB",       "1e-12 dB"),
    ("source.impedance",                "0 ohm",      "1e-12 ohm"),
    ("source.termination.resistance",   {"source.termination": dict(TERMINATION, resistance="0 ohm")},
                                        {"source.termination": dict(TERMINATION, resistance="1e-12 ohm")}),
    ("source.termination.inductance",   {"source.termination": dict(TERMINATION, inductance="0 H")},
                                        {"source.termination": dict(TERMINATION, inductance="1e-12 nH")}),
    ("package.pad_capacitance",         "0 F",        "1e-12 fF"),
    ("package.bond_wire.inductance",    "0 H",        "1e-12 nH"),
    ("package.bond_wire.q",             0,            1e-12),
    ("package.bond_wire.at",            "0 Hz",       "1e-12 Hz"),
    ("package.esd_resistance",          "0 ohm",      "1e-12 ohm"),
    ("match.inductor_q",                0,            1e-12),
    ("match.capacitor_q",               0,            1e-12),
    ("devices.nfet.l",                  "0.145 um",   "0.15 um"),
    ("devices.pfet.l",                  "0.345 um",   "0.35 um"),
    ("devices.nfet.l",                  ["0.145 um", "1 um"], ["0.15 um", "1 um"]),
    ("devices.pfet.l",                  ["0.345 um", "1 um"], ["0.35 um", "1 um"]),
    ("devices.nfet.l",                  ["0.15 um", "8.005 um"], ["0.15 um", "8 um"]),
    ("devices.pfet.l",                  ["0.35 um", "20.005 um"], ["0.35 um", "20 um"]),
    ("devices.nfet.l",                  ["0.15 um", "0.1525 um"], ["0.15 um", "0.155 um"]),
    ("devices.nfet.l",                  ["0.205 um", "0.2 um"], ["0.2 um", "0.2 um"]),
    ("leakage.margin",                  "-0.001 dB",  "0 dB"),
    ("devices.nfet.w[0]",               "0.415 um",   "0.42 um"),
    ("devices.pfet.w[0]",               "0.415 um",   "0.42 um"),
    ("devices.nfet.w[1]",               "0.4225 um",  "0.425 um"),
    ("devices.pfet.l",                  "0.4225 um",  "0.425 um"),
    ("devices.nfet.w",                  ["8.005 um", "8 um"],   ["8 um", "8 um"]),
    ("devices.pump_cap.c[0]",           "0 F",        "1e-12 fF"),
    ("devices.pump_cap.c",              ["1.605 pF", "1.6 pF"], ["1.6 pF", "1.6 pF"]),
    ("devices.stages[0]",               0,            1),
    ("devices.stages",                  [12, 11],     [12, 12]),
    ("limiter.switch.w",                "2.0025 um",  "2.005 um"),
    ("limiter.switch.l",                "0.1525 um",  "0.155 um"),
    ("limiter.segments[0]",             0,            1),
    ("limiter.vdrv_stage",              0,            1),
    ("limiter.vdrv_stage",              12,           11),
    ("limiter.detector.current",        "100.001 nA", "100 nA"),
    ("limiter.detector.divider_share",  1,            0.999),
    ("limiter.detector.compensation",   0.999,        1),
    ("limiter.detector.offset",         "0 V",        "1e-12 V"),
    ("limiter.detector.dither",         "-1e-12 V",   "0 V"),
    ("limiter.detector.hold",           "0 F",        "1e-12 pF"),
    ("limiter.detector.track_delay",    "0 s",        "1e-12 ns"),
    ("evaluations.von_points",          0,            1),
    ("evaluations.refinement",          0,            1),
    ("evaluations.seed",                -1,           0),
]


@pytest.mark.parametrize("field, bad, good", BOUNDS)
def test_bound(tmp_path, field, bad, good):
    changes = [value if isinstance(value, dict) else {field: value} for value in (bad, good)]
    refused(spec_with(tmp_path, changes[0]), field)
    load_spec(spec_with(tmp_path, changes[1]), root=ROOT)


# ----------------------------------------------------------------------------
# Bad values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value, reason", [
    ("output.vl",               "1.2 A",                        "expected a quantity in V"),
    ("output.vl",               1.2,                            "bare number"),
    ("output.vl",               "1.2 volts",                    "expected a quantity in V"),
    ("carrier.band_loss",       "1 mdB",                        "in dB"),
    ("devices.pfet.l",          "0.35",                         "in um"),
    ("devices.pump_cap.c[1]",   "1.6 pH",                       "in F"),
    ("carrier.band",            ["902 MHz"],                    "low and a high bound"),
    ("package.bond_wire.q",     "20",                           "plain number"),
    ("devices.stages[1]",       2.5,                            "whole number"),
    ("evaluations.refinement",  True,                           "whole number"),
    ("evaluations.seed",        1.5,                            "whole number"),
    ("limiter.segments",        [1, 2],                         "sw0, sw1 and sw2"),
    ("limiter.segments[2]",     "4",                            "whole number"),
    ("devices.nfet.model",      "sky130_fd_pr__pfet_01v8_lvt",  "an nfet model"),
    ("devices.pfet.model",      "sky130_fd_pr__nfet_01v8_lvt",  "a pfet model"),
    ("devices.pump_cap.model",  "sky130_fd_pr__nfet_01v8",      "a capacitor model"),
    ("limiter.switch.model",    "sky130_fd_pr__pfet_01v8",      "an nfet model"),
    ("devices.nfet.model",      "sky130_fd_pr__nfet_05v0_nvt",  "an nfet model"),
    ("limiter.detector.resistor.w", "0.36 um",                "comes in the widths"),
    ("limiter.detector.resistor.model", "sky130_fd_pr__res_high_po", "resistor model"),
    ("limiter.detector.reference", "sky130_fd_pr__npn_05v5_W1p00L1p00", "pnp model"),
    ("limiter.detector.capacitor", "sky130_fd_pr__nfet_01v8",   "a capacitor model"),
    ("limiter.detector.delay",  "5 nV",                         "in s"),
    ("limiter.detector.holds",  "1 pF",                         "unknown field"),
    ("limiter.detector",        DELETE,                         "field is missing"),
    ("block",                   "harvester 915",                "cell name"),
    ("corners",                 [],                             "list of corner names"),
    ("corners[1]",              "tt_27",                        "listed twice"),
    ("corners[2]",              "tt_99",                        "not a corner"),
    ("limits",                  "signoff/absent.toml",          "does not exist"),
    ("limits",                  "pyproject.toml",               "names no [[corner]]"),
    ("limits",                  "tests/cases/spec_garbled.yaml", "not valid TOML"),
    ("outptu",                  {"vl": "1.2 V"},                "unknown field"),
    ("output.vll",              "1.2 V",                        "unknown field"),
    ("package.bond_wire.Q",     20,                             "unknown field"),
    ("source.termination",      {"resistance": "760 ohm"},      "inductance: field is missing"),
    ("output.vl",               DELETE,                         "field is missing"),
    ("carrier",                 DELETE,                         "field is missing"),
    ("devices.pfet.l",          DELETE,                         "field is missing"),
    ("leakage.row",             "leak",                         "holds no row named 'leak'"),
    ("leakage.row",             "sensitivity",                  "needs a max in nA"),
    ("leakage.margin",          "0.5 dBm",                      "in dB"),
    ("leakage.study",           "120 nA",                       "list of leakage caps"),
    ("leakage.study[1]",        "40 nV",                        "in A"),
    ("leakage.margin",          DELETE,                         "field is missing"),
    ("evaluations",             DELETE,                         "field is missing"),
])
def test_bad_value(tmp_path, field, value, reason):
    assert reason in refused(spec_with(tmp_path, {field: value}), field)


def test_kit_not_on_the_machine(tmp_path):
    assert "nokit is not a kit" in refused(spec_with(tmp_path, {"kit": "nokit"}), "kit")


def test_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT is not set" in refused(spec_with(tmp_path, {}), "kit")


# ----------------------------------------------------------------------------
# Bad files
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match=r"^spec: .*absent.yaml does not exist"):
        load_spec(tmp_path / "absent.yaml")


def test_unreadable_file(tmp_path):
    with pytest.raises(SpecError, match=r"^spec: .* cannot be read"):
        load_spec(tmp_path)


def test_garbled_yaml():
    with pytest.raises(SpecError, match=r"^spec: .*spec_garbled.yaml is not valid YAML "
                                        r"\(line 12, column 12"):
        load_spec(CASES / "spec_garbled.yaml")


@pytest.mark.parametrize("text", ["", "- block\n- kit\n", "just words\n"])
def test_top_level_not_a_mapping(tmp_path, text):
    (tmp_path / "spec.yaml").write_text(text)
    with pytest.raises(SpecError, match=r"^spec: .* must hold a mapping at the top level"):
        load_spec(tmp_path / "spec.yaml", root=ROOT)


def test_repeated_field(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text(SPEC.read_text().replace("  vl:              1.2 V\n",
                                             "  vl:              1.2 V\n  vl: 1.8 V\n"))
    with pytest.raises(SpecError, match=r"^spec: .* not valid YAML .*'vl' twice"):
        load_spec(path, root=ROOT)
