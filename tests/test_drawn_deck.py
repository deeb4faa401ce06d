"""Bench decks on the drawn buffer."""

import re
from pathlib import Path

import pytest

from window_adc import drawn_deck, mismatch, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DRAWN = (CASES / "refbuf_extracted.spice").read_text()
TAIL = ["@n.xbuf.x16.nsg13_lv_nmos", "@n.xbuf.x26.nsg13_lv_nmos"]


def composed(deck, netlist=DRAWN):
    text, count = drawn_deck.compose(ROOT / "benches" / deck, spice.corner("ss"), netlist=netlist)
    print(f"{deck}: {count} probes moved")
    return text, count


def let_value(text, name, values):
    """Evaluate a deck's let line with each probe replaced by a number."""
    found = re.search(rf"^let {name} = (.+)$", text, re.M)
    assert found, f"no let {name}"
    expression = drawn_deck.PROBE.sub(lambda probe: repr(values[probe.group(0)]), found.group(1))
    assert "@" not in expression
    return eval(expression)


def test_tail_probes_reach_both_fingers():
    text, count = composed("refbuf_dc.sp")
    save = next(line for line in text.splitlines() if line.startswith(".save"))
    assert all(f"{finger}[{parameter}]" in save for finger in TAIL for parameter in ("ids", "gm"))
    assert "xm5" not in text and count == 4

    # 2 I_D / g_m of the whole tail, two unequal fingers
    values = {f"{TAIL[0]}[ids]": 10e-6, f"{TAIL[1]}[ids]": 14e-6, f"{TAIL[0]}[gm]": 0.2e-3, f"{TAIL[1]}[gm]": 0.4e-3}
    assert let_value(text, "tail_vdsat", values) == pytest.approx(0.080, rel=1e-9)


def test_bias_start_sums_the_tail_current():
    text, count = composed("bias_start.sp")
    values = {"@n.xbufcp.x16.nsg13_lv_nmos[ids]": 9e-6, "@n.xbufcp.x26.nsg13_lv_nmos[ids]": 11e-6}
    assert let_value(text, "itail", values) == pytest.approx(20e-6)
    assert "@n.xbias.xmb6.nsg13_lv_nmos[ids]" in text and count == 2


def test_schematic_keeps_its_probes():
    text, count = composed("refbuf_dc.sp", netlist="")
    assert count == 0
    assert "2 * @n.xbuf.xm5.nsg13_lv_nmos[ids] / @n.xbuf.xm5.nsg13_lv_nmos[gm]" in text
    assert f'.include "{ROOT / "spice" / "refbuf.spice"}"' in text
    assert text.splitlines()[0] == "* reference buffer offset over the ladder range"
    assert ".lib" in text.splitlines()[1] and "mos_ss" in text


def test_split_device_with_a_parameter_that_does_not_add_up_fails(tmp_path):
    deck = tmp_path / "vth.sp"
    deck.write_text(f"* tail threshold\n.include {ROOT / 'spice' / 'refbuf.spice'}\nxbuf a b c vbn pd vdd 0 refbuf\n"
                    ".control\nop\nlet vth = @n.xbuf.xm5.nsg13_lv_nmos[vth]\n.endc\n.end\n")
    with pytest.raises(drawn_deck.DeckError, match="does not add up"):
        drawn_deck.compose(deck, spice.corner("tt"), netlist=DRAWN)

    # one finger passes any parameter
    deck.write_text(deck.read_text().replace("xm5", "xm8"))
    text, _ = drawn_deck.compose(deck, spice.corner("tt"), netlist=DRAWN)
    assert "let vth = @n.xbuf.x29.nsg13_lv_nmos[vth]" in text


@pytest.mark.parametrize("body, message", [
    ("xbuf a b c vbn pd vdd 0 refbuf\nlet i = @n.xother.xm5.nsg13_lv_nmos[ids]\n", "no instance xother"),
    ("xbuf a b c vbn pd vdd 0 refbuf\nlet i = @n.xbuf.xm55.nsg13_lv_nmos[ids]\n", "no device xm55"),
    ("xbuf a b c vbn pd vdd 0 refbuf\n.include missing.inc\n", "missing"),
])
def test_bad_probes_and_includes_fail(tmp_path, body, message):
    deck = tmp_path / "bad.sp"
    deck.write_text(f"* bad deck\n.include {ROOT / 'spice' / 'refbuf.spice'}\n{body}.end\n")
    with pytest.raises(drawn_deck.DeckError, match=message):
        drawn_deck.compose(deck, spice.corner("tt"), netlist=DRAWN)


@pytest.mark.parametrize("garbled", [
    DRAWN.replace("X16 tail VBN tail_foot", "X16 tail VBN VSS"),
    DRAWN.replace("X26 tail_foot VBN tail VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u",
                  "X26 tail_foot VBN tail VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=20u"),
])
def test_drawn_buffer_without_its_whole_tail_fails(garbled):
    with pytest.raises((mismatch.NetlistError, drawn_deck.DeckError), match="xm5"):
        composed("refbuf_dc.sp", netlist=garbled)


def test_command_prints_the_figures_and_fails_without_them(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SLICE_NETLIST", raising=False)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "Circuit: buffer\noffset_max_mv = 1.25\nDone\n")
    drawn_deck.main(["benches/refbuf_dc.sp", "--corner", "ss", "--out", str(tmp_path)])
    assert capsys.readouterr().out.splitlines()[-1] == "offset_max_mv = 1.25"

    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "Circuit: buffer\nDone\n")
    with pytest.raises(SystemExit) as stop:
        drawn_deck.main(["benches/refbuf_dc.sp", "--corner", "ss", "--out", str(tmp_path)])
    assert stop.value.code == 1
    assert "printed no figure" in capsys.readouterr().err

    with pytest.raises(SystemExit):
        drawn_deck.main(["benches/nokit.sp", "--corner", "ss", "--out", str(tmp_path)])


def test_missing_netlist_in_use_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "build" / "nokit" / "cells.spice"))
    with pytest.raises(mismatch.NetlistError, match="no netlist"):
        drawn_deck.compose(ROOT / "benches" / "refbuf_dc.sp", spice.corner("ss"))
