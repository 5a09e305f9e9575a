# Smoke test figure parsing

import pytest

from test_smoke import FigureError, judge, read_figures

LOG = """
  Measurements for Transient Analysis

outp_eval1          =  3.300002e+00
outn_eval1          =  -4.211715e-06
Shared ngspice pages =    9.469 MB.
"""


def test_good_lines():
    figures = read_figures(LOG, ["outp_eval1", "outn_eval1"])
    assert figures == {"outp_eval1": 3.300002, "outn_eval1": -4.211715e-06}


def test_missing_figure():
    with pytest.raises(FigureError, match="outp_reset1: no line"):
        read_figures(LOG, ["outp_eval1", "outp_reset1"])


@pytest.mark.parametrize("value", ["3.2e+", "nan", "", "failed", "inf"])
def test_garbled_number(value):
    with pytest.raises(FigureError, match="d1: .* is not a number"):
        read_figures(f"d1 = {value}\n", ["d1"])


def test_figure_printed_twice():
    with pytest.raises(FigureError, match="outp_eval1: printed more than once"):
        read_figures(LOG + LOG, ["outp_eval1"])


# Decision judge
VDD = 3.3


def good_figures():
    figures = {}
    for cycle in range(1, 5):
        sign = 1 if cycle % 2 else -1
        figures[f"input_edge{cycle}"] = sign * 0.010
        figures[f"outp_reset{cycle}"] = 0.0
        figures[f"outn_reset{cycle}"] = 0.0
        figures[f"outp_eval{cycle}"] = VDD if sign > 0 else 0.0
        figures[f"outn_eval{cycle}"] = 0.0 if sign > 0 else VDD
    return figures


def test_clean_decisions_pass():
    assert judge(good_figures(), VDD) == []


def test_swapped_outputs_fail():
    print("judge: outp and outn swapped in every cycle")
    figures = good_figures()
    for cycle in range(1, 5):
        figures[f"outp_eval{cycle}"], figures[f"outn_eval{cycle}"] = (
            figures[f"outn_eval{cycle}"], figures[f"outp_eval{cycle}"])
    assert len(judge(figures, VDD)) == 4


@pytest.mark.parametrize("winner, loser, fails", [
    (0.9 * VDD - 0.001, 0.0, True),
    (0.9 * VDD + 0.001, 0.0, False),
    (VDD, 0.1 * VDD + 0.001, True),
    (VDD, 0.1 * VDD - 0.001, False),
])
def test_thresholds(winner, loser, fails):
    print(f"judge: winner {winner:.4f} V, loser {loser:.4f} V")
    figures = good_figures()
    figures["outp_eval1"], figures["outn_eval1"] = winner, loser
    assert bool(judge(figures, VDD)) == fails


@pytest.mark.parametrize("outp, outn", [(0.1 * VDD + 0.001, 0.0), (0.0, 0.1 * VDD + 0.001)])
def test_output_high_in_reset_fails(outp, outn):
    print(f"judge: reset outputs {outp:.4f} V and {outn:.4f} V")
    figures = good_figures()
    figures["outp_reset2"], figures["outn_reset2"] = outp, outn
    assert any("reset" in line for line in judge(figures, VDD))


@pytest.mark.parametrize("edge", [0.0089, 0.0111, 0.0])
def test_input_off_its_level_fails(edge):
    print(f"judge: input {edge * 1e3:.1f} mV at the edge")
    figures = good_figures()
    figures["input_edge3"] = edge
    assert any("at the edge" in line for line in judge(figures, VDD))
