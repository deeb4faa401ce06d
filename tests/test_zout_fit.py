"""Buffer output impedance fit."""

import numpy as np
import pytest

from window_adc import zout_fit

KNOWN = {"r0": 60.0, "l": 5e-6, "r_high": 1200.0, "r_c": 300.0, "c_out": 180e-15}


def written(path, frequency, values):
    path.write_text("".join(f" {f:.10e}  {z.real:.10e}  {z.imag:.10e}\n" for f, z in zip(frequency, values)))
    return path


def sweep():
    return np.logspace(6, np.log10(300e6), 100)


def test_network_has_the_known_impedance():
    print("zout_fit: the network's limits and its inductor")
    # r0 beside r_high at DC, r_c beside r_high at a frequency where L is open and c_out shorted
    assert zout_fit.impedance(KNOWN, [1.0])[0] == pytest.approx(60 * 1200 / 1260, rel=1e-6)
    assert zout_fit.impedance(KNOWN, [1e14])[0] == pytest.approx(1200 * 300 / 1500, rel=1e-4)

    # at 10 MHz the inductor sets the impedance, so a doubled L nearly doubles it
    doubled = dict(KNOWN, l=2 * KNOWN["l"])
    ratio = abs(zout_fit.impedance(doubled, [10e6])[0] / zout_fit.impedance(KNOWN, [10e6])[0])
    assert 1.7 < ratio < 1.9


def test_fit_recovers_a_known_network(tmp_path):
    print("zout_fit: refit a known network from a start 30% off")
    frequency = sweep()
    path = written(tmp_path / "zout.txt", frequency, zout_fit.impedance(KNOWN, frequency))
    read_frequency, measured = zout_fit.read_impedance(path)
    start = {key: value * (1.3 if index % 2 else 0.7) for index, (key, value) in enumerate(KNOWN.items())}
    assert zout_fit.worst_error(start, read_frequency, measured) > 0.05
    fit = zout_fit.fit_network(read_frequency, measured, start)
    assert zout_fit.worst_error(fit, read_frequency, measured) < 1e-3
    for key in ("r0", "l", "r_high"):
        assert fit[key] == pytest.approx(KNOWN[key], rel=0.02), key


def test_worst_error_takes_the_largest_of_either_sign(tmp_path):
    print("zout_fit: worst error with the larger error first and last")
    frequency = sweep()
    exact = zout_fit.impedance(KNOWN, frequency)
    for order in (1, -1):
        measured = exact.copy()
        measured[0] *= 1 + order * 0.02
        measured[-1] *= 1 - order * 0.05
        error = zout_fit.worst_error(KNOWN, frequency, measured)
        assert error == pytest.approx(0.05 / (1 - 0.05) if order > 0 else 0.05 / 1.05, rel=1e-6)


def test_bad_files_fail(tmp_path):
    print("zout_fit: a missing, garbled, short or two-column file fails")
    with pytest.raises(zout_fit.FitError):
        zout_fit.read_impedance(tmp_path / "none.txt")
    frequency = sweep()
    good = written(tmp_path / "good.txt", frequency, zout_fit.impedance(KNOWN, frequency))
    lines = good.read_text().splitlines()
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:50] + ["1e8 nan-ish 3"] + lines[50:]) + "\n")
    (tmp_path / "short.txt").write_text("\n".join(lines[:5]) + "\n")
    (tmp_path / "two.txt").write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    (tmp_path / "falling.txt").write_text("\n".join(reversed(lines)) + "\n")
    for name in ("garbled.txt", "short.txt", "two.txt", "falling.txt"):
        with pytest.raises(zout_fit.FitError):
            zout_fit.read_impedance(tmp_path / name)


def test_main_names_a_known_process(tmp_path, capsys):
    print("zout_fit: main refits tt and refuses an unknown process")
    frequency = sweep()
    path = written(tmp_path / "zout.txt", frequency, zout_fit.impedance(KNOWN, frequency))
    assert zout_fit.main([f"tt={path}"]) == 0
    out = capsys.readouterr().out
    assert '"tt": {"r0": 60.0, "l": 5e-06, "r_high": 1200.0' in out
    assert zout_fit.main([f"nokit={path}"]) == 1
    assert zout_fit.main([f"tt={tmp_path / 'none.txt'}"]) == 1
