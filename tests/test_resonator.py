import pytest

from hodxo import resonator


def test_motional_branch_at_full_q():
    assert resonator.lm(resonator.Q) == pytest.approx(0.829e-3, rel=2e-3)
    assert resonator.cm(resonator.Q) == pytest.approx(5.18e-15, rel=2e-3)


def test_motional_branch_de_qed():
    assert resonator.lm(resonator.Q_BENCH) == pytest.approx(20.7e-6, rel=2e-3)
    assert resonator.cm(resonator.Q_BENCH) == pytest.approx(207e-15, rel=2e-3)


def test_branch_resonates_at_f0():
    for q in (resonator.Q, resonator.Q_BENCH):
        assert resonator.OMEGA0 ** 2 * resonator.lm(q) * resonator.cm(q) == pytest.approx(1)
