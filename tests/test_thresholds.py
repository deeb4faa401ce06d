"""Trip bench line network tests."""

import dataclasses
import re
from pathlib import Path

import pytest

from window_adc import spice, thresholds

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CASE = CASES / "adc_core_lines.spice"


def names(elements):
    return sorted(words[0] for words in elements)


def deck_line(deck, name):
    """The one deck line whose first word is name."""
    found = [line for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name}: {found}"
    return found[0]


def test_shifted_line_runs_from_the_buffer_through_its_isolation():
    drive, tap, elements = thresholds.line_network(CASE.read_text(), "UP", 2)
    assert (drive, tap) == ("BUFUP", "REFUP2")
    assert names(elements) == ["rwrefup1", "rwrefup2", "xdecrefup1", "xdecrefup2", "xisoup"]


def test_line_without_isolation_and_input_line():
    drive, tap, elements = thresholds.line_network(CASE.read_text(), "CN", 0)
    assert (drive, tap) == ("REFCN0", "REFCN1")
    assert names(elements) == ["rwrefcn1", "rwrefcn2"]
    drive, tap, elements = thresholds.line_network(CASE.read_text(), "INP", 2)
    assert (drive, tap) == ("VINP", "VINP2")
    assert names(elements) == ["rwvinp1", "rwvinp2", "xdecvinp2"]


def test_deck_puts_the_slice_on_its_own_nodes():
    corner = spice.corner("tt")
    deck = thresholds.trip_deck(corner, 2, 7, thresholds.nominal_references(corner), "U", core=CASE)
    assert deck_line(deck, "xslice") == ("xslice clock inp_vinp2 inn_vinn2 cp_refcp2 cn_refcn2 up_refup2 un_refun2 "
                                         "dp_refdp2 dn_refdn2 sel1 sel0 dout vdd 0 slice")
    assert deck_line(deck, "vrefup") == "vrefup refup_source 0 dc 0.615000"
    assert deck_line(deck, "vrefun") == "vrefun refun_source 0 dc 0.585000"
    assert deck_line(deck, "xup_isoup") == "xup_isoup up_bufup up_refup0 0 rppd w=1u l=4u"
    assert deck_line(deck, ".ic") == ".ic v(dout)=0"


def test_other_slices_load_their_nodes():
    corner = spice.corner("tt")
    deck = thresholds.trip_deck(corner, 2, 7, thresholds.nominal_references(corner), "U", core=CASE)

    # two other slices on node 1 of each line, none beside slice 2 on node 2
    assert deck_line(deck, "cload_up_refup1").split()[-1] == "11.64f"
    assert deck_line(deck, "cload_cp_refcp1").split()[-1] == "30.32f"
    assert deck_line(deck, "cload_inp_vinp1").split()[-1] == "1.6f"
    assert "cload_up_refup2" not in deck
    deck = thresholds.trip_deck(corner, 0, 7, thresholds.nominal_references(corner), "C", core=CASE)
    assert deck_line(deck, "cload_up_refup1").split()[-1] == "5.819f"
    assert deck_line(deck, "cload_up_refup2").split()[-1] == "5.819f"


def test_buffer_impedance_follows_the_corner():
    for process, inductance in (("ff", "2.834e-06"), ("ss", "7.013e-06")):
        corner = spice.corner(process)
        deck = thresholds.trip_deck(corner, 1, 7, thresholds.nominal_references(corner), "D", core=CASE)
        assert deck_line(deck, "lbufdp") == f"lbufdp refdp_inductor dp_bufdp {inductance}"
        assert deck_line(deck, "rbufdp").split()[-1] == f"{thresholds.BUFFER_FIT[process]['r0']:g}"


def test_check_bench_holds_the_same_fit():
    text = (ROOT / "benches" / "kick_zout.sp").read_text()
    for key in ("r0", "l", "r_high", "r_c", "c_out"):
        found = re.search(rf"^\.param fit_{key} = \{{vdd > 1\.25 \? (\S+) : vdd < 1\.15 \? (\S+) : (\S+)\}}$", text, re.M)
        assert found, key
        for process, value in zip(("ff", "ss", "tt"), found.groups()):
            assert float(value) == pytest.approx(thresholds.BUFFER_FIT[process][key], rel=1e-9)


def test_every_slice_of_the_macro_reaches_its_drivers():
    text = (ROOT / "spice" / "adc_core.spice").read_text()
    for index in range(thresholds.SLICES):
        for net in (*thresholds.LINES, *thresholds.INPUTS):
            drive, tap, elements = thresholds.line_network(text, net, index)
            assert elements and tap != drive


def cut(text, name):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] != [name]) + "\n"


@pytest.mark.parametrize("text", [
    "",
    "* no core\n.subckt other A B\nr1 A B 1k\n.ends other\n",
    cut(CASE.read_text(), "xslice2"),
    cut(CASE.read_text(), "rwrefup2"),
    cut(CASE.read_text(), "xbufup"),
    CASE.read_text().replace("xslice2 CLK1 VINP2", "xslice2 CLK1"),
    CASE.read_text().replace("rwrefup2 REFUP1 REFUP2 50", "rwrefup2 REFUP1 REFUP2 50\nrleak REFUP2 VDDA 1meg"),
])
def test_garbled_core_fails(text):
    with pytest.raises(thresholds.NetlistError):
        thresholds.line_network(text, "UP", 2)


def test_corner_without_a_fit_fails():
    corner = dataclasses.replace(spice.corner("tt"), process="nokit")
    with pytest.raises(thresholds.NetlistError):
        thresholds.trip_deck(corner, 2, 7, thresholds.nominal_references(spice.corner("tt")), "C", core=CASE)


def test_search_near_an_expected_trip_point(monkeypatch, tmp_path):
    runs = []

    def fake_run(deck, folder, name):
        runs.append(name)
        return {"near": f"trip_mv_near = {answers['near']}\n", "trip": f"trip_mv = {answers['trip']}\n"}[name]

    monkeypatch.setattr(thresholds.spice, "run", fake_run)
    job = ("tt_1p20V_27C", 3, 7, thresholds.nominal_references(thresholds.spice.corner("tt")), "U", str(tmp_path))

    # inside the window the near search stands
    answers = {"near": 12.34, "trip": -99.0}
    assert thresholds.trip((*job, 10.0)) == pytest.approx(12.34)
    assert runs == ["near"]

    # at either edge the whole range is searched
    for near in (10.0 + thresholds.NEAR_MV - 0.1, 10.0 - thresholds.NEAR_MV + 0.1):
        runs.clear()
        answers = {"near": near, "trip": 31.5}
        assert thresholds.trip((*job, 10.0)) == pytest.approx(31.5)
        assert runs == ["near", "trip"]

    # without an expected value only the whole range is searched
    runs.clear()
    assert thresholds.trip((*job, None)) == pytest.approx(31.5)
    assert runs == ["trip"]
