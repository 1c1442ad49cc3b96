import pytest

from bench import figures


def test_error_is_a_magnitude():
    assert figures.gm_error_pct(0.491e-3) == pytest.approx(1.8)
    assert figures.gm_error_pct(0.509e-3) == pytest.approx(1.8)
    assert figures.gm_error_pct(0.5e-3) == 0


def test_error_scale():
    # 0.25 mS is half the target, not a factor of two off in the other sense
    assert figures.gm_error_pct(0.25e-3) == pytest.approx(50)
    assert figures.gm_error_pct(1.0e-3) == pytest.approx(100)


def test_drift_takes_the_worst_magnitude_in_either_order():
    assert figures.drift_pct(1.0, [1.029, 0.967]) == pytest.approx(3.3)
    assert figures.drift_pct(1.0, [0.967, 1.029]) == pytest.approx(3.3)
    assert figures.drift_pct(1.0, [1.01, 0.975]) == pytest.approx(2.5)


def test_drift_needs_readings():
    with pytest.raises(ValueError):
        figures.drift_pct(1.0, [])
