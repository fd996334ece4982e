from dataclasses import dataclass

import numpy as np
import pytest

from naha_column import controller_bench as bench
from naha_column import model


@dataclass(frozen=True)
class KnownRow(bench.Row):
    """A row given by the first step that says 1 in each ramp (None: no crossing)."""
    reset_first: int | None = 16
    signal_first: int | None = 116

    def decisions(self):
        def ramp(steps, first):
            return np.arange(steps) >= (steps if first is None else first)
        return ramp(model.RESET_STEPS, self.reset_first), ramp(model.SIGNAL_STEPS, self.signal_first)


def known(reset_first, signal_first, **row):
    return KnownRow("known", model.Params(), 0.0, 0.0, reset_first=reset_first, signal_first=signal_first, **row)


KNOWN_ROWS = [
    (known(16, 116), 100, False),
    (known(6, 31), 25, False),
    (known(16, 0), 0, False),
    (known(0, 46), 46, True),
    (known(16, None), 255, True),
    (known(None, 200), 169, True),
    (known(31, 287), 255, False),
]


def fake_output(rows, change=None):
    """Testbench output that agrees with the model, with one row's fields changed."""
    lines = []
    for index, row in enumerate(rows):
        expected = row.expected()
        fields = {"code": expected.code, "over": int(expected.over), "valid": 1,
                  "reset_steps": model.RESET_STEPS, "signal_steps": model.SIGNAL_STEPS}
        if change and change[0] == index:
            fields.update(change[1])
        lines.append(f"row {index} " + " ".join(f"{name} {value}" for name, value in fields.items()))
    lines.append(f"rows {len(rows)}")
    return "\n".join(lines) + "\n"


# STIMULUS AND EXPECTED CODES
@pytest.mark.parametrize("row, code, over", KNOWN_ROWS)
def test_known_codes(row, code, over):
    expected = row.expected()
    assert (expected.code, expected.over) == (code, over)


def test_stimulus_line_puts_step_zero_first():
    row = known(16, 116, hold=True, idle_steps=2)
    hold, idle, reset_bits, signal_bits = bench.stimulus([row]).split()
    assert (hold, idle) == ("1", "2")
    assert len(reset_bits) == model.RESET_STEPS and len(signal_bits) == model.SIGNAL_STEPS
    assert reset_bits.index("1") == 16
    assert signal_bits.index("1") == 116


def test_cases_cover_the_code_range_and_edges():
    rows = bench.cases()
    codes = {row.expected().code for row in rows}
    resets = {row.expected().reset for row in rows}
    signals = {row.expected().signal for row in rows}
    assert {0, 255} <= codes and len(codes) > 250
    assert {0, 31} <= resets and {0, 287, 288} <= signals
    assert any(row.hold for row in rows)
    assert [row.signal_v for row in bench.cases()] == [row.signal_v for row in rows]


# COMPARISON
def test_agreeing_output_has_no_mismatch():
    rows = [row for row, *_ in KNOWN_ROWS]
    mismatches, tally = bench.compare(rows, bench.parse_rows(fake_output(rows), len(rows)))
    assert mismatches == []
    assert tally == {"known": (len(rows), 0)}


@pytest.mark.parametrize("index, change, words", [
    (0, {"code": 101}, "code 101 against 100"),
    (0, {"code": 99}, "code 99 against 100"),
    (3, {"over": 0}, "over 0 against 1"),
    (1, {"over": 1}, "over 1 against 0"),
    (2, {"valid": 0}, "0 valid pulses"),
    (4, {"valid": 2}, "2 valid pulses"),
    (1, {"reset_steps": 31}, "ramps of 31 and 288 steps"),
])
def test_planted_mismatch_is_counted(index, change, words):
    rows = [row for row, *_ in KNOWN_ROWS]
    mismatches, tally = bench.compare(rows, bench.parse_rows(fake_output(rows, (index, change)), len(rows)))
    assert len(mismatches) == 1
    assert mismatches[0][0] == index and mismatches[0][2] == [words]
    assert tally == {"known": (len(rows), 1)}


# UNREADABLE OUTPUT
@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("row 2 ", "rowx 2 "), "row 2 never completed"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("row 4 ")),
     "row 4 never completed"),
    (lambda text: text.replace("row 1 code 25", "row 1 code 2x5"), "cannot read the row line"),
    (lambda text: text.replace("over 0 valid 1 reset_steps 32", "over 0 valid 1", 1), "cannot read the row line"),
    (lambda text: text.replace("rows 7", ""), "no row total"),
    (lambda text: text.replace("rows 7", "rows 6"), "read 6 rows of the 7"),
    (lambda text: text + "row 1 code 25 over 0 valid 1 reset_steps 32 signal_steps 288\n", "reported twice"),
    (lambda text: "stalled at row 3\n", "row 3 never completed: the controller stalled"),
    (lambda text: "error: cannot open stimulus.txt\n", "cannot open stimulus.txt"),
    (lambda text: "", "no row total"),
])
def test_unreadable_output_fails(edit, message):
    rows = [row for row, *_ in KNOWN_ROWS]
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_rows(edit(fake_output(rows)), len(rows))


def reset_output(unknown=0, errors=0, cases=None):
    cases = bench.RESET_CASES if cases is None else cases
    lines = [f"case {name}: {unknown if i == 0 else 0} unknown, {errors if i == 0 else 0} errors"
             for i, name in enumerate(cases)]
    lines += [f"unknown_outputs = {unknown}", f"reset_errors = {errors}", "edges_checked = 100",
              "tests/controller_reset_tb.sv:1: $finish called at 1 (1ps)"]
    return "\n".join(lines) + "\n"


def test_reset_figures_read():
    assert bench.parse_reset(reset_output(3, 2)) == {"unknown_outputs": 3, "reset_errors": 2, "edges_checked": 100}


@pytest.mark.parametrize("text, message", [
    (reset_output().replace("unknown_outputs = 0\n", ""), "no unknown_outputs"),
    (reset_output().replace("unknown_outputs = 0", "unknown_outputs = x"), "no unknown_outputs"),
    (reset_output().replace("edges_checked = 100", "edges_checked = 0"), "checked no clock edge"),
    (reset_output(cases=bench.RESET_CASES[:-1]), "ran the cases"),
    (reset_output().replace("unknown_outputs = 0", "unknown_outputs = 2"), "not the sum"),
    (reset_output().replace("$finish called", ""), "did not finish"),
    (reset_output() + "reset_errors = 0\n", "printed reset_errors twice"),
])
def test_unreadable_reset_output_fails(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_reset(text)


# SIMULATORS
def test_verilator_rows_give_known_codes(tmp_path):
    rows = [row for row, *_ in KNOWN_ROWS]
    results = bench.verilator_rows(tmp_path, rows)
    assert [(result.code, result.over, result.valid) for result in results] == \
        [(code, over, 1) for _, code, over in KNOWN_ROWS]
    assert bench.compare(rows, results)[0] == []


def test_reset_test_passes(tmp_path):
    figures = bench.icarus_reset(tmp_path)
    assert figures["unknown_outputs"] == 0 and figures["reset_errors"] == 0
    assert figures["edges_checked"] > 10000


def test_reset_test_counts_an_unreset_code(tmp_path, monkeypatch):
    faulty = tmp_path / "controller.sv"
    text = bench.CONTROLLER.read_text()
    assert "      code         <= 8'd0;\n" in text
    faulty.write_text(text.replace("      code         <= 8'd0;\n", "", 1))
    monkeypatch.setattr(bench, "CONTROLLER", faulty)
    figures = bench.icarus_reset(tmp_path)
    assert figures["unknown_outputs"] > 0


def test_simulator_failure_exits_non_zero(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "controller.sv"
    broken.write_text("module controller (\n")
    monkeypatch.setattr(bench, "CONTROLLER", broken)
    assert bench.main(["--out", str(tmp_path / "run")]) == 1
    assert "error: verilator exited" in capsys.readouterr().err
