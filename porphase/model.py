"""Transfer impedance of a current-driven N-path passive mixer fed through an input network, after the closed-form
harmonic-transfer solution of "Analysis of a Current-Driven Passive Frequency Mixer Taking into Account the
Resonant Circuit of the Input Impedance" (Tran and Korotkov), sections II and III and the appendix.

Frequencies are angular. The input current is one tone at omega_in, and the IF is omega_in - omega_lo. Components
of the switched current lie at omega_in + r N omega_lo, indexed by r.
"""

import cmath
import math
from dataclasses import dataclass, field
from typing import Callable

import numpy as np


def _open(omega):
    return 0j


@dataclass
class Mixer:
    """The mixer of the paper's figure 1: input network, coupling capacitor, switches and N parallel R_H C_H arms."""

    phases: int                          # N
    omega_lo: float
    omega_in: float
    r_h: float
    c_h: float
    r_t: float                           # switch on-resistance
    z_in: Callable[[float], complex]     # input network, parallel to the driving current source
    z_c: Callable[[float], complex] = field(default=_open)  # coupling capacitor in series with the switches
    terms: int = 4000                    # r runs over -terms .. terms in the sums of the closed form

    @property
    def omega_if(self):
        return self.omega_in - self.omega_lo


# SWITCHING FUNCTION (SECTION II A)

def switching_coefficients(n, k, phases):
    """a_(n,k) and b_(n,k) of the k-th switch's normalised drive, n >= 0."""
    if n == 0:
        return 2 / phases, 0.0
    scale = 2 / (n * math.pi) * math.sin(n * math.pi / phases)
    angle = n * (2 * k - 1) * math.pi / phases
    return scale * math.cos(angle), scale * math.sin(angle)


def harmonic_weight(n, k, phases):
    """(a_(|n|,k) + j sign(n) b_(|n|,k)) / 2, the weight of the shift by n omega_lo in equation 2."""
    a, b = switching_coefficients(abs(n), k, phases)
    return (a + 1j * np.sign(n) * b) / 2


def sinc_weight(m, phases):
    """A_m = sinc(m pi / N) / N."""
    return (1.0 if m == 0 else math.sin(m * math.pi / phases) / (m * math.pi / phases)) / phases


# ARM, AMPLITUDES AT ONE FREQUENCY (SECTION II A TO C)

def arm_impedance(mixer, omega):
    """Z_H, the parallel R_H C_H load of one arm."""
    return mixer.r_h / (1 + 1j * omega * mixer.r_h * mixer.c_h)


def arm_current(mixer, k, q, switched):
    """Equation 2: I_k at omega_in + q omega_lo from the switched current {r: I_in1(omega_in + r N omega_lo)}."""
    total = 0j
    for r, current in switched.items():
        total += harmonic_weight(r * mixer.phases - q, k, mixer.phases) * current
    return total


def arm_voltage(mixer, k, q, switched):
    """Equations 3 and 4: U_k at omega_in + q omega_lo."""
    return arm_impedance(mixer, mixer.omega_in + q * mixer.omega_lo) * arm_current(mixer, k, q, switched)


def q_sum(mixer, p, omega, terms=2000):
    """Q(p, omega) of equation 6 by its defining sum over m, truncated at |m| <= terms."""
    n = mixer.phases
    total = 0j
    for m in range(-terms, terms + 1):
        total += sinc_weight(m, n) * sinc_weight(p * n - m, n) * arm_impedance(mixer, omega + m * mixer.omega_lo)
    return n * cmath.exp(-1j * p * math.pi) * total


def input_voltage(mixer, r, switched):
    """Equation 6: U_in at omega_in + r N omega_lo, with Q from its closed form."""
    omega = mixer.omega_in + r * mixer.phases * mixer.omega_lo
    total = (mixer.r_t + mixer.z_c(omega)) * switched.get(r, 0j)
    for s, current in switched.items():
        total += q_closed(mixer, s - r, r) * current
    return total


# CLOSED FORM (APPENDIX)

def b_factor(mixer):
    """b = (1 + j omega_in R_H C_H) / (j omega_lo R_H C_H)."""
    tau = mixer.r_h * mixer.c_h
    return (1 + 1j * mixer.omega_in * tau) / (1j * mixer.omega_lo * tau)


def c_factor(mixer):
    """c = j N sin(b (pi - pi/N)) sin(b pi / N) / (pi omega_lo C_H sin(b pi))."""
    n, b = mixer.phases, b_factor(mixer)
    return (1j * n * cmath.sin(b * (math.pi - math.pi / n)) * cmath.sin(b * math.pi / n)
            / (math.pi * mixer.omega_lo * mixer.c_h * cmath.sin(b * math.pi)))


def q_closed(mixer, p, r):
    """Q(p, omega_in + r N omega_lo) in closed form: c / ((b + rN)(b + rN + pN)), plus Z_H on the diagonal."""
    n, b, c = mixer.phases, b_factor(mixer), c_factor(mixer)
    value = c / ((b + r * n) * (b + r * n + p * n))
    if p == 0:
        value += arm_impedance(mixer, mixer.omega_in + r * n * mixer.omega_lo)
    return value


def z1(mixer, omega):
    """Z_1 = Z_in + R_T + Z_C."""
    return mixer.z_in(omega) + mixer.r_t + mixer.z_c(omega)


def z2(mixer, omega):
    """Z_2 = Z_1 + Z_H."""
    return z1(mixer, omega) + arm_impedance(mixer, omega)


def _rows(mixer, terms=None):
    terms = mixer.terms if terms is None else terms
    r = np.arange(-terms, terms + 1)
    omega = mixer.omega_in + r * mixer.phases * mixer.omega_lo
    return r, np.array([z2(mixer, w) for w in omega])


def g_factor(mixer):
    """g = sum over l of c / ((b + lN)^2 Z_2(omega_in + l N omega_lo))."""
    r, impedance = _rows(mixer)
    b, c = b_factor(mixer), c_factor(mixer)
    return complex(np.sum(c / ((b + r * mixer.phases) ** 2 * impedance)))


# SYSTEM FOR THE INPUT CURRENT (SECTION II D)

def system(mixer, terms):
    """Equation 8 truncated at |r| <= terms: the matrix A and the index r of each row and column."""
    r = np.arange(-terms, terms + 1)
    size = r.size
    matrix = np.zeros((size, size), complex)
    for i in range(size):
        omega = mixer.omega_in + r[i] * mixer.phases * mixer.omega_lo
        matrix[i, i] = z1(mixer, omega)
        for j in range(size):
            matrix[i, j] += q_closed(mixer, r[j] - r[i], r[i])
    return matrix, r


def switched_current(mixer, r, drive=1.0):
    """I_in1(omega_in + r N omega_lo) from the appendix, for drive = Z_in(omega_in) I_in(omega_in)."""
    n, b, c, g = mixer.phases, b_factor(mixer), c_factor(mixer), g_factor(mixer)
    share = (1.0 if r == 0 else 0.0) - c / (b * (b + r * n) * (1 + g) * z2(mixer, mixer.omega_in + r * n * mixer.omega_lo))
    return drive / z2(mixer, mixer.omega_in) * share


# TRANSFER IMPEDANCE (SECTIONS II E AND III)

def arm_transfer(mixer, drive=1.0):
    """Equation 9: U_1 at the IF for drive = Z_in(omega_in) I_in(omega_in)."""
    n, b, c, g = mixer.phases, b_factor(mixer), c_factor(mixer), g_factor(mixer)
    r, impedance = _rows(mixer)
    correction = np.sum(c / (impedance * b * (1 + g) * (r * n + 1) * (r * n + b)))
    return (math.sin(math.pi / n) * cmath.exp(1j * math.pi / n) * drive * arm_impedance(mixer, mixer.omega_if)
            / (math.pi * z2(mixer, mixer.omega_in)) * (1 - correction))


def arm_transfer_impedance(mixer):
    """Equation 9: Z = U_1(omega_if) / I_in(omega_in)."""
    return arm_transfer(mixer, mixer.z_in(mixer.omega_in))


def arm_voltages(mixer, first_arm):
    """Section III: U_k at the IF is U_1 turned by 2 pi (k - 1) / N, k = 1 .. N."""
    n = mixer.phases
    return [first_arm * cmath.exp(2j * math.pi * (k - 1) / n) for k in range(1, n + 1)]


def summing_weights(phases, gain, phase_0):
    """The harmonic-combining network of section III: arm k enters the sum with K_B exp(j (phi_0 - 2 pi k / N))."""
    return [gain * cmath.exp(1j * (phase_0 - 2 * math.pi * k / phases)) for k in range(1, phases + 1)]


def combined_output(arm_voltages_if, weights):
    """Equation 10: the sum of the weighted arm voltages."""
    if len(arm_voltages_if) != len(weights):
        raise ValueError("one weight for each arm")
    return sum(u * w for u, w in zip(arm_voltages_if, weights))


def transfer_impedance(mixer, weights):
    """Equation 11: Z_mix = U_out(omega_if) / I_in(omega_in) through the combining network."""
    return combined_output(arm_voltages(mixer, arm_transfer_impedance(mixer)), weights)


def polyphase_weights(omega, r1, c1):
    """Weights of the first-order RC polyphase stage into an ideal differential summer.

    Node o_k takes R1 from arm k and C1 from arm k-1 and is unloaded; the output is o_1 - o_3 (N = 4).
    """
    s = 1j * omega * r1 * c1
    low, high = 1 / (1 + s), s / (1 + s)
    node = {k: {k: low, (k - 2) % 4 + 1: high} for k in range(1, 5)}
    weights = [0j] * 4
    for k, sign in ((1, 1), (3, -1)):
        for arm, weight in node[k].items():
            weights[arm - 1] += sign * weight
    return weights


# INPUT NETWORKS

def parallel_rlc(r, l, c):
    """Z_in of the paper's parallel R_in L_in C_in."""
    return lambda omega: 1 / (1 / r + 1j * omega * c + 1 / (1j * omega * l))


@dataclass
class Source:
    """The RF side as built: a current source into lx, loaded there by y_lx (transconductor output, tank, wiring
    and plate capacitance), then the coupling capacitance (admittance y_x) to the switch node, which carries y_sw.

    The shunt at the switch node has no place in the paper's figure 1, so the network is folded into its Thevenin
    equivalent seen by the switches: that impedance stands for Z_in, Z_C is zero, and the open-circuit voltage is
    the drive Z_in I_in of equation 7.
    """

    y_lx: Callable[[float], complex]
    y_x: Callable[[float], complex]
    y_sw: Callable[[float], complex]

    def impedance(self, omega):
        series = 1 / self.y_lx(omega) + 1 / self.y_x(omega)
        return 1 / (1 / series + self.y_sw(omega))

    def drive(self, omega, current):
        series = 1 / self.y_lx(omega) + 1 / self.y_x(omega)
        return current / self.y_lx(omega) / (1 + series * self.y_sw(omega))


def lumped(g=0.0, c=0.0, l=None, r_series=0.0):
    """Admittance g + j omega c, with an optional series r_series + j omega l branch beside it."""
    def admittance(omega):
        value = g + 1j * omega * c
        if l is not None:
            value += 1 / (r_series + 1j * omega * l)
        return value
    return admittance


# BASEBAND PATH
# The combiner from its element values and the OTA as a four-terminal admittance, one frequency at a time. Node
# order: o1 o2 o3 o4 vg_p vg_n out_p out_n. The arms are voltages, or nodes of admittance y_arm driven by currents.

@dataclass
class Baseband:
    r1: float
    c1: float
    r_s: float
    r_f: float
    c_f: float
    ota: Callable[[float], np.ndarray]   # 4 x 4 admittance at in_p in_n out_p out_n, current into the OTA
    c_in: float = 0.0                    # wiring at each summing node
    c_out: float = 0.0                   # load and wiring at each output

    def solve(self, omega, arms, error=0j, y_arm=None):
        """Node voltages for arm voltages (or arm currents into nodes of admittance y_arm) and an error-voltage
        source in series with the OTA's differential input, split as +error/2 at in_p and -error/2 at in_n.

        Returns (arm voltages, o1..o4, vg_p, vg_n, out_p, out_n)."""
        arms = np.asarray(arms, complex)
        driven = y_arm is None
        size = 8 if driven else 12
        matrix = np.zeros((size, size), complex)
        rhs = np.zeros(size, complex)
        g1, y1, g_s = 1 / self.r1, 1j * omega * self.c1, 1 / self.r_s
        y_f = 1 / self.r_f + 1j * omega * self.c_f
        o = lambda k: k                          # noqa: E731
        vg_p, vg_n, out_p, out_n = 4, 5, 6, 7
        arm = lambda k: None if driven else 8 + k  # noqa: E731

        def stamp(a, b, y):
            """Admittance y between unknowns a and b; None is a known voltage, handled by the caller."""
            for p, q in ((a, b), (b, a)):
                if p is not None:
                    matrix[p, p] += y
                    if q is not None:
                        matrix[p, q] -= y

        for k in range(4):
            previous = (k - 1) % 4
            stamp(o(k), arm(k), g1)
            stamp(o(k), arm(previous), y1)
            if driven:
                rhs[o(k)] += g1 * arms[k] + y1 * arms[previous]
            target = {0: vg_p, 2: vg_n}.get(k)
            stamp(o(k), target, g_s)
        if not driven:
            for k in range(4):
                matrix[arm(k), arm(k)] += y_arm
                rhs[arm(k)] += arms[k]
        stamp(vg_p, out_n, y_f)
        stamp(vg_n, out_p, y_f)
        for node, c in ((vg_p, self.c_in), (vg_n, self.c_in), (out_p, self.c_out), (out_n, self.c_out)):
            matrix[node, node] += 1j * omega * c
        terminals = [vg_p, vg_n, out_p, out_n]
        offset = np.array([error / 2, -error / 2, 0, 0])
        y_ota = self.ota(omega)
        for i, row in enumerate(terminals):
            for j, column in enumerate(terminals):
                matrix[row, column] += y_ota[i, j]
            rhs[row] -= y_ota[i] @ offset
        solution = np.linalg.solve(matrix, rhs)
        voltages = arms if driven else solution[8:]
        return voltages, solution[:8]

    def output(self, omega, arms, **options):
        _, nodes = self.solve(omega, arms, **options)
        return nodes[6] - nodes[7]

    def error_voltage(self, omega, arms, **options):
        """Differential voltage at the OTA's input terminals."""
        error = options.get("error", 0j)
        _, nodes = self.solve(omega, arms, **options)
        return nodes[4] - nodes[5] + error

    def arm_load(self, omega, arms):
        """Mean admittance that the combiner presents to an arm for the given arm voltages."""
        voltages, nodes = self.solve(omega, arms)
        loads = []
        for k in range(4):
            following = (k + 1) % 4
            current = (voltages[k] - nodes[k]) / self.r1 + 1j * omega * self.c1 * (voltages[k] - nodes[following])
            loads.append(current / voltages[k])
        return sum(loads) / 4


def wanted_sequence(first_arm, phases=4):
    """Arm voltages of the wanted sideband: arm k turned by 2 pi (k - 1) / N from arm 1."""
    return [first_arm * cmath.exp(2j * math.pi * k / phases) for k in range(phases)]


def open_loop_gain(admittance, omega, c_out):
    """Differential output over differential input of a four-terminal OTA loaded by c_out on each output."""
    outputs = admittance[2:, 2:] + 1j * omega * c_out * np.eye(2)
    driven = admittance[2:, :2] @ np.array([0.5, -0.5])
    v_out = np.linalg.solve(outputs, -driven)
    return v_out[0] - v_out[1]
