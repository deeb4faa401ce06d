"""Re-quantization table of the co-simulated logic."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from window_adc import spice

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 20.0
FIRST_EDGE = 10.0
RELEASE = 25.0
COUNTS = [0, 31, 1, 30, 16, 15, 0]
# the range's ends at counts 0 and 31, and unequal neighbours
RISING = [-256] + [16 * count - 240 for count in range(1, 31)] + [255]
FALLING = [255] + [200 - 13 * count for count in range(1, 31)] + [-256]


def image(folder):
    """The co-simulation image compiled afresh from the sources, so that no old build is judged."""
    sources = [ROOT / "rtl" / "adc_logic.sv", ROOT / "rtl" / "requantizer.sv",
               ROOT / "benches" / "adc_logic_cosim_top.sv"]
    path = folder / "image.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "adc_logic_cosim_top", "-o", str(path), *map(str, sources)],
                   check=True, capture_output=True)
    return path


def cosim_deck(folder, table, compiled):
    """DOUT from sources stepping through COUNTS after PD release, with the logic's outputs written out."""
    wrapper = spice.logic_cosim(folder, table)
    link = folder / "adc_logic.vvp"
    link.unlink()
    link.symlink_to(compiled)
    lines = ["* preset table", ".param vdd=1.2", wrapper, "vdd vdd 0 1.2",
             f"vclk clk 0 pulse(0 1.2 {FIRST_EDGE}n 60p 60p 9.94n 20n)",
             f"vpd pd 0 pwl(0 1.2 {RELEASE}n 1.2 {RELEASE + 0.1}n 0)"]

    # change each word 3 ns after a rising edge, from the eighth cycle on
    start = FIRST_EDGE + 8 * PERIOD + 3.0
    for bit in range(31):
        points, level = ["0 0"], 0.0
        for index, count in enumerate(COUNTS + [0]):
            new = 1.2 if bit < count else 0.0
            if new != level:
                time = start + index * PERIOD
                points += [f"{time:.3f}n {level:g}", f"{time + 0.1:.3f}n {new:g}"]
                level = new
        lines.append(f"vdout{bit} dout{bit} 0 pwl({' '.join(points)})")

    dout = " ".join(f"dout{bit}" for bit in range(30, -1, -1))
    rq = " ".join(f"rq{bit}" for bit in range(8, -1, -1))
    stop = FIRST_EDGE + (len(COUNTS) + 12) * PERIOD
    lines += [f"xlogic clk pd 0 0 0 {dout} nh4 nh3 nh2 nh1 nh0 valid {rq} rq_valid vdd 0 adc_logic_cosim",
              ".control", f"tran 0.1n {stop}n", "set wr_singlescale", "set wr_vecnames",
              "wrdata cosim.txt v(nh4) v(nh3) v(nh2) v(nh1) v(nh0) v(valid) "
              + " ".join(f"v(rq{bit})" for bit in range(8, -1, -1)) + " v(rq_valid)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycles(folder):
    """NH, VALID, RQ (signed) and RQ_VALID in the middle of each cycle."""
    data = np.loadtxt(folder / "cosim.txt", skiprows=1)
    time = data[:, 0] * 1e9
    rows = []
    for edge in np.arange(FIRST_EDGE + PERIOD, time[-1] - PERIOD, PERIOD):
        high = [np.interp(edge + PERIOD / 2, time, data[:, column]) > 0.6 for column in range(1, data.shape[1])]
        word = lambda bits: int("".join("1" if bit else "0" for bit in bits), 2)
        code = word(high[6:15])
        rows.append((word(high[0:5]), int(high[5]), code - 512 if code & 256 else code, int(high[15])))
    return rows


def run_cosim(tmp_path, table):
    print(f"co-simulating with {'a preset table' if table else 'no table'}", flush=True)
    folder = tmp_path / "run"
    spice.run(cosim_deck(folder, table, image(tmp_path)), folder, "cosim")
    return cycles(folder)


# Table file

def test_table_file_known_answer(tmp_path):
    entries = [-256, 255, -1, 0, 1] + [0] * 27
    spice.write_table(tmp_path / "table.hex", entries)
    assert (tmp_path / "table.hex").read_text().splitlines()[:5] == ["100", "0ff", "1ff", "000", "001"]


@pytest.mark.parametrize("entries", [RISING, FALLING])
def test_table_file_keeps_the_order(tmp_path, entries):
    spice.write_table(tmp_path / "table.hex", entries)
    lines = (tmp_path / "table.hex").read_text().splitlines()
    assert len(lines) == 32
    assert [int(line, 16) - 512 if int(line, 16) & 256 else int(line, 16) for line in lines] == entries


@pytest.mark.parametrize("entries", [RISING[:31], RISING + [0], [], RISING[:31] + [256], [-257] + RISING[1:],
                                     RISING[:31] + [1.5], RISING[:31] + ["3"], RISING[:31] + [True]])
def test_bad_table_fails(tmp_path, entries):
    with pytest.raises(spice.SpiceError):
        spice.write_table(tmp_path / "table.hex", entries)
    assert not (tmp_path / "table.hex").exists()


def test_wrapper_names_the_table(tmp_path):
    text = spice.logic_cosim(tmp_path, RISING)
    assert 'sim_args=["./adc_logic.vvp" "+rq_table=./rq_table.hex"]' in text
    assert (tmp_path / spice.RQ_TABLE).read_text().splitlines()[0] == "100"


def test_wrapper_without_table_removes_an_old_one(tmp_path):
    spice.logic_cosim(tmp_path, RISING)
    text = spice.logic_cosim(tmp_path)
    assert 'sim_args=["./adc_logic.vvp"]' in text
    assert "rq_table" not in text
    assert not (tmp_path / spice.RQ_TABLE).exists()


# Co-simulation

@pytest.mark.parametrize("table", [RISING, FALLING])
def test_rq_follows_the_previous_count_through_the_table(tmp_path, table):
    rows = run_cosim(tmp_path, table)
    checked = 0
    for previous, (nh, valid, rq, rq_valid) in zip(rows, rows[1:]):
        if previous[1]:
            assert (rq, rq_valid) == (table[previous[0]], 1)
            checked += 1
        else:
            assert (rq, rq_valid) == (0, 0)
    assert checked >= len(COUNTS)
    assert {row[0] for row in rows if row[1]} >= {0, 31}


def test_without_table_rq_valid_stays_low(tmp_path):
    rows = run_cosim(tmp_path, None)
    assert any(valid for _, valid, _, _ in rows)
    assert all((rq, rq_valid) == (0, 0) for _, _, rq, rq_valid in rows)


def test_short_table_file_fails_the_run(tmp_path):
    folder = tmp_path / "run"
    deck = cosim_deck(folder, RISING, image(tmp_path))
    lines = (folder / spice.RQ_TABLE).read_text().splitlines()
    (folder / spice.RQ_TABLE).write_text("\n".join(lines[:31]) + "\n")
    with pytest.raises(spice.SpiceError, match="did not read"):
        spice.run(deck, folder, "cosim")
