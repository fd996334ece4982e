import math

import numpy as np
import pytest

from naha_column import scurve
from naha_column.waveform import WaveformError

PERIOD = 200e-9
READ = PERIOD - 5e-9
LEVELS = 11
RAIL = 1.0
DENSITY = 2.9e-16
STEP = 0.9713e-9


def settings(hold):
    return {"period_s": PERIOD, "read_s": READ, "hold": hold, "levels": LEVELS, "rail_v": RAIL,
            "half_density_v2hz": DENSITY, "source_sigma_v": 3e-4, "noise_step_s": STEP, "cm_v": 0.1}


def write_run(folder, decide, spacing=0.12e-3, centre=0.0, hold=40, cut=None):
    """A run folder as the bench leaves it, with decide(difference) giving q."""
    times, q, qb, setp, setn = [], [], [], [], []
    for period in range(2 * LEVELS * hold):
        difference = centre + (period // (2 * hold) - 5) * spacing
        if period % 2 == 0:
            difference -= 20e-3
        high = decide(difference)
        for offset in (0.0, PERIOD / 2, READ):
            times.append(period * PERIOD + offset)
            q.append(RAIL if high else 0.0)
            qb.append(0.0 if high else RAIL)
            setp.append(0.1 + difference)
            setn.append(0.1)
    rows = list(zip(times, q, qb, setp, setn))
    if cut:
        rows = rows[:cut]
    table = ["time q qb setp setn"] + [" ".join(f"{value:.10g}" for value in row) for row in rows]
    (folder / "scurve.dat").write_text("\n".join(table) + "\n")
    (folder / "scurve_settings.txt").write_text(
        "\n".join(f"{name} {value:.10g}" for name, value in settings(hold).items()) + "\n")
    return folder


def noisy(sigma, trip, seed=3):
    random = np.random.default_rng(seed)
    return lambda difference: difference + random.normal(0, sigma) > trip


def test_known_noise_and_trip(tmp_path):
    write_run(tmp_path, noisy(0.25e-3, 0.05e-3), hold=400)
    assert scurve.main([str(tmp_path)]) == 0
    curve = scurve.decisions(scurve.read_table(tmp_path / "scurve.dat", ["q"]),
                             scurve.read_settings(tmp_path / "scurve_settings.txt"))
    result = scurve.fit(curve)
    assert result.sigma == pytest.approx(0.25e-3, rel=0.15)
    assert result.offset == pytest.approx(0.05e-3, abs=0.05e-3)


def test_twice_the_noise_is_told_apart(tmp_path):
    narrow = scurve.fit(scurve.decisions(
        scurve.read_table(write_run(tmp_path, noisy(0.15e-3, 0.0), hold=400) / "scurve.dat"),
        settings(400)))
    wide_folder = tmp_path / "wide"
    wide_folder.mkdir()
    wide = scurve.fit(scurve.decisions(
        scurve.read_table(write_run(wide_folder, noisy(0.3e-3, 0.0), hold=400) / "scurve.dat"),
        settings(400)))
    assert wide.sigma / narrow.sigma == pytest.approx(2, rel=0.3)


def test_swapped_polarity_fails(tmp_path):
    random = np.random.default_rng(5)
    write_run(tmp_path, lambda difference: difference + random.normal(0, 0.2e-3) < 0.0, hold=100)
    assert scurve.main([str(tmp_path)]) == 1


def test_step_without_noise_fails(tmp_path, capsys):
    write_run(tmp_path, lambda difference: difference > 0.01e-3)
    assert scurve.main([str(tmp_path)]) == 1
    assert "not resolved" in capsys.readouterr().err


def test_curve_that_never_crosses_fails(tmp_path, capsys):
    write_run(tmp_path, noisy(0.2e-3, 3e-3))
    assert scurve.main([str(tmp_path)]) == 1
    assert "never cross" in capsys.readouterr().err


def test_truncated_table_fails(tmp_path, capsys):
    write_run(tmp_path, noisy(0.2e-3, 0.0), cut=200)
    assert scurve.main([str(tmp_path)]) == 1
    assert "before the last" in capsys.readouterr().err


def test_missing_settings_fail(tmp_path):
    write_run(tmp_path, noisy(0.2e-3, 0.0))
    lines = (tmp_path / "scurve_settings.txt").read_text().splitlines()
    (tmp_path / "scurve_settings.txt").write_text("\n".join(lines[:-2]) + "\n")
    assert scurve.main([str(tmp_path)]) == 1


def test_garbled_settings_fail(tmp_path):
    write_run(tmp_path, noisy(0.2e-3, 0.0))
    text = (tmp_path / "scurve_settings.txt").read_text().replace("hold 40", "hold forty")
    (tmp_path / "scurve_settings.txt").write_text(text)
    assert scurve.main([str(tmp_path)]) == 1


def test_missing_table_fails(tmp_path):
    write_run(tmp_path, noisy(0.2e-3, 0.0))
    (tmp_path / "scurve.dat").unlink()
    assert scurve.main([str(tmp_path)]) == 1


def test_window_of_a_boxcar():
    # a 5 ns boxcar on both halves, sources held for a tenth of it
    window = 5e-9
    step = 0.5e-9
    variance = DENSITY / window * (1 - step / (3 * window))
    assert scurve.window(math.sqrt(variance), DENSITY, step) == pytest.approx(window, rel=1e-9)
    assert scurve.window(math.sqrt(DENSITY / 2e-9), DENSITY, 0.0) == pytest.approx(2e-9, rel=1e-9)


def test_window_shorter_than_the_step_fails():
    with pytest.raises(WaveformError, match="shorter"):
        scurve.window(math.sqrt(DENSITY / 0.1e-9), DENSITY, 1e-9)


def test_plot_writes_a_png(tmp_path):
    from naha_column import scurve_plot

    write_run(tmp_path, noisy(0.25e-3, 0.0), hold=100)
    assert scurve.main([str(tmp_path)]) == 0
    output = tmp_path / "scurve.png"
    assert scurve_plot.main([str(output), str(tmp_path / "scurve_points.txt")]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert scurve_plot.main([str(output), str(tmp_path / "none.txt")]) == 1
