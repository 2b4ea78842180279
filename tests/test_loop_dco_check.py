# =============================================================================
# test_loop_dco_check.py  known-answer tests of the DCO check's comparison
# =============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import loop_dco_check  # noqa: E402
from loop import BenchError  # noqa: E402

TD = 59.47e-12


def test_model_edges():
    edges = loop_dco_check.model_edges((CASES / "loop_dco_tb_log.txt").read_text())
    assert edges == pytest.approx([6.0e-9, 8.49774e-9, 10.99548e-9])


def test_model_edges_garbled():
    with pytest.raises(BenchError):
        loop_dco_check.model_edges("cko 6000.000 x\n")
    with pytest.raises(BenchError):
        loop_dco_check.model_edges("cko 6000.000\n")


def test_compare():
    transistor = 6e-9 + 42 * TD * np.arange(12)
    same, ok = loop_dco_check.compare(transistor, transistor + 0.5 * TD, TD)
    assert ok and same == pytest.approx([0.5] + [0] * 11)
    # a first half period at the reset code, 34 t_d, is 8 t_d short
    stale = np.concatenate(([transistor[0]], transistor[1:] - 8 * TD))
    difference, ok = loop_dco_check.compare(transistor, stale, TD)
    assert not ok and difference[1] == pytest.approx(-8)
    assert difference[2:] == pytest.approx(np.zeros(10))
    late = transistor.copy()
    late[5] += 2 * TD
    difference, ok = loop_dco_check.compare(transistor, late, TD)
    assert not ok and difference[5] == pytest.approx(2) and difference[6] == pytest.approx(-2)
    assert loop_dco_check.compare(late, transistor, TD)[1] is False
    # a spread of a third of t_d on every half period passes
    spread = transistor + 0.3 * TD * (np.arange(12) % 2)
    assert loop_dco_check.compare(transistor, spread, TD)[1]
    assert loop_dco_check.compare(transistor, transistor[:5], TD) == (None, False)
