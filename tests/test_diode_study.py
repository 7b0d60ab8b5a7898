# ============================================================================
# test_diode_study.py          Deck writer of the pin diode study
# ============================================================================

import sys

import pytest

import benchrun

sys.path.insert(0, str(benchrun.CASES))
import diode_study  # noqa: E402

DECK = "bench\nVvl vl 0 1.2\nXdut rfp rfn vl 0 vdrv sw0 sw1 sw2 harvester\n.control\nrusage\n.endc\n.end\n"


def test_perimeter_of_a_square_diode():
    # the kit's diode of 10 um2 takes a perimeter of 12.65 um
    assert diode_study.perimeter(10) == pytest.approx(12.649, abs=1e-3)


def test_a_diode_from_each_pin_with_its_ammeter():
    lines = diode_study.diode_lines(10)
    diodes = [line for line in lines if line.startswith("Xdiode_")]
    assert diodes == [f"Xdiode_p rfp diode_p {diode_study.DIODE} area=10 perim=12.65",
                      f"Xdiode_n rfn diode_n {diode_study.DIODE} area=10 perim=12.65"]
    assert "Vdiode_p diode_p 0 0" in lines and "Vdiode_n diode_n 0 0" in lines
    assert diode_study.diode_lines(0) == []


def test_diodes_follow_the_block():
    lines = diode_study.add_diodes(DECK, 2)
    block = lines.index("Xdut rfp rfn vl 0 vdrv sw0 sw1 sw2 harvester")
    diode = next(index for index, line in enumerate(lines) if line.startswith("Xdiode_p rfp "))
    assert block < diode < lines.index(".control")


@pytest.mark.parametrize("text", [DECK.replace("Xdut ", "Xother "),
                                  DECK + "Xdut rfp rfn vl 0 vdrv sw0 sw1 sw2 harvester\n"])
def test_deck_without_one_block_fails(text):
    with pytest.raises(ValueError, match="other than once"):
        diode_study.add_diodes(text, 2)


def test_transient_deck_reads_both_pins():
    text = diode_study.transient_deck(DECK, 2)
    assert '.save v(rfp) v(rfn)' in text
    assert text.index('echo "@diode pin rfn') < text.index("rusage")


def test_signoff_folder_without_its_spiceinit_fails(tmp_path):
    assert diode_study.main(["decks", str(tmp_path), "-o", str(tmp_path / "out")]) == 1
