# ============================================================================
# test_reference_deck.py       Deck writer of the steady-state references
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("reference_deck", CASES / "reference_deck.py")
reference_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reference_deck)

BENCH = """* run at tt, 1.2 V, 27 C
.param MC_MM_SWITCH=0
.option seed=1
.include cells.spice
Xdut  rfp rfn vl 0 vdrv sw0 sw1 sw2 harvester
Vvl   vl   0 {vdd}
.ic v(rfp) = {cm_start} v(rfn) = {cm_start}
.control
source search.ngs
.endc
.param MC_MM_SWITCH=0
.end
"""


def test_search_replaced_by_the_reference():
    text = reference_deck.reference_deck(BENCH, -19.05, 0.08, folder=Path("/runs/tt_27"))
    lines = text.splitlines()
    assert "source search.ngs" not in text
    assert ".include /runs/tt_27/cells.spice" in lines
    assert [line for line in lines if line.startswith(".ic")] == [".ic v(rfp)=0.08 v(rfn)=0.08"]
    assert "let pav = -19.05" in lines and "let steps_per_period = 320" in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"
    assert lines.count(".param MC_MM_SWITCH=0") == 2


def test_sample_sets_mismatch_and_seed():
    text = reference_deck.reference_deck(BENCH, -19.0, 0.1, sample=25)
    assert text.count(".param MC_MM_SWITCH=1") == 2 and "MC_MM_SWITCH=0" not in text
    assert ".option seed=25" in text.splitlines()


@pytest.mark.parametrize("bench, reason", [
    (BENCH.replace(".control\n", ""), "no .control section"),
    (BENCH.replace("Vvl ", "Vhold "), "no source Vvl"),
])
def test_bad_benches_are_refused(bench, reason):
    with pytest.raises(ValueError, match=reason):
        reference_deck.reference_deck(bench, -19.0, 0.0)


def test_sample_without_mismatch_switch_is_refused():
    with pytest.raises(ValueError, match="no mismatch switch"):
        reference_deck.reference_deck(BENCH.replace("MC_MM_SWITCH", "OTHER"), -19.0, 0.0,
                                      sample=3)


def test_run_without_its_spiceinit_is_refused(tmp_path, capsys):
    bench = tmp_path / "out/spec/sensitivity/tt_27/run.sp"
    bench.parent.mkdir(parents=True)
    bench.write_text(BENCH)
    output = tmp_path / "reference/tt_27_a.sp"
    arguments = [str(bench), "--pav", "-19", "--cm", "0.08", "-o", str(output)]
    assert reference_deck.main(arguments) == 1
    assert "no " in capsys.readouterr().err and not output.exists()
    (tmp_path / "out/spice").mkdir()
    (tmp_path / "out/spice/.spiceinit").write_text("set ngbehavior=hsa\n")
    assert reference_deck.main(arguments) == 0
    assert (output.parent / ".spiceinit").read_text() == "set ngbehavior=hsa\n"
