import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "controller.sv"
WRAPPER = ROOT / "rtl" / "controller_cosim.sv"
TESTBENCH = ROOT / "tests" / "controller_tb.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"

BENCH_CASES = [
    "reset_release",
    "known_difference",
    "equal_samples",
    "signal_no_crossing",
    "reset_no_crossing",
    "negative_difference",
    "stale_decision_ignored",
    "first_counts",
    "first_count_after_stale_one",
    "stale_one_no_reset_crossing",
    "last_counts",
    "last_signal_count_only",
    "single_step_decisions",
    "late_before_edge",
    "late_at_edge",
    "late_after_edge",
    "late_first_count_at_edge",
    "late_first_count_after_edge",
    "start_before_edge",
    "start_at_edge",
    "start_after_edge",
    "back_to_back",
    "reset_mid_row",
]
PRE_STEPS = [32, 20]

CASE_LINE = re.compile(r"^case (\w+): (\d+) mismatches$", re.M)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run(command, cwd=ROOT, timeout=300):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def figures(text):
    values = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            pytest.fail(f"{name} printed as {value!r}, not a number")
    return values


def figure(values, name, text):
    if name not in values:
        pytest.fail(f"no {name} in the output:\n{text[-2000:]}")
    return values[name]


# ICARUS TESTBENCH
@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    outputs = {}

    def get(pre_steps):
        if pre_steps not in outputs:
            folder = tmp_path_factory.mktemp(f"bench{pre_steps}")
            image = folder / "controller_tb.vvp"
            status, text = run(["iverilog", "-g2012", f"-Pcontroller_tb.PRE_STEPS={pre_steps}",
                                "-o", str(image), str(CONTROLLER), str(TESTBENCH)])
            assert status == 0, f"iverilog failed:\n{text}"
            status, text = run(["vvp", "-n", str(image)], cwd=folder)
            assert status == 0, f"vvp failed:\n{text}"
            assert "$finish called" in text, f"the testbench did not finish:\n{text[-2000:]}"
            outputs[pre_steps] = text
        return outputs[pre_steps]

    return get


@pytest.mark.parametrize("name", BENCH_CASES)
@pytest.mark.parametrize("pre_steps", PRE_STEPS)
def test_bench_case(bench_output, pre_steps, name):
    text = bench_output(pre_steps)
    counts = [int(n) for case, n in CASE_LINE.findall(text) if case == name]
    assert len(counts) == 1, f"case {name} reported {len(counts)} times:\n{text[-2000:]}"
    assert counts[0] == 0, f"case {name} failed:\n{text}"


@pytest.mark.parametrize("pre_steps", PRE_STEPS)
def test_bench_totals(bench_output, pre_steps):
    text = bench_output(pre_steps)
    assert [case for case, _ in CASE_LINE.findall(text)] == BENCH_CASES
    values = figures(text)
    assert figure(values, "mismatches", text) == 0
    assert figure(values, "unknown_outputs", text) == 0


def test_pre_steps_out_of_range(tmp_path):
    status, text = run(["iverilog", "-g2012", "-Pcontroller_tb.PRE_STEPS=0",
                        "-o", str(tmp_path / "bad.vvp"), str(CONTROLLER), str(TESTBENCH)])
    assert status != 0
    assert "PRE_STEPS must lie in 1 to 512" in text


def test_lint():
    status, text = run(["verilator", "--lint-only", "-Wall", "--top-module", "controller_cosim",
                        str(CONTROLLER), str(WRAPPER)])
    assert status == 0, text


# SYNCHRONOUS INPUTS
# A zero-delay simulation cannot show two flops sampling one late input
# differently, so the synthesised netlist is read instead: cmp and start
# must each reach exactly one flop, on its D pin.
@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    netlist = tmp_path_factory.mktemp("synth") / "controller.json"
    status, text = run(["yosys", "-q", "-p",
                        f"read_slang {CONTROLLER} --top controller; synth -top controller -flatten; "
                        f"opt_clean; write_json {netlist}"])
    assert status == 0, f"yosys failed:\n{text}"
    return json.loads(netlist.read_text())["modules"]["controller"]


@pytest.mark.parametrize("port", ["cmp", "start"])
def test_input_reaches_one_flop(synthesised, port):
    bit = synthesised["ports"][port]["bits"][0]
    loads = [(cell["type"], pin) for cell in synthesised["cells"].values()
             for pin, bits in cell["connections"].items()
             if bit in bits and cell["port_directions"][pin] == "input"]
    assert len(loads) == 1, f"{port} drives {loads}"
    kind, pin = loads[0]
    assert kind.startswith("$_DFF") and pin == "D", f"{port} drives pin {pin} of {kind}"


# COSIMULATION
@pytest.fixture(scope="module")
def smoke_output():
    status, text = run(["make", "controller"], timeout=600)
    assert status == 0, f"make controller failed:\n{text}"
    status, text = run(["ngspice", "-b", str(SMOKE_DECK.relative_to(ROOT))])
    assert status == 0, f"ngspice failed:\n{text[-2000:]}"
    return text


def test_smoke_codes(smoke_output):
    values = figures(smoke_output)
    assert figure(values, "code_row1", smoke_output) == 100
    assert figure(values, "over_row1", smoke_output) == 0
    assert figure(values, "code_row2", smoke_output) == 255
    assert figure(values, "over_row2", smoke_output) == 1


def test_smoke_valid_pulses(smoke_output):
    values = figures(smoke_output)
    assert figure(values, "valid_clocks", smoke_output) == pytest.approx(2.0, abs=0.05)
