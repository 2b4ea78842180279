# =============================================================================
# test_loop_agreement.py  known-answer tests of the model agreement figure
# =============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import loop_agreement  # noqa: E402
from loop_agreement import AgreementError  # noqa: E402


def test_known_answer():
    transistors = loop_agreement.bench_errors((CASES / "loop_ten_bench.txt").read_text())
    model = loop_agreement.model_errors((CASES / "loop_ten_model.txt").read_text())
    assert transistors[0] == 300 and model[2] == 80
    # largest difference 15 ps at the third cycle, against a 300 ps step
    assert loop_agreement.agreement_pct(transistors, model) == pytest.approx(5.0)


def test_difference_in_either_direction():
    base = np.array([300, 150, 80, 40, 20, 10, 5, 0, 0, 0], dtype=float)
    for sign in (1, -1):
        model = base.copy()
        model[4] += sign * 60
        assert loop_agreement.agreement_pct(base, model) == pytest.approx(20.0)
    # a negative step is scaled by its size
    assert loop_agreement.agreement_pct(-base, -base + 30) == pytest.approx(10.0)


def test_no_step_refused():
    with pytest.raises(AgreementError):
        loop_agreement.agreement_pct(np.zeros(10), np.zeros(10))


@pytest.mark.parametrize("name", ["loop_ten_model_short.txt", "loop_ten_model_garbled.txt",
                                  "loop_ten_bench.txt"])
def test_bad_model_output(name):
    with pytest.raises(AgreementError):
        loop_agreement.model_errors((CASES / name).read_text())


def test_bad_bench_output():
    with pytest.raises(AgreementError):
        loop_agreement.bench_errors((CASES / "loop_ten_model.txt").read_text())
    text = (CASES / "loop_ten_bench.txt").read_text().replace(" 95 ", " 9x5 ")
    with pytest.raises(AgreementError):
        loop_agreement.bench_errors(text)
    text = (CASES / "loop_ten_bench.txt").read_text().replace(" -3 0", "")
    with pytest.raises(AgreementError):
        loop_agreement.bench_errors(text)


def test_command_line(capsys):
    code = loop_agreement.main([str(CASES / "loop_ten_bench.txt"),
                                str(CASES / "loop_ten_model.txt")])
    assert code == 0
    assert "agreement_pct = 5.0" in capsys.readouterr().out
    assert loop_agreement.main([str(CASES / "loop_ten_bench.txt"),
                                str(CASES / "missing.txt")]) == 1
    assert loop_agreement.main([]) == 2
