import numpy as np
import pytest

from naha_column import agreement, model, model_bench
from naha_column.waveform import WaveformError, read_table

LSB = 2e-3
DARK = 1.9


def ideal(**changes):
    return model.Params(**changes)


# CODES

@pytest.mark.parametrize("lsbs, expected", [(50.3, 50), (50.7, 51), (3.2, 3), (200.4, 200)])
def test_ideal_ramp_and_comparator_give_the_exact_code(lsbs, expected):
    counts = model.code(ideal(), DARK - lsbs * LSB, DARK)
    assert counts.code == expected
    assert counts.reset == 16 and not counts.over


def test_ramp_side_against_the_column_side():
    assert model.ramp_v(ideal(), [0, 16]) == pytest.approx([-0.031, 0.001])
    assert model.ramp_v(ideal(column_gain=0.5), [16]) == pytest.approx([0.002])


def test_overexposed_pixel_gives_full_scale_and_over():
    counts = model.code(ideal(), DARK - 0.7, DARK)
    assert counts.code == 255
    assert counts.over


def test_many_levels_agree_with_one_at_a_time():
    signal = DARK - np.array([10.2, 99.6, 250.1]) * LSB
    found = model.codes(ideal(), signal, np.full(3, DARK))
    assert list(found) == [model.code(ideal(), level, DARK).code for level in signal]


def test_coupling_gains_refer_the_lsb_to_the_column_line():
    params = ideal(column_gain=0.5, ramp_gain=0.95)
    assert params.column_lsb_v == pytest.approx(LSB * 1.9)
    assert model.code(params, DARK - 100.2 * params.column_lsb_v, DARK).code == 100


def test_droop_of_the_reset_level_lowers_the_code():
    # 100 mV/ms lowers the reset level by 1.3 LSB at the crossing near step 65, and the signal
    # level by 0.4 LSB at the reset ramp's, which leaves its count at 16
    assert model.code(ideal(), DARK - 50.3 * LSB, DARK).code == 50
    assert model.code(ideal(droop_v_per_s=10.0), DARK - 50.3 * LSB, DARK).code == 50
    assert model.code(ideal(droop_v_per_s=100.0), DARK - 50.3 * LSB, DARK) == model.Counts(16, 65, 49, False)


def test_follower_transfer():
    params = ideal(follower=(0.1, 0.5, -0.2))
    assert model.column_level(params, 3.0) == pytest.approx(0.9 + 1.5 - 0.2)
    assert model.follower_gain(params, 3.0) == pytest.approx(0.6 + 0.5)


# COMPARATOR

def test_decision_slower_than_the_half_period_is_no_decision():
    slow = model.Comparator(0.1, delay_s=250e-9)
    counts = model.code(ideal(comparator=(slow, model.Comparator(0.7, delay_s=250e-9))), DARK - 50 * LSB, DARK)
    # the latch keeps the previous ramp's high decision, so both counts read 0
    assert (counts.reset, counts.signal, counts.over) == (0, 0, True)


def test_dead_band_delays_the_crossing():
    band = tuple(model.Comparator(cm, dead_v=3e-3) for cm in (0.1, 0.7))
    assert model.code(ideal(comparator=band), DARK - 50.3 * LSB, DARK).code == 51
    assert model.code(ideal(), DARK - 50.3 * LSB, DARK).code == 50


def test_offset_against_common_mode_in_either_order():
    points = (model.Comparator(0.1, offset_v=0.0), model.Comparator(0.7, offset_v=-4e-3))
    forward = model.code(ideal(comparator=points), DARK - 150.3 * LSB, DARK).code
    backward = model.code(ideal(comparator=points[::-1]), DARK - 150.3 * LSB, DARK).code
    assert forward == backward == 149


def test_noise_is_seeded():
    params = ideal(noise_v=1e-3, seed=7)
    levels = DARK - np.linspace(10, 200, 50) * LSB
    first = model.codes(params, levels, np.full(50, DARK))
    assert np.array_equal(first, model.codes(params, levels, np.full(50, DARK)))
    assert not np.array_equal(first, model.codes(ideal(), levels, np.full(50, DARK)))


# LINEARITY

def test_ideal_inl_is_the_sweep_resolution():
    worst, each = model.code_density_inl(ideal())
    assert worst <= 1 / 32 + 1e-9
    assert each.size == 255


@pytest.mark.parametrize("bow_lsb", [0.5, -0.5, 2.0])
def test_bow_gives_its_known_inl(bow_lsb):
    # the crossings span 255 of the 288 steps, so the bow over them is (255/288)^2 of the ramp's
    worst, _ = model.code_density_inl(ideal(bow_v=bow_lsb * LSB))
    assert worst == pytest.approx(abs(bow_lsb) * (255 / 288) ** 2, abs=0.04)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_transition_in_both_orders(order):
    levels = np.arange(255.0)
    levels[40] += 0.3
    levels[200] -= 0.7
    assert np.max(np.abs(model.inl_lsb(levels[::order] * order))) == pytest.approx(0.7, abs=0.01)


def test_sweep_short_of_full_scale_fails():
    with pytest.raises(model.ModelError, match="both ends"):
        model.transitions(0.0, 1e-4, np.arange(200))


# SYNTHETIC BLOCK TABLES

def comparator_table(offset=0.0, delay=20e-9, invert=False, dead=0.0, common_modes=(0.1, 0.35, 0.7)):
    """Evaluations as benches/model_comparator.sp makes them, from a comparator of known offset and delay."""
    step = 1e-9
    periods_per_cm = model_bench.CLAMP_PERIODS + len(model_bench.DIFFERENCES)
    moment = np.arange(0, (len(common_modes) * periods_per_cm + 1) * 400e-9, step)
    clock = np.where((moment % 400e-9) < 200e-9, 1.8, 0.0)
    vrst, enable, inp, inn, decision = (np.zeros_like(moment) for _ in range(5))
    state = False
    for index, cm in enumerate(common_modes):
        base = index * periods_per_cm
        segment = (moment >= base * 400e-9) & (moment < (base + periods_per_cm) * 400e-9)
        vrst[segment], inn[segment], inp[segment] = cm, cm, cm
        decision[segment] = 1.8 * state
        for number, difference in enumerate(model_bench.DIFFERENCES):
            start = (base + model_bench.CLAMP_PERIODS + number) * 400e-9
            period = (moment >= start) & (moment < start + 400e-9)
            enable[period] = 1.8
            inp[period] = cm - difference
            decision[period] = 1.8 * state
            if abs(difference - offset) > (dead.get(cm, 0.0) if isinstance(dead, dict) else dead):
                state = (difference - offset > 0) != invert
                decision[period & (moment >= start + 200e-9 + delay)] = 1.8 * state
    decision[moment >= len(common_modes) * periods_per_cm * 400e-9] = 1.8 * state
    return {"time": moment, "clk": clock, "decision": decision, "inp": inp, "inn": inn, "vrst": vrst, "enable": enable}


def test_comparator_offset_and_delay_known_answer():
    table = comparator_table(offset=-0.3e-3, delay=20e-9)
    fits = model_bench.comparator_figures(table)["comparator"]
    assert [fit.cm_v for fit in fits] == [0.1, 0.35, 0.7]
    for fit in fits:
        assert fit.offset_v == pytest.approx(-0.25e-3, abs=1e-6)
        assert fit.delay_s == pytest.approx(21e-9, abs=1.5e-9)
        assert fit.tau_s == pytest.approx(0.0, abs=0.2e-9)
        assert fit.dead_v == 0.0


def test_comparator_dead_band_inside_the_staircase_reads_as_offset():
    # on a rising staircase the first high decision comes 2.2 mV up either way
    fits = model_bench.comparator_figures(comparator_table(dead=2.2e-3))["comparator"]
    for fit in fits:
        assert fit.offset_v == pytest.approx(2.25e-3, abs=1e-6)
        assert fit.dead_v == 0.0


def test_comparator_dead_band_beyond_the_staircase_carried():
    fits = model_bench.comparator_figures(comparator_table(dead=3e-3))["comparator"]
    for fit in fits:
        assert fit.offset_v == 0.0
        assert fit.dead_v == pytest.approx(2.5e-3, abs=1e-6)
    params = ideal(comparator=fits)
    assert model.code(params, DARK - 50.3 * LSB, DARK).code == 51


def test_comparator_without_decisions_at_one_common_mode():
    # as at slow near mid-scale: the latch keeps the previous common mode's last (high) decision
    fits = model_bench.comparator_figures(comparator_table(dead={0.35: 30e-3}))["comparator"]
    assert [fit.dead_v for fit in fits] == [0.0, pytest.approx(20e-3), 0.0]
    params = ideal(comparator=fits, column_gain=1.0, vrst_v=0.1)
    # 125 LSB crosses at 0.35 V, where the model decides nothing within 10 LSB either way; the dead
    # band is interpolated in common mode, so near 0.1 V it is small
    assert model.code(params, DARK - 125.3 * LSB, DARK).code > 130
    assert abs(model.code(params, DARK - 5.3 * LSB, DARK).code - 5) <= 1


def test_swapped_comparator_polarity_is_caught():
    with pytest.raises(model_bench.BenchError, match="ramp side above"):
        model_bench.comparator_points(comparator_table(invert=True))


def test_comparator_table_missing_an_evaluation_fails():
    table = comparator_table()
    cut = table["time"] < table["time"][-1] - 1000e-9
    with pytest.raises(model_bench.BenchError, match="evaluations at"):
        model_bench.comparator_points({name: values[cut] for name, values in table.items()})


def ramp_table(lsb=2e-3, bow=0.0, pre_run=33e-3):
    step = 400e-9
    moment = np.arange(0, 372 * step, 10e-9)
    position = moment / step
    ramp_rst = np.ones_like(moment) * 1.8
    ramp = np.zeros_like(moment)
    clamp = np.where(position < 40, 1.8, 0.0)
    for start, stop in ((8, 41), (42, 74), (82, 372)):
        inside = (position >= start) & (position < stop)
        ramp_rst[inside] = 0.0
        x = position[inside] - start
        ramp[inside] = lsb * x + 4 * bow * x * (288 - x) / 288**2
    ramp[(position >= 8) & (position < 41)] = (pre_run / 32) * (position[(position >= 8) & (position < 41)] - 8)
    return {"time": moment, "ramp": ramp, "ramp_rst": ramp_rst, "clamp": clamp}


def test_ramp_figures_known_answer():
    found = model_bench.ramp_figures(ramp_table(lsb=1.8e-3, bow=0.2e-3, pre_run=32e-3))
    assert found["lsb_v"] == pytest.approx(1.8e-3, rel=1e-3)
    assert found["bow_v"] == pytest.approx(0.2e-3, rel=0.02)
    assert found["pre_run_lsb"] == pytest.approx(32e-3 / 1.8e-3, rel=0.01)
    assert found["reset_shift_lsb"] == pytest.approx(0.0, abs=0.01)


def test_truncated_ramp_fails():
    table = ramp_table()
    cut = table["time"] < 300 * 400e-9
    with pytest.raises(model_bench.BenchError, match="ends before"):
        model_bench.ramp_figures({name: values[cut] for name, values in table.items()})


def test_coupling_gains_known_answer():
    moment = np.arange(0, 4.5e-6 + 1e-9, 1e-9)
    col = np.interp(moment, [0, 1.5e-6, 1.51e-6, 2e-6, 2.01e-6, 2.5e-6, 2.51e-6], [1.4, 1.4, 1.5, 1.5, 1.7, 1.7, 1.9])
    ramp = np.interp(moment, [0, 3e-6, 3.01e-6, 3.5e-6, 3.51e-6, 4e-6, 4.01e-6], [0.03, 0.03, 0.13, 0.13, 0.33, 0.33, 0.53])
    inp = 0.1 + 0.9 * (col - 1.4) + 0.01 * (ramp - 0.03)
    inn = 0.1 + 0.8 * (ramp - 0.03) + 0.02 * (col - 1.4)
    found = model_bench.coupling_figures({"time": moment, "col": col, "ramp": ramp, "inp": inp, "inn": inn})
    assert found["column_gain"] == pytest.approx(0.88, abs=1e-3)
    assert found["ramp_gain"] == pytest.approx(0.79, abs=1e-3)


def test_follower_known_answer():
    moment = np.arange(0, 36e-6 + 1e-9, 5e-9)
    flashes = np.clip(np.floor((moment - 12e-6) / 2e-6) + 1, 0, 12)
    pd = 3.3 - 0.05 * flashes - 1.0 * moment
    col = 0.02 * pd**2 + 0.7 * pd - 0.6
    found = model_bench.follower_figures({"time": moment, "pd": pd, "col": col})
    assert found["follower"] == pytest.approx((0.02, 0.7, -0.6), abs=1e-3)
    assert found["sf_gain"] == pytest.approx(0.04 * (3.3 - 12e-6) + 0.7, abs=1e-3)
    assert found["droop_v_per_s"] == pytest.approx((0.04 * 3.3 + 0.7) * 1.0, rel=0.01)


def test_missing_block_fails():
    with pytest.raises(model_bench.BenchError, match="no table of block"):
        model_bench.parameters({"ramp": ramp_table()}, 0.1)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "model_ramp.dat"
    path.write_text(" time ramp ramp_rst clamp\n 0 0 1.8 1.8\n 1e-8 0 1.8\n 2e-8 nan? 1.8 1.8\n")
    with pytest.raises(WaveformError):
        read_table(path)
    with pytest.raises(WaveformError, match="cannot read"):
        read_table(tmp_path / "absent.dat")


def test_failed_block_job_fails(tmp_path):
    job = model_bench.Job(tmp_path, deck="model_ramp.sp")
    job.log.write_text("Error: no such vector ramp\n")
    with pytest.raises(model_bench.JobError):
        model_bench.check_job(job, 0)
    job.log.write_text("done\n")
    with pytest.raises(model_bench.JobError, match="no table"):
        model_bench.check_job(job, 0)


def test_comparator_deck_sources():
    sources, stop = model_bench.comparator_sources()
    assert sources.count("pwl(") == 4
    assert stop == pytest.approx(len(model_bench.COMMON_MODES) * 18 * 400e-9 + 400e-9)
    text = model_bench.deck("comparator", "/corner/header.spice", "/corner/cells.spice")
    assert "$SOURCES" not in text and "$STOP" not in text and '.include "/corner/header.spice"' in text


# AGREEMENT

def column_table(signal_v, reset_v):
    step = 400e-9
    moment = np.arange(0, 380 * step, 20e-9)
    position = moment / step
    clamp = np.where(position < 40, 1.0, 0.0)
    enable = np.where(((position >= 42) & (position < 74)) | ((position >= 82) & (position < 370)), 1.0, 0.0)
    col = np.where(position < 78, signal_v, reset_v)
    return {"time": moment, "col": col, "clamp_in": clamp, "cmp_en_in": enable}


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_agreement_worst_in_both_orders(order):
    cases = [(column_table(DARK - 20.2 * LSB, DARK), 20), (column_table(DARK - 100.2 * LSB, DARK), 103),
             (column_table(DARK - 200.2 * LSB, DARK), 199)]
    result, worst = agreement.compare(ideal(), [cases[index] for index in order])
    assert worst == 3
    assert sorted(predicted for *_, predicted in result) == [20, 100, 200]


def test_agreement_levels_at_release_and_signal_start():
    signal, reset = agreement.levels(column_table(1.5, 1.9))
    assert (signal, reset) == (pytest.approx(1.5), pytest.approx(1.9))


def test_agreement_table_without_a_row_fails():
    table = column_table(1.5, 1.9)
    table["cmp_en_in"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError, match="ramps"):
        agreement.levels(table)
