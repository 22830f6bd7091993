import pytest

from model.fit import FitError, pump_gain


def test_full_gain_from_charges_of_both_signs():
    icp, offset = 180e-6, 300e-12
    assert pump_gain(icp * offset, -icp * offset, offset, icp) == pytest.approx(1.0)


def test_a_short_pulse_charge_reads_as_less_gain():
    icp, offset = 180e-6, 300e-12
    # 0.87 of the DC charge on the early side, full on the late side
    gain = pump_gain(icp * offset, -0.74 * icp * offset, offset, icp)
    assert gain == pytest.approx(0.87)


def test_swapped_signs_and_a_factor_of_two_are_refused_or_seen():
    icp, offset = 180e-6, 300e-12
    with pytest.raises(FitError):
        pump_gain(-icp * offset, icp * offset, offset, icp)
    assert pump_gain(icp * offset, -icp * offset, 2 * offset, icp) == pytest.approx(0.5)
    with pytest.raises(FitError):
        pump_gain(icp * offset, -icp * offset, offset, 0.0)
