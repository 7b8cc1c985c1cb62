import math

import pytest

from model import sansen

# Sansen's examples take VT = 26 mV at 302 K; kT/q at 302 K is 26.024 mV
T302 = 302.0
VT302 = 0.026024


def test_thermal_voltage():
    assert sansen.thermal_voltage(T302) == pytest.approx(VT302, rel=2e-5)


def test_pair_compression():
    # gm = 2 mA / (2 * 26.024 mV) = 38.43 mS, gm RE = 3.843 with 100 ohm
    # IM3 = 0.5^2 / 4 / 4.843 = 0.012906
    assert sansen.pair_compression(0.5, 2e-3, 100.0, T302) == pytest.approx(0.012906, rel=1e-4)


def test_pair_compression_without_degeneration_is_a_sixteenth_of_the_input_squared():
    # equation 2.28 from 2.29 with RE = 0: IM3 = (v / VT)^2 / 16 for i_p = v / (2 VT)
    swing = 0.1
    assert sansen.pair_compression(swing, 1e-3, 0.0, T302) == pytest.approx((2 * swing) ** 2 / 16, rel=1e-12)


def test_base_resistance_distortion():
    # r1 = 1 kohm * 1 mA / (100 * 26.024 mV) = 0.38426, near the 0.385 of figure 2.6
    # IM3 = 3/8 * (0.38426 * 0.25)^2 * (1 + 0.12809) / 1.38426 = 0.0028202
    assert sansen.base_resistance_distortion(0.25, 1e3, 1e-3, 100.0, T302) == pytest.approx(0.0028202, rel=1e-4)


def test_noise_balance_current():
    # 2 sqrt(2) * 26.024 mV / sqrt(500 ohm * 100 ohm) = 0.3292 mA, the 0.33 mA of table 5.1
    assert sansen.noise_balance_current(500.0, 100.0, T302) == pytest.approx(0.3292e-3, rel=1e-3)


def test_distortion_range_loss_of_section_5_2():
    # r_B I_EE / (2 beta VT) = 100 * 10 mA / (200 * 26.024 mV) = 0.19213
    # 1%: sqrt(3 / 0.08) * 0.19213 = 1.1766, 1.41 dB; 0.1%: sqrt(375) * 0.19213 = 3.7206, 11.41 dB
    assert sansen.distortion_range_loss(10e-3, 100.0, 100.0, T302, 0.01) == pytest.approx(1.41, abs=0.01)
    assert sansen.distortion_range_loss(10e-3, 100.0, 100.0, T302, 0.001) == pytest.approx(11.41, abs=0.01)


def test_maximum_dynamic_range_of_section_5_2():
    # sqrt(2 k 302 K * 100 ohm * 4.5 MHz) = 1.9372 uV; 26.024 mV / 1.9372 uV = 13434, 82.56 dB
    assert sansen.maximum_dynamic_range(100.0, T302, 4.5e6, 1.0) == pytest.approx(82.56, abs=0.01)
    # n = 100 takes 40 dB off
    assert sansen.maximum_dynamic_range(100.0, T302, 4.5e6, 100.0) == pytest.approx(42.56, abs=0.01)


def test_pair_current_for_distortion():
    # 16 * 100^2 / (3 * 70 ohm * (80 ohm)^2) = 0.11905 per ohm^3, cube root 0.49203 per ohm,
    # times 26.024 mV: 12.80 mA, the example column of table 5.1
    assert sansen.pair_current_for_distortion(70.0, 80.0, 100.0, T302) == pytest.approx(12.80e-3, rel=1e-3)


def test_quad_current_for_noise():
    # 1 / (2 / 2.8 mA + 70 ohm / 26.024 mV) = 1 / (714.3 + 2689.8) per A = 0.29376 mA,
    # times sqrt((80 + 70) / (80 + 120)) = 0.86603: 0.2544 mA (0.26 mA in section 5.6)
    assert sansen.quad_current_for_noise(2.8e-3, 70.0, 80.0, 80.0, 120.0, T302) == \
        pytest.approx(0.2544e-3, rel=1e-3)


def test_quad_current_for_noise_tends_to_vt_over_re():
    # with a large pair current and equal resistances the worst case is VT / RE
    current = sansen.quad_current_for_noise(1e3, 70.0, 100.0, 85.0, 85.0, T302)
    assert current == pytest.approx(VT302 / 70.0 * math.sqrt(170 / 170), rel=1e-3)
