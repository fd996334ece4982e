import numpy as np
import pytest

from naha_column import deck_convergence
from test_column import STEP

DECK = """bench
.option num_threads=1
.tran 20n 1160u 0 2n
.control
run
.endc
.end
"""


def test_variant_replaces_the_tran_line():
    text = deck_convergence.variant(DECK, ".option trtol=1", ".tran 20n {stop}")
    assert ".tran 20n 1160u\n" in text and "0 2n" not in text
    assert text.index(".option trtol=1") < text.index(".tran")
    assert text.startswith("bench\n") and text.endswith(".end\n")


def test_variant_takes_another_stop():
    text = deck_convergence.variant(DECK, "", ".tran 20n {stop} 0 1n", stop="162u")
    assert ".tran 20n 162u 0 1n" in text and "1160u" not in text


@pytest.mark.parametrize("deck", [DECK.replace(".tran 20n 1160u 0 2n\n", ""), DECK + ".tran 1n 1u\n"])
def test_deck_without_a_single_tran_fails(deck):
    with pytest.raises(ValueError):
        deck_convergence.variant(deck, "", ".tran 20n {stop}")


def test_missing_run_fails(tmp_path):
    assert deck_convergence.main(["overload", "--run", str(tmp_path / "none")]) != 0


def test_wrong_decisions_counts_only_large_disagreements():
    from naha_column import convergence
    from test_column import drooping_rows

    table = drooping_rows([(1.55, 16, 41, 0)], 0.0)
    table["inp"] = np.zeros_like(table["time"])
    table["inn"] = np.where(table["decision"] > 0.5, 10e-3, -10e-3)
    assert convergence.wrong_decisions(table) == 0

    # two evaluations of the signal ramp seen the other way, by 10 mV and by 2 mV
    starts = convergence.edges(table["time"], table["cmp_en_in"], 0.5, rising=True)
    for count, level in ((100, -10e-3), (120, -2e-3)):
        instant = starts[1] + (count + 0.75) * STEP
        near = np.abs(table["time"] - instant) < 0.1 * STEP
        table["inn"][near] = level
    assert convergence.wrong_decisions(table) == 1


def test_reset_count_settings_keep_the_deck_options():
    deck = DECK.replace(".tran 20n 1160u 0 2n", ".option method=trap reltol=1e-4\n.tran 20n 42u 0 2n")
    for name, options, tran in deck_convergence.SETTINGS["reset_count"]:
        text = deck_convergence.variant(deck, options, tran)
        assert ".option method=trap reltol=1e-4\n" in text
        assert text.count(".tran") == 1 and " 42u 0 " in text


def test_post_commands_take_the_supply_only_where_asked():
    commands = {bench: [word.format(vdd=0.95) for word in words] for bench, words in deck_convergence.POST.items()}
    assert commands["resolution"][-2:] == ["--vdd", "0.95"]
    assert "--vdd" not in commands["reset_count"]
