"""Tail current peak after the band in the bias start-up deck."""

import re
from pathlib import Path

import pytest

from window_adc import drawn_deck, spice

ROOT = Path(__file__).resolve().parent.parent
CASE = (ROOT / "tests" / "cases" / "tail_band.sp").read_text()
PROBES = {"@n.xbufcp.xm5.nsg13_lv_nmos[ids]": "v(tail)", "@n.xbias.xmb6.nsg13_lv_nmos[ids]": "v(leg)"}
# settles from a start-up overshoot into its band by 148.65 ns, 28.65 ns after release
START = [(0, 0), (121, 0), (123, 40), (150, 20)]


def control(probes=PROBES):
    """The bench's own .control block, with its probes on the case's sources."""
    text = (ROOT / "benches" / "bias_start.sp").read_text()
    found = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert found, "bias_start.sp has no .control block"
    return drawn_deck.PROBE.sub(lambda probe: probes[probe.group(0)], found.group(0))


def figures(tmp_path, points, probes=PROBES):
    """Run the deck's measurement on a tail current given in ns and uA."""
    wave = " ".join(f"{time}n {current}u" for time, current in points)
    deck = f"{CASE}\nvtail tail 0 pwl({wave})\n\n{control(probes)}\n.end\n"
    text = spice.run(deck, tmp_path, "tail_band")
    found = spice.values(text, "start_ns", "tail_peak_pct")
    print(f"start_ns = {found['start_ns']:.3f}, tail_peak_pct = {found['tail_peak_pct']:.4f}")
    return found


def bump(time, current):
    return [(time - 10, 20), (time, current), (time + 10, 20)]


def test_bump_after_the_band_is_its_peak(tmp_path):
    found = figures(tmp_path, START + bump(190, 20.6) + [(320, 20)])
    assert found["tail_peak_pct"] == pytest.approx(3.0, abs=0.02)
    assert found["start_ns"] == pytest.approx(28.65, abs=0.1)


def test_dip_keeps_its_sign(tmp_path):
    found = figures(tmp_path, START + bump(190, 19.4) + [(320, 20)])
    assert found["tail_peak_pct"] == pytest.approx(-3.0, abs=0.02)


def test_bump_out_of_the_band_counts(tmp_path):
    found = figures(tmp_path, START + bump(190, 21.6) + [(320, 20)])
    assert found["tail_peak_pct"] == pytest.approx(8.0, abs=0.02)
    assert found["start_ns"] == pytest.approx(73.75, abs=0.1)


@pytest.mark.parametrize("first, second, peak", [(20.6, 19.6, 3.0), (19.6, 20.6, 3.0), (20.4, 19.4, -3.0), (19.4, 20.4, -3.0)])
def test_larger_of_two_excursions_in_either_order(tmp_path, first, second, peak):
    found = figures(tmp_path, START + bump(190, first) + bump(230, second) + [(320, 20)])
    assert found["tail_peak_pct"] == pytest.approx(peak, abs=0.02)


@pytest.mark.parametrize("points", [
    START + [(320, 20)],
    [(0, 0), (121, 0), (123, 30), (150, 20), (320, 20)],
])
def test_overshoot_before_the_band_does_not_count(tmp_path, points):
    # the second rises through the band on its way to the overshoot
    found = figures(tmp_path, points)
    assert abs(found["tail_peak_pct"]) < 0.02


def test_tail_that_never_enters_its_band_prints_100(tmp_path):
    # square wave of 18 and 22 uA with edges between the samples
    points = [(0, 0), (121, 0), (123, 22)]
    level = 22
    for edge in range(125, 320, 5):
        points += [(edge + 0.02, level), (edge + 0.021, 40 - level)]
        level = 40 - level
    points.append((320, level))
    found = figures(tmp_path, points)
    assert found["tail_peak_pct"] == 100
    assert found["start_ns"] > 150


def test_tail_that_stays_off_prints_100(tmp_path):
    found = figures(tmp_path, [(0, 0), (121, 0), (123, 0.001), (320, 0.001)])
    assert found["tail_peak_pct"] == 100
    assert found["start_ns"] == 200


def test_missing_tail_current_fails(tmp_path):
    probes = dict(PROBES)
    probes["@n.xbufcp.xm5.nsg13_lv_nmos[ids]"] = "v(nothing)"
    with pytest.raises(spice.SpiceError, match="nothing"):
        figures(tmp_path, START + [(320, 20)], probes)
