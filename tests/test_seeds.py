"""Seed table tests."""

import json

import pytest

from window_adc import seeds


def ramp_folder(tmp_path, span=29, drops=0, flip=1.25):
    folder = tmp_path / "ss_seed2"
    folder.mkdir()
    figures = {"trim": {"final": {"sigma_os_mv": 27.04}}, "span_codes": span, "code_drops": drops,
               "flip_distance_max_mv": flip, "flip_distance_worst_slice": 12}
    (folder / "ramp.json").write_text(json.dumps(figures))
    return folder


def test_a_seed_that_meets_every_limit(tmp_path):
    row = seeds.summary(2, ramp_folder(tmp_path), 0)
    assert row == "| 2 | 27.0 | 29 | 0 | 1.25 (slice 12) | met |"


@pytest.mark.parametrize("span, drops, flip, missed", [
    (27, 0, 1.0, "span_codes"), (28, 1, 1.0, "code_drops"), (28, 0, 3.5, "flip_distance_max_mv"),
    (26, 2, 4.0, "span_codes, code_drops, flip_distance_max_mv")])
def test_each_miss_is_named(tmp_path, span, drops, flip, missed):
    assert seeds.summary(2, ramp_folder(tmp_path, span, drops, flip), 0).endswith(f"missed: {missed} |")


def test_a_failed_run_is_a_row(tmp_path):
    assert "failed run, exit 1" in seeds.summary(2, ramp_folder(tmp_path), 1)
    assert "failed run, exit 0" in seeds.summary(3, tmp_path / "absent", 0)


def test_garbled_figures_fail(tmp_path):
    folder = ramp_folder(tmp_path)
    (folder / "ramp.json").write_text("{\"span_codes\": 29")
    with pytest.raises(json.JSONDecodeError):
        seeds.summary(2, folder, 0)
