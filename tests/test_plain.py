# ------------------------------------------------------------------------------
# test_plain.py
# Quoted device parameters written as numbers
# ------------------------------------------------------------------------------

import pytest

from jonmatchsizer.netlist import plain, readback

LINE = ("+ w='0.62' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' "
        "pd='2*int((nf+1)/2) * (w/nf + 0.29)' nrd='0.29 / w' m='1' ")


def test_expressions_become_numbers():
    text = plain.instance(LINE)

    assert "'" not in text
    params = dict(readback.PARAMETER.findall(text))
    assert float(params["w"]) == pytest.approx(0.62)
    assert float(params["ad"]) == pytest.approx(0.62 * 0.29)
    assert float(params["pd"]) == pytest.approx(2 * (0.62 + 0.29))
    assert float(params["nrd"]) == pytest.approx(0.29 / 0.62, rel=1e-5)
    assert float(params["m"]) == 1


def test_lines_without_quotes_are_kept():
    text = "* comment\n.SUBCKT ml_pre\n+ PCB ML PL VDD \n"
    assert plain.rewrite(text) == text


@pytest.mark.parametrize("bad", ["w='0.62' ad='w * sb'", "w='0.62' ad='w **'",
                                 "w='0.62' ad='pow(w, 2)'", "w='0' nrd='0.29 / w'"])
def test_garbled_expression_fails(bad):
    with pytest.raises(plain.PlainError):
        plain.instance(bad)
