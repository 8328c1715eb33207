import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from porphase import bench, measure, model

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model as model_bench  # noqa: E402

OMEGA_IF = 2 * math.pi * 10e6
R1, R_S, R_F = 3.35e3, 660.0, 5.33e3
C1 = 1 / (OMEGA_IF * R1)


def ideal_ota(transconductance=1e4, output=1e-3):
    """Four-terminal admittance of a transconductor that drives out_p up for in_p above in_n."""
    return lambda omega: np.array([[0, 0, 0, 0], [0, 0, 0, 0],
                                   [-transconductance, transconductance, output, 0],
                                   [transconductance, -transconductance, 0, output]], complex)


def network(c_f=0.0, ota=None):
    return model.Baseband(r1=R1, c1=C1, r_s=R_S, r_f=R_F, c_f=c_f, ota=ota or ideal_ota())


# BASEBAND NETWORK

def test_wanted_sideband_gain_of_the_ideal_summer():
    # Each node shows 2 a / (1 + j) behind R1 / (1 + j), so the output is 2 sqrt 2 R_F / |R_S + R1 / (1 + j)|.
    gain = abs(network().output(OMEGA_IF, model.wanted_sequence(1.0)))
    assert gain == pytest.approx(2 * math.sqrt(2) * R_F / abs(R_S + R1 / (1 + 1j)), rel=1e-3)


def test_image_cancels_and_sequence_matters():
    image = [cmath.exp(-2j * math.pi * k / 4) for k in range(4)]
    assert abs(network().output(OMEGA_IF, image)) < 1e-3 * abs(network().output(OMEGA_IF, model.wanted_sequence(1.0)))


def test_feedback_capacitor_is_a_pole_on_r_f():
    c_f = 1 / (2 * math.pi * 20e6 * R_F)
    ratio = network(c_f).output(OMEGA_IF, model.wanted_sequence(1.0)) / network().output(OMEGA_IF, model.wanted_sequence(1.0))
    assert abs(ratio) == pytest.approx(1 / abs(1 + 0.5j), rel=1e-3)


def test_error_voltage_is_output_over_open_loop_gain():
    # Each output takes 0.1 S times the differential input into 1 mS, an open-loop gain of 200 output to output.
    finite = network(ota=ideal_ota(0.1, 1e-3))
    arms = model.wanted_sequence(1.0)
    out = finite.output(OMEGA_IF, arms)
    assert model.open_loop_gain(ideal_ota(0.1, 1e-3)(OMEGA_IF), OMEGA_IF, 0.0) == pytest.approx(200)
    _, nodes = finite.solve(OMEGA_IF, arms)
    vg_p, vg_n, out_p = nodes[4], nodes[5], nodes[6]
    # Each output takes G e into its own conductance and R_F back to the far summing node.
    assert 0.1 * (vg_p - vg_n) == pytest.approx(1e-3 * out_p + (out_p - vg_n) / R_F, rel=1e-9)
    assert finite.error_voltage(OMEGA_IF, arms) == pytest.approx(vg_p - vg_n)
    assert abs(finite.error_voltage(OMEGA_IF, arms)) > abs(out) / 200


def test_input_referred_source_sees_the_noise_gain():
    # With the arms held, an error source at the pair reaches the output through 1 + R_F / (R_S + R1 || C1 path).
    node = 1 / (1 / R1 + 1j * OMEGA_IF * C1)
    expected = abs(1 + R_F / (R_S + node))
    assert abs(network().output(OMEGA_IF, [0j] * 4, error=1.0)) == pytest.approx(expected, rel=1e-3)


def test_arm_load_of_r1_and_c1():
    # With the OTA removed the nodes float on R_S: each arm drives R1 and C1 in series with R_S to a held node.
    load = network().arm_load(OMEGA_IF, model.wanted_sequence(1.0))
    assert load.real > 0 and load.imag > 0
    assert 1 / abs(load) < R1


# MEASUREMENT CODE OF THE MODEL BENCH

AC_LOG = """Circuit: model
real(v(rf_in)) = 9.500000e-01
imag(v(rf_in)) = -1.000000e-01
real(i(vlink)) = 5.000000e-02
imag(i(vlink)) = 2.000000e-03
"""


def test_complex_values_read_both_parts():
    values = model_bench.complex_values(AC_LOG, ["v(rf_in)", "i(vlink)"])
    assert values["v(rf_in)"] == complex(0.95, -0.1)
    assert values["i(vlink)"] == complex(0.05, 0.002)


def test_complex_values_refuse_a_missing_or_garbled_part():
    with pytest.raises(bench.SimulationError):
        model_bench.complex_values(AC_LOG.replace("imag(i(vlink))", "imag(i(other))"), ["i(vlink)"])
    with pytest.raises(bench.SimulationError):
        model_bench.complex_values(AC_LOG.replace("5.000000e-02", "nan"), ["i(vlink)"])


def test_fit_cubic_recovers_a_known_polynomial():
    g1, g3 = 0.05 + 0.001j, -0.08
    ratios = [(a, g1 + 0.75 * g3 * a ** 2) for a in (0.02, 0.06, 0.12)]
    fitted = model_bench.fit_cubic(ratios)
    assert fitted[0] == pytest.approx(g1, rel=1e-9)
    assert fitted[1] == pytest.approx(g3, rel=1e-9)
    # Twice the cubic term reads twice as large, and one level is not enough.
    assert model_bench.fit_cubic([(a, g1 + 1.5 * g3 * a ** 2) for a in (0.02, 0.06)])[1] == pytest.approx(2 * g3)
    with pytest.raises(measure.MeasureError):
        model_bench.fit_cubic([(0.02, g1)])


def test_level_ratios_of_a_known_admittance():
    frequency = 910e6
    period = 1 / frequency
    step = 12 * period
    time = np.arange(0, 3 * step + period, period / 200)
    amplitude = np.where(time < step, 0.02, np.where(time < 2 * step, 0.06, 0.12))
    voltage = amplitude * np.sin(2 * math.pi * frequency * time)
    current = 0.05 * amplitude * np.sin(2 * math.pi * frequency * time + 0.3)
    ratios = model_bench.level_ratios({"time": time, "v": voltage, "i": current}, "v", "i", frequency, step, 3)
    for (level, ratio), expected in zip(ratios, (0.02, 0.06, 0.12)):
        assert level == pytest.approx(expected, rel=1e-3)
        assert ratio == pytest.approx(0.05 * cmath.exp(0.3j), rel=1e-3)


def test_rf_network_from_three_known_lumped_runs():
    # lx driven with 1 V: a known y_lx, a series y_x into the switch node with y_sw, and switch 1 on into 20 ohm.
    y_lx, y_x, y_sw, r_on = 0.006 + 0.004j, 0.029j, 0.0028j, 20.0
    k = y_x / (y_x + y_sw)
    off = {"i(vlink)": y_lx + y_x * (1 - k), "v(xswitch.sw)": k}
    y_on = y_sw + 1 / r_on
    v_on = y_x / (y_x + y_on)
    on = {"i(vlink)": y_lx + y_x * (1 - v_on), "v(xswitch.sw)": v_on, "i(va1)": v_on / r_on}
    found = model_bench.rf_network(off, on)
    assert found[0] == pytest.approx(y_lx)
    assert found[1] == pytest.approx(y_x)
    assert found[2] == pytest.approx(y_sw)
    assert abs(found[3]) == pytest.approx(r_on)
    # Swapped states, or a run without the arm current, must not pass.
    with pytest.raises(measure.MeasureError):
        model_bench.rf_network(on, off)
    with pytest.raises(measure.MeasureError):
        model_bench.rf_network(off, off)


def test_open_loop_gain_picks_the_differential_output():
    assert model.open_loop_gain(ideal_ota(0.2, 1e-3)(OMEGA_IF), OMEGA_IF, 0.0) == pytest.approx(400)
    assert model.open_loop_gain(ideal_ota(-0.2, 1e-3)(OMEGA_IF), OMEGA_IF, 0.0) == pytest.approx(-400)
    assert abs(model.open_loop_gain(ideal_ota(0.2, 1e-3)(OMEGA_IF), OMEGA_IF, 1e-12)) < 400


# TWO-TONE FIGURES OF THE WHOLE-CIRCUIT RUN

def two_tone_wave(im3_low, im3_high, wanted_gain=10.0, alias=0.0):
    """A record with the bench's windows: IM3 and beats at each blocker level, then the wanted tone."""
    f_if = 10e6
    step, wanted, stop, levels, window = model_bench.windows(f_if)
    generator = np.random.default_rng(5)
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(5e-12, 20e-12, size=int(stop / 12e-12) + 2000))])
    time = time[time <= stop + 1e-9]
    emf = measure.emf_for_dbm(model_bench.WANTED_DBM, 50)
    out = np.where(time < step, im3_low, np.where(time < wanted, im3_high, 0.0)) * np.cos(2 * math.pi * f_if * time)
    out += np.where(time < wanted, 0.2, 0.0) * np.cos(2 * math.pi * 60e6 * time)
    out += np.where(time >= wanted, wanted_gain * emf, 0.0) * np.sin(2 * math.pi * f_if * time + 0.4)
    out += alias * np.cos(2 * math.pi * 1910e6 * time)
    error = np.where(time < wanted, 0.01, 0.0) * np.cos(2 * math.pi * 60e6 * time)
    pin = emf * np.sin(2 * math.pi * 910e6 * time)
    wave = {"time": time, "v(if_p)": out / 2, "v(if_n)": -out / 2, "v(rf_in)": pin, "v(xtop.vg_p)": error / 2,
            "v(xtop.vg_n)": -error / 2}
    return wave, levels, window


def test_two_tone_figures_of_a_cubic_product():
    # IM3 rising 18 dB for the 6 dB step is third order; the intercept follows from the lower level.
    wave, levels, window = two_tone_wave(1e-4, 1e-4 * 10 ** (18 / 20))
    figures = model_bench.two_tone_figures(wave, 1.8e9, 10e6, 50, levels, window)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["wanted_gain_emf_db"] == pytest.approx(20.0, abs=0.01)
    tone = measure.emf_for_dbm(model_bench.BLOCKER_LEVELS_DBM[0], 50)
    expected = measure.available_power_dbm(tone * math.sqrt(tone * 10 / 1e-4), 50)
    assert figures["oob_iip3_transistors_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["ota_error_60_level1_mv"] == pytest.approx(10.0, rel=1e-3)


def test_two_tone_figures_ignore_the_mixed_blocker_term():
    wave, levels, window = two_tone_wave(1e-4, 8e-4, alias=1e-3)
    clean = model_bench.two_tone_figures(*two_tone_wave(1e-4, 8e-4)[:1], 1.8e9, 10e6, 50, levels, window)
    figures = model_bench.two_tone_figures(wave, 1.8e9, 10e6, 50, levels, window)
    assert figures["im3_level1_mv"] == pytest.approx(clean["im3_level1_mv"], rel=0.01)


def test_two_tone_figures_see_a_swapped_level_order():
    # A product that falls at the higher level reads as a negative slope, which the slope row refuses.
    wave, levels, window = two_tone_wave(8e-4, 1e-4)
    assert model_bench.two_tone_figures(wave, 1.8e9, 10e6, 50, levels, window)["im3_slope"] == pytest.approx(-3.01, abs=0.01)


def test_two_tone_figures_refuse_a_short_record():
    wave, levels, window = two_tone_wave(1e-4, 8e-4)
    keep = wave["time"] < window[0]
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(measure.MeasureError):
        model_bench.two_tone_figures(short, 1.8e9, 10e6, 50, levels, window)
