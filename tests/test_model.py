import cmath
import math

import numpy as np
import pytest

from porphase import model

# THE PAPER'S EXAMPLE
# N = 4, a 2 GHz LO, a 10 MHz IF, R_H 500 ohm, C_H 5 pF, R_in 400 ohm, C_in 3.135 pF, L_in 2 nH, R_T 100 ohm,
# and the combining network's R1 5 kohm with C1 3.183 pF. No coupling capacitor is given, so Z_C is zero.
F_LO, F_IF = 2e9, 10e6
R_H, C_H, R_T = 500.0, 5e-12, 100.0
R_IN, C_IN, L_IN = 400.0, 3.135e-12, 2e-9
R1, C1 = 5e3, 3.183e-12


def example(z_in=None, terms=4000):
    return model.Mixer(phases=4, omega_lo=2 * math.pi * F_LO, omega_in=2 * math.pi * (F_LO + F_IF), r_h=R_H, c_h=C_H,
                       r_t=R_T, z_in=z_in or model.parallel_rlc(R_IN, L_IN, C_IN), terms=terms)


# INDEPENDENT SOLUTION
# Conversion matrices over every LO harmonic: each switch's 0/1 drive by its exact Fourier integral, the product in
# time as a convolution of spectra, and Kirchhoff's law at the input node, solved by numpy. Nothing from the
# closed form is used.

def harmonic_balance(mixer, harmonics):
    n = mixer.phases
    index = np.arange(-harmonics, harmonics + 1)
    omega = mixer.omega_in + index * mixer.omega_lo

    def drive(h, k):
        if h == 0:
            return 1 / n
        return (np.exp(-2j * np.pi * h * (k - 1) / n) - np.exp(-2j * np.pi * h * k / n)) / (2j * np.pi * h)

    shift = index[:, None] - index[None, :]
    arm = np.diag(mixer.r_h / (1 + 1j * omega * mixer.r_h * mixer.c_h))
    convolutions = [np.vectorize(drive, otypes=[complex])(shift, k) for k in range(1, n + 1)]
    node = sum(t @ arm @ t for t in convolutions)
    z_in = np.array([mixer.z_in(w) for w in omega])
    matrix = np.eye(index.size) + (mixer.r_t * np.eye(index.size) + node) / z_in[:, None]
    source = (index == 0).astype(complex)
    switched = np.linalg.solve(matrix, source)
    at_if = index == -1
    return [complex((arm @ t @ switched)[at_if][0]) for t in convolutions]


def polyphase_output(arms, omega, r1, c1):
    s = 1j * omega * r1 * c1
    nodes = [(arms[k] + s * arms[k - 1]) / (1 + s) for k in range(4)]
    return nodes[0] - nodes[2]


@pytest.fixture(scope="module")
def reference():
    mixer = example()
    return {m: harmonic_balance(mixer, m) for m in (100, 200, 400)}


def test_harmonic_balance_converges_as_the_truncation_grows(reference):
    # The switched current has corners, so the truncation error falls as 1/M: each doubling halves the step.
    steps = [abs(reference[2 * m][0] - reference[m][0]) for m in (100, 200)]
    assert 0.4 < steps[1] / steps[0] < 0.6


def test_closed_form_within_a_tenth_of_a_percent_of_the_matrix_solution(reference):
    mixer = example()
    closed = model.arm_transfer_impedance(mixer)
    assert abs(closed - reference[400][0]) / abs(closed) < 1e-3
    extrapolated = 2 * reference[400][0] - reference[200][0]
    assert abs(closed - extrapolated) / abs(closed) < 1e-4


def test_every_arm_is_the_first_turned_by_a_quarter_period(reference):
    mixer = example()
    closed = model.arm_voltages(mixer, model.arm_transfer_impedance(mixer))
    for k in range(4):
        assert abs(closed[k] - reference[400][k]) / abs(reference[400][k]) < 1e-3


def test_combined_output_matches_the_matrix_solution_through_the_polyphase(reference):
    mixer = example()
    omega_if = 2 * math.pi * F_IF
    closed = model.transfer_impedance(mixer, model.polyphase_weights(omega_if, R1, C1))
    direct = polyphase_output(reference[400], omega_if, R1, C1)
    assert abs(closed - direct) / abs(direct) < 1e-3


def test_paper_system_solved_by_numpy_agrees_with_the_appendix():
    mixer = example()
    matrix, rows = model.system(mixer, 60)
    drive = mixer.z_in(mixer.omega_in)
    solved = np.linalg.solve(matrix, drive * (rows == 0))
    for r in (-1, 0, 1):
        closed = model.switched_current(mixer, r, drive)
        assert abs(solved[rows == r][0] - closed) < 2e-3 * abs(model.switched_current(mixer, 0, drive))


def test_q_closed_form_equals_its_defining_sum():
    mixer = example()
    for p, r in ((0, 0), (1, 0), (-1, 1), (2, -1)):
        omega = mixer.omega_in + r * 4 * mixer.omega_lo
        direct = model.q_sum(mixer, p, omega, terms=20000)
        closed = model.q_closed(mixer, p, r)
        assert abs(direct - closed) < 1e-3 * abs(model.q_closed(mixer, 0, 0))


def test_input_voltage_meets_kirchhoff_at_the_input_node():
    mixer = example(terms=2000)
    drive = mixer.z_in(mixer.omega_in)
    switched = {r: model.switched_current(mixer, r, drive) for r in range(-30, 31)}
    voltage = model.input_voltage(mixer, 0, switched)
    current_in = switched[0] + voltage / mixer.z_in(mixer.omega_in)
    assert abs(current_in - 1) < 5e-3


# COMBINING NETWORK

def test_ideal_polyphase_combines_with_two_root_two_and_nulls_the_image():
    omega = 2 * math.pi * F_IF
    weights = model.polyphase_weights(omega, R1, C1)
    wanted = [cmath.exp(2j * math.pi * k / 4) for k in range(4)]
    image = [cmath.exp(-2j * math.pi * k / 4) for k in range(4)]
    assert abs(model.combined_output(wanted, weights)) == pytest.approx(2 * math.sqrt(2), rel=1e-3)
    assert abs(model.combined_output(image, weights)) < 1e-3


def test_polyphase_is_the_summing_network_of_section_three():
    ideal = model.polyphase_weights(1.0, 1.0, 1.0)
    paper = model.summing_weights(4, 1 / math.sqrt(2), math.pi / 4)
    assert np.allclose(ideal, paper)


def test_combined_output_needs_one_weight_an_arm():
    with pytest.raises(ValueError):
        model.combined_output([1, 1, 1, 1], [1, 1, 1])


# KNOWN ANSWERS

def test_plain_current_source_gives_the_fundamental_weight():
    # With no input network every input current flows in the switches, so U_1 = Z_H(IF) sin(pi/4) e^(j pi/4) / pi
    # and the combined output is 2/pi Z_H(IF).
    mixer = example(z_in=lambda omega: 1e15)
    omega_if = 2 * math.pi * F_IF
    z_h = R_H / (1 + 1j * omega_if * R_H * C_H)
    arm = model.arm_transfer_impedance(mixer)
    assert arm == pytest.approx(z_h * math.sin(math.pi / 4) * cmath.exp(1j * math.pi / 4) / math.pi, rel=1e-6)
    total = model.transfer_impedance(mixer, model.summing_weights(4, 1 / math.sqrt(2), math.pi / 4))
    assert abs(total) == pytest.approx(2 / math.pi * abs(z_h), rel=1e-6)


def test_a_larger_input_network_loses_less():
    strong = abs(model.arm_transfer_impedance(example(z_in=model.parallel_rlc(4000.0, L_IN, C_IN))))
    weak = abs(model.arm_transfer_impedance(example(z_in=model.parallel_rlc(40.0, L_IN, C_IN))))
    assert strong > 2 * weak


def test_switching_coefficients_of_a_quarter_period_pulse():
    a, b = model.switching_coefficients(1, 1, 4)
    assert a == pytest.approx(2 / math.pi * math.sin(math.pi / 4) * math.cos(math.pi / 4))
    assert b == pytest.approx(2 / math.pi * math.sin(math.pi / 4) ** 2)
    assert model.switching_coefficients(0, 3, 4) == (0.5, 0.0)
    assert model.harmonic_weight(-1, 1, 4) == pytest.approx((a - 1j * b) / 2)


# SOURCE NETWORK

def test_source_with_nothing_at_the_switch_node_is_the_paper_network():
    y_lx = model.lumped(g=1 / R_IN, c=C_IN, l=L_IN)
    source = model.Source(y_lx=y_lx, y_x=lambda omega: 1e9, y_sw=lambda omega: 0j)
    omega = 2 * math.pi * 2.01e9
    assert source.impedance(omega) == pytest.approx(model.parallel_rlc(R_IN, L_IN, C_IN)(omega), rel=1e-6)
    assert source.drive(omega, 1e-3) == pytest.approx(1e-3 * model.parallel_rlc(R_IN, L_IN, C_IN)(omega), rel=1e-6)


def test_source_thevenin_of_a_resistive_divider():
    # 1 mA into 100 ohm, 100 ohm in series, 100 ohm at the switch node: 33.3 mV behind 66.7 ohm.
    source = model.Source(y_lx=lambda omega: 0.01, y_x=lambda omega: 0.01, y_sw=lambda omega: 0.01)
    assert source.drive(1.0, 1e-3) == pytest.approx(1e-3 * 100 / 3)
    assert source.impedance(1.0) == pytest.approx(200 / 3)
