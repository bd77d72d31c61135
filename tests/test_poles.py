# Ring poles against the closed forms
import math

import numpy as np
import pytest

from rimos import poles

GM, GO, CO = 1.0, 0.1, 1e-9


def test_three_stages_closed_form():
    # Ring Oscillator note, section 2, equations 9 and 10
    found = sorted(poles.ring_poles(3, GM, GO, CO), key=lambda pole: (round(pole.real), pole.imag))
    expected = sorted([complex((GM - 2 * GO) / (2 * CO), math.sqrt(3) * GM / (2 * CO)),
                       complex((GM - 2 * GO) / (2 * CO), -math.sqrt(3) * GM / (2 * CO)),
                       complex(-(GO + GM) / CO, 0)], key=lambda pole: (round(pole.real), pole.imag))
    print("three-stage poles, 1/s:", ", ".join(f"{pole:.4g}" for pole in found))
    assert np.allclose(found, expected, rtol=1e-12, atol=1e-3)
    assert poles.startup_frequency(3, GM, GO, CO) == pytest.approx(math.sqrt(3) * GM / (2 * CO), rel=1e-12)
    assert poles.growth_rate(3, GM, GO, CO) == pytest.approx((GM - 2 * GO) / (2 * CO), rel=1e-12)
    assert poles.startup_period(3, GM, GO, CO) == pytest.approx(7.255e-9, rel=1e-3)


def test_five_stages_closed_form():
    pole = complex(GM * math.cos(math.pi / 5) - GO, GM * math.sin(math.pi / 5)) / CO
    assert poles.growth_rate(5, GM, GO, CO) == pytest.approx(pole.real, rel=1e-12)
    assert poles.startup_frequency(5, GM, GO, CO) == pytest.approx(pole.imag, rel=1e-12)


@pytest.mark.parametrize("n", [3, 5, 7])
def test_poles_solve_the_loop_equation(n):
    # (go + s Co)^N + gm^N = 0, solved as a polynomial by numpy
    polynomial = np.poly1d([CO, GO]) ** n + np.poly1d([GM ** n])
    roots = sorted(np.roots(polynomial.coeffs), key=lambda pole: (round(pole.real), pole.imag))
    found = sorted(poles.ring_poles(n, GM, GO, CO), key=lambda pole: (round(pole.real), pole.imag))
    assert np.allclose(found, roots, rtol=1e-6)


@pytest.mark.parametrize("ratio, expected", [(1.9, False), (2.1, True)])
def test_three_stage_boundary(ratio, expected):
    go = GM / ratio
    print(f"gm/go {ratio}: growth {poles.growth_rate(3, GM, go, CO):.3g} 1/s")
    assert poles.starts(3, GM, go, CO) is expected
    assert (poles.growth_rate(3, GM, go, CO) > 0) is expected


@pytest.mark.parametrize("n, gm, go, co", [
    (3, GM, GO, 0.0),
    (3, GM, GO, -1e-9),
    (4, GM, GO, CO),
    (1, GM, GO, CO),
    (3, 0.0, GO, CO),
    (3.0, GM, GO, CO),
])
def test_bad_input_refused(n, gm, go, co):
    with pytest.raises(poles.PoleError):
        poles.ring_poles(n, gm, go, co)


def test_coupling_capacitance_loads_the_oscillating_mode_three_times():
    # Three stages, node phases 120 degrees apart: cm (2 - 2 cos 120) = 3 cm
    cm = 0.2 * CO
    assert poles.startup_frequency(3, GM, GO, CO, cm) == pytest.approx(math.sqrt(3) * GM / (2 * (CO + 3 * cm)), rel=1e-12)
    assert poles.growth_rate(3, GM, GO, CO, cm) == pytest.approx((GM - 2 * GO) / (2 * (CO + 3 * cm)), rel=1e-12)

    # The in-phase mode does not see it
    real = [pole for pole in poles.ring_poles(3, GM, GO, CO, cm) if abs(pole.imag) < 1]
    assert real[0] == pytest.approx(-(GO + GM) / CO, rel=1e-12)


def test_negative_coupling_capacitance_fails():
    with pytest.raises(poles.PoleError, match="coupling capacitance"):
        poles.ring_poles(3, GM, GO, CO, -1e-15)
