import numpy as np
import pytest

from naha_column import offset
from naha_column.waveform import WaveformError

PERIOD = 400e-9
STEP = 1e-9


def clock_wave(time):
    phase = np.mod(time, PERIOD)
    return np.interp(phase, [0, 2e-9, 200e-9, 202e-9, PERIOD], [0, 1.8, 1.8, 0, 0])


def table(sweeps, steps=80, gap=5):
    """sweeps: (common mode, trip in V). The ramp side rises 1 mV a period across
    -40 to +40 mV; q reads 1 while inn - inp is below the trip."""
    periods = gap + len(sweeps) * (steps + gap)
    time = np.arange(0, periods * PERIOD, STEP)
    inp = np.zeros_like(time)
    inn = np.zeros_like(time)
    sweep = np.zeros_like(time)
    q = np.ones_like(time)
    for number, (common, trip) in enumerate(sweeps):
        first = gap + number * (steps + gap)
        start, stop = first * PERIOD, (first + steps) * PERIOD
        inside = (time >= start) & (time < stop)
        inp = np.where(time >= first * PERIOD - gap * PERIOD / 2, common, inp)
        inn = np.where(time >= first * PERIOD - gap * PERIOD / 2, common, inn)
        ramp = common - 0.04 + 1e-3 * (time - start) / PERIOD
        inn = np.where(inside, ramp, inn)
        sweep = np.where(inside, 1.0, sweep)
        # decision of each evaluation from inn - inp at its edge
        edge = np.floor(time / PERIOD) * PERIOD + 200e-9
        difference = common - 0.04 + 1e-3 * (edge - start) / PERIOD - common
        low = inside & (np.mod(time, PERIOD) > 220e-9) & (difference > trip)
        q = np.where(low, 0.0, np.where(inside & (np.mod(time, PERIOD) > 220e-9), 1.0, q))
    return {"time": time, "clock": clock_wave(time), "q": q, "qb": 1.0 - q,
            "inp": inp, "inn": inn, "sweep": sweep}


def test_known_trips():
    result = offset.figures(offset.sweeps(table([(0.2, 0.0052), (0.8, -0.0031)])))
    assert result["raw_mv"] == pytest.approx(5.2, abs=0.5)
    assert result["change_mv"] == pytest.approx(-8.3, abs=1.0)
    assert result["offset_high_mv"] == pytest.approx(-3.1, abs=0.5)


def test_order_of_the_sweeps_does_not_matter():
    forward = offset.figures(offset.sweeps(table([(0.2, 0.012), (0.8, 0.002)])))
    backward = offset.figures(offset.sweeps(table([(0.8, 0.002), (0.2, 0.012)])))
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward["change_mv"] == pytest.approx(-10, abs=1.0)


def test_swapped_polarity_fails():
    data = table([(0.2, 0.005), (0.8, 0.0)])
    data["q"], data["qb"] = data["qb"].copy(), data["q"].copy()
    with pytest.raises(WaveformError, match="wrong way round"):
        offset.sweeps(data)


def test_trip_outside_the_sweep_fails():
    with pytest.raises(WaveformError, match="never crosses"):
        offset.sweeps(table([(0.2, 0.06), (0.8, 0.0)]))


def test_one_sweep_is_not_enough():
    with pytest.raises(WaveformError):
        offset.figures(offset.sweeps(table([(0.2, 0.0)])))


def test_table_cut_inside_a_sweep_fails():
    data = table([(0.2, 0.005), (0.8, 0.0)])
    keep = data["time"] < data["time"][-1] * 0.8
    with pytest.raises(WaveformError):
        offset.sweeps({name: values[keep] for name, values in data.items()})


def test_main_fails_on_a_missing_vector(tmp_path):
    data = table([(0.2, 0.005), (0.8, 0.0)])
    path = tmp_path / "offset.dat"
    names = ["time", "clock", "q", "qb", "inp", "inn"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name][::50] for name in names)):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    assert offset.main([str(path)]) == 1


def test_main_fails_on_a_missing_file(tmp_path):
    assert offset.main([str(tmp_path / "none.dat")]) == 1
