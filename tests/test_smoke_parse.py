# Smoke test figure parsing

import pytest

from test_smoke import FigureError, read_figures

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
