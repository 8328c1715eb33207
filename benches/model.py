import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase import bench, measure, model, trim  # noqa: E402

PHASES = 4

# SUPPLY AND BIAS
# Shared by the decks below; the 20 uA reference comes from its own rail, as in the benches' fixture.
SUPPLY = f".include {bench.ROOT / 'benches/reference.spice'}\n" + """vdd vdd 0 {vdd}
vreference reference 0 {vdd}
xreference reference iref reference_current
ven bias_en 0 {vdd}"""
IIP3_OFFSETS = (50e6, 100e6)
POLYNOMIAL_LEVELS_MV = (20, 60, 120)     # tone amplitude at rf_in for the transconductor's polynomial
POLYNOMIAL_PERIODS = 12                  # RF periods a level, the last 8 fitted
GAIN_STOP, GAIN_FIT = 400e-9, 100e-9     # the whole circuit settles within 0.01 dB by 250 ns after en

# RF SIDE
# The transconductor with its bias, the switch bank and the off-core tank, every switch off, then switch 1 on with
# the arms held at vcm. Run 1 gives gm with lx held; runs 2 and 3 drive lx and read the switch node, which gives the
# shunt at lx, the coupling capacitance, the shunt at the switch node and the on-resistance at f_RF.
RF_DECK = """model: RF side at {state}
.include {header}
.include {netlist}
{supply}
xbias vdd 0 iref bias_en ib_gm ib_ota vcm bias
vrf rf_emf 0 dc 0 ac {rf_ac}
rsource rf_emf rf_in {{r_source}}
xgm vdd 0 rf_in lx ib_gm bias_en transconductor
lext lx lx_r 10n
rext lx_r 0 {{2*3.14159265*f_lo/2*10n/q_ext}}
cw_lx lx 0 30f
vlx lx_drive 0 dc 0 ac {lx_ac}
{lx_link}
vphase1 ph1 0 {phase1}
xswitch 0 lx ph1 0 0 0 a1 a2 a3 a4 vcm switch_bank
cw_a1 a1 0 15f
cw_a2 a2 0 15f
cw_a3 a3 0 15f
cw_a4 a4 0 15f
{arms}
.control
set num_threads=1
ac lin 1 {f_rf} {f_rf}
{prints}
.endc
.end
"""
HELD_ARMS = "\n".join(f"va{k} a{k} vcm dc 0" for k in range(1, 5))
COMPLEX = "print real({v}) imag({v})"

# ARMS
# Four copies of the switch bank with every switch off; copy k drives its arm k and holds the others at vcm.
ARM_DECK = """model: arm admittances at f_IF
.include {header}
.include {netlist}
vcm vcm 0 0.55
{copies}
.control
set num_threads=1
ac lin 1 {f_if} {f_if}
{prints}
.endc
.end
"""

# COMBINER AND OTA
# The arms are driven in the wanted sequence at f_IF, at the corner's shipped code, with the OTA in its loop.
COMBINER_DECK = """model: combiner and OTA at f_IF
.include {header}
.include {netlist}
{supply}
vtrim0 trim0 0 {{vdd*{bit0}}}
vtrim1 trim1 0 {{vdd*{bit1}}}
vtrim2 trim2 0 {{vdd*{bit2}}}
xbias vdd 0 iref bias_en ib_gm ib_ota vcm bias
{arms}
cw_a1 a1 0 15f
cw_a2 a2 0 15f
cw_a3 a3 0 15f
cw_a4 a4 0 15f
xdecoder vdd 0 trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim_decoder
xcombiner 0 a1 a2 a3 a4 vcm vg_p vg_n if_p if_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 combiner
cw_vg_p vg_p 0 8f
cw_vg_n vg_n 0 8f
xota vdd 0 vg_p vg_n if_p if_n vcm ib_ota bias_en ota
cw_if_p if_p 0 10f
cw_if_n if_n 0 10f
cload_p if_p 0 {{c_load}}
cload_n if_n 0 {{c_load}}
.control
set num_threads=1
ac lin 1 {f_if} {f_if}
{prints}
.endc
.end
"""

# SWITCH ON-RESISTANCE
# Gate at vdd, channel at vcm, the arm held by a 0 V source; a 10 mV source on a second on switch sets the current.
RON_DECK = """model: switch on-resistance
.include {header}
.include {netlist}
vcm vcm 0 0.55
vgate on 0 {{vdd}}
xdut 0 0 on on 0 0 held driven free3 free4 vcm switch_bank
vhold held vcm 0
vdrive driven vcm 10m
.control
set num_threads=1
op
let r_on = (v(xdut.sw) - v(held)) / i(vhold)
echo "r_on = $&r_on"
.endc
.end
"""

# TRANSCONDUCTOR POLYNOMIAL
# One tone at f_RF into rf_in with lx held at 0 V, stepped through three levels; the fundamental of the output
# current against the level gives g1 and g3.
POLYNOMIAL_DECK = """model: transconductor polynomial
.include {header}
.include {netlist}
{supply}
xbias vdd 0 iref bias_en ib_gm ib_ota vcm bias
brf rf_in 0 v={tone}
xgm vdd 0 rf_in lx ib_gm bias_en transconductor
vlx lx 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(rf_in) i(vlx)
tran 2p {stop} {start} 2p
wrdata polynomial.txt v(rf_in) i(vlx)
.endc
.end
"""

# WHOLE CIRCUIT
GAIN_BODY = """.param t_en=2n
.param f_rf={{f_lo/2+f_if}}
.param emf={{sqrt(8*r_source*1e-3*pwr(10,-40/10))}}
vrf rf_emf 0 dc 0 sin(0 {{emf}} {{f_rf}})
rsource rf_emf rf_in {{r_source}}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(if_p) v(if_n) v(rf_in) v(trim_code)
tran 5p {stop} 0 20p
wrdata gain.txt v(if_p) v(if_n) v(rf_in) v(trim_code)
.endc"""


def complex_values(log, names):
    """{name: complex} from 'print real(x) imag(x)' lines of a one-point AC run."""
    found = {}
    for name in names:
        parts = []
        for part in ("real", "imag"):
            match = re.findall(rf"(?im)^{part}\({re.escape(name)}\)\s*=\s*([-+0-9.eE]+)", log)
            if not match:
                raise bench.SimulationError(f"the run printed no {part} part of {name}")
            parts.append(float(match[-1]))
        found[name] = complex(*parts)
    return found


def prints(names):
    return "\n".join(COMPLEX.format(v=name) for name in names)


# BLOCK RUNS

def rf_side(corner, f_rf):
    """gm from rf_in, and the admittances of the lumped RF network at f_RF (tank included at lx)."""
    common = dict(header=corner.header, netlist=corner.netlist, f_rf=f_rf)
    gm_run = bench.run(corner.folder, "rf_gm", RF_DECK.format(supply=SUPPLY,
        state="gm, lx held", rf_ac=1, lx_ac=0, lx_link="vlink lx lx_drive 0", phase1=0, arms="", **common,
        prints=prints(["v(rf_in)", "i(vlink)"])))
    values = complex_values(gm_run, ["v(rf_in)", "i(vlink)"])
    gm = values["i(vlink)"] / values["v(rf_in)"]

    runs = {}
    for state, phase1, arms in (("off", 0, ""), ("on", "{vdd}", HELD_ARMS)):
        names = ["i(vlink)", "v(xswitch.sw)"] + (["i(va1)"] if arms else [])
        log = bench.run(corner.folder, f"rf_{state}", RF_DECK.format(supply=SUPPLY,
            state=f"lx driven, switch 1 {state}", rf_ac=0, lx_ac=1, lx_link="vlink lx_drive lx 0", phase1=phase1,
            arms=arms, prints=prints(names), **common))
        runs[state] = complex_values(log, names)

    # Current into lx is i(vlink); the switch node reads k when off and v_on when on. The series branch carries
    # (1 - v_sw) y_x in both states, so their difference gives y_x.
    # The shunt at the switch node is taken with every switch off. With switch 1 held on, the node also loses RF
    # current through the channel's coupling to the gate (about 9 mS at tt), a time-invariant picture of a
    # commutated switch that the model's series R_T stands for.
    off, on = runs["off"], runs["on"]
    k, v_on = off["v(xswitch.sw)"], on["v(xswitch.sw)"]
    y_x = (on["i(vlink)"] - off["i(vlink)"]) / (k - v_on)
    y_lx = off["i(vlink)"] - (1 - k) * y_x
    y_sw = y_x * (1 - k) / k
    z_on_rf = v_on / on["i(va1)"]
    return gm, y_lx, y_x, y_sw, z_on_rf


def arm_admittances(corner):
    """R_H and C_H of each arm, switches off, at f_IF (the arm's wiring included)."""
    f_if = corner.number("f_if")
    copies = []
    for copy in range(1, PHASES + 1):
        nets = " ".join(f"c{copy}a{k}" for k in range(1, PHASES + 1))
        copies.append(f"xcopy{copy} 0 0 0 0 0 0 {nets} vcm switch_bank")
        for k in range(1, PHASES + 1):
            copies.append(f"cw{copy}{k} c{copy}a{k} 0 15f")
            copies.append(f"vc{copy}{k} c{copy}a{k} vcm dc 0 ac {1 if k == copy else 0}")
    names = [f"i(vc{k}{k})" for k in range(1, PHASES + 1)]
    log = bench.run(corner.folder, "arms", ARM_DECK.format(header=corner.header, netlist=corner.netlist, f_if=f_if,
                                                             copies="\n".join(copies), prints=prints(names)))
    values = complex_values(log, names)
    omega = 2 * math.pi * f_if
    admittances = [-values[name] for name in names]
    return [1 / y.real for y in admittances], [y.imag / omega for y in admittances]


def combiner(corner, code):
    """Output over U_1 and the mean admittance that the combiner presents to an arm, wanted sequence."""
    f_if = corner.number("f_if")
    arms = "\n".join(f"va{k} a{k} vcm dc 0 ac 1 {90 * (k - 1)}" for k in range(1, PHASES + 1))
    names = ["v(if_p)", "v(if_n)"] + [f"i(va{k})" for k in range(1, PHASES + 1)]
    bits = {f"bit{k}": (code >> k) & 1 for k in range(3)}
    log = bench.run(corner.folder, "combiner", COMBINER_DECK.format(supply=SUPPLY, header=corner.header, netlist=corner.netlist,
                                                                     f_if=f_if, arms=arms, prints=prints(names), **bits))
    values = complex_values(log, names)
    gain = values["v(if_p)"] - values["v(if_n)"]
    loads = [-values[f"i(va{k})"] / cmath.exp(0.5j * math.pi * (k - 1)) for k in range(1, PHASES + 1)]
    return gain, sum(loads) / PHASES


def on_resistance(corner):
    log = bench.run(corner.folder, "on_resistance", RON_DECK.format(header=corner.header, netlist=corner.netlist))
    return bench.value(log, "r_on")


def polynomial(corner, f_rf):
    """g1 and g3 of the transconductor's short-circuit current against the rf_in amplitude, at f_RF."""
    period = 1 / f_rf
    step = POLYNOMIAL_PERIODS * period
    levels = [level * 1e-3 for level in POLYNOMIAL_LEVELS_MV]
    envelope = "+".join(f"{level}*(u(time-{i * step})-u(time-{(i + 1) * step}))" for i, level in enumerate(levels))
    tone = f"({envelope})*sin(2*3.14159265358979*{f_rf}*time)"
    bench.run(corner.folder, "polynomial", POLYNOMIAL_DECK.format(supply=SUPPLY, header=corner.header, netlist=corner.netlist,
                                                                   tone=tone, stop=len(levels) * step, start=0))
    wave = measure.read_table(corner.folder / "polynomial.txt", ["time", "v(rf_in)", "i(vlx)"])
    ratios = []
    for i, level in enumerate(levels):
        stop = (i + 1) * step
        start = stop - 8 * period
        voltage, phase_v = measure.sine_fit(wave["time"], wave["v(rf_in)"], f_rf, start, stop)
        current, phase_i = measure.sine_fit(wave["time"], wave["i(vlx)"], f_rf, start, stop)
        ratios.append((voltage, current / voltage * cmath.exp(1j * (phase_i - phase_v))))
    return fit_cubic(ratios)


def fit_cubic(ratios):
    """g1 and g3 from (amplitude, fundamental current over amplitude) pairs: I1/A = g1 + 3/4 g3 A^2."""
    if len(ratios) < 2:
        raise measure.MeasureError("a cubic fit needs two levels or more")
    amplitude = np.array([a for a, _ in ratios])
    ratio = np.array([r for _, r in ratios])
    basis = np.vstack([np.ones_like(amplitude), 0.75 * amplitude ** 2]).T
    solution, *_ = np.linalg.lstsq(basis.astype(complex), ratio, rcond=None)
    return complex(solution[0]), complex(solution[1])


# TRANSISTORS

def transistor_gain(corner):
    """IF over rf_in (dB) of the whole circuit from en, fitted over its last IF period."""
    body = GAIN_BODY.format(stop=f"{GAIN_STOP * 1e9:g}n")
    bench.run(corner.folder, "gain", bench.whole_circuit(corner, "model: transistor gain", body))
    wave = measure.read_table(corner.folder / "gain.txt", ["time", "v(if_p)", "v(if_n)", "v(rf_in)", "v(trim_code)"])
    trim.check_shipped(wave["v(trim_code)"], corner.name)
    f_if = corner.number("f_if")
    f_rf = corner.number("f_lo") / 2 + f_if
    start, stop = GAIN_STOP - GAIN_FIT, GAIN_STOP
    return measure.window_gain_db(wave["time"], wave["v(if_p)"] - wave["v(if_n)"], wave["v(rf_in)"], f_if, f_rf,
                                  start, stop)


# MODEL

def build(corner, gm, y_lx, y_x, y_sw, r_on, r_h, c_h, load):
    """The mixer at the corner, and the drive of equation 7 for 1 V at rf_in."""
    f_lo, f_if = corner.number("f_lo") / 2, corner.number("f_if")
    omega_rf, omega_if = 2 * math.pi * (f_lo + f_if), 2 * math.pi * f_if
    l_ext = 10e-9
    r_ext = 2 * math.pi * f_lo * l_ext / corner.number("q_ext")
    tank = 1 / (r_ext + 1j * omega_rf * l_ext)
    shunt = y_lx - tank
    source = model.Source(
        y_lx=model.lumped(g=shunt.real, c=shunt.imag / omega_rf, l=l_ext, r_series=r_ext),
        y_x=model.lumped(g=y_x.real, c=y_x.imag / omega_rf),
        y_sw=model.lumped(g=y_sw.real, c=y_sw.imag / omega_rf))
    arm = 1 / r_h + 1j * omega_if * c_h + load
    mixer = model.Mixer(phases=PHASES, omega_lo=2 * math.pi * f_lo, omega_in=omega_rf, r_h=1 / arm.real,
                        c_h=arm.imag / omega_if, r_t=r_on, z_in=source.impedance)
    return mixer, source.drive(omega_rf, gm), source, shunt


def main():
    corner = bench.Corner()
    f_lo, f_if = corner.number("f_lo"), corner.number("f_if")
    f_rf = f_lo / 2 + f_if
    code = trim.shipped_code(corner.name)

    # BLOCKS
    gm, y_lx, y_x, y_sw, z_on_rf = rf_side(corner, f_rf)
    r_on = on_resistance(corner)
    r_arms, c_arms = arm_admittances(corner)
    combined, load = combiner(corner, code)
    r_h, c_h = sum(r_arms) / PHASES, sum(c_arms) / PHASES
    mixer, drive, source, shunt = build(corner, gm, y_lx, y_x, y_sw, r_on, r_h, c_h, load)

    # MODEL GAIN
    arm = model.arm_transfer(mixer, drive)
    output = arm * combined
    gain_model = 20 * math.log10(abs(output))

    # OUT-OF-BAND INTERCEPT
    # The tones and their product are referred to the source EMF through the transconductor's input divider, which
    # is the only filter ahead of its nonlinearity in this model.
    g1, g3 = polynomial(corner, f_rf)
    intercept = model.cubic_intercept_amplitude(g1, g3)
    r_source = corner.number("r_source")
    oob_iip3 = measure.available_power_dbm(intercept * pin_to_emf(corner, f_rf, (f_rf + IIP3_OFFSETS[0], f_rf + IIP3_OFFSETS[1])), r_source)

    # TRANSISTORS
    gain_transistors = transistor_gain(corner)

    omega_rf = 2 * math.pi * f_rf
    print(f"trim_code = {code}")
    print(f"gm_ms = {abs(gm) * 1e3:.3f}")
    print(f"g_lx_us = {shunt.real * 1e6:.2f}")
    print(f"c_lx_pf = {shunt.imag / omega_rf * 1e12:.4f}")
    print(f"c_x_pf = {y_x.imag / omega_rf * 1e12:.4f}")
    print(f"c_sw_pf = {y_sw.imag / omega_rf * 1e12:.4f}")
    print(f"r_on_ohm = {r_on:.3f}")
    print(f"r_on_rf_ohm = {abs(z_on_rf):.3f}")
    print(f"tau_switch_ps = {r_on * y_sw.imag / omega_rf * 1e12:.3f}")
    print(f"r_h_ohm = {r_h:.2f}")
    print(f"c_h_pf = {c_h * 1e12:.4f}")
    print(f"arm_spread_pct = {max(measure.spread(r_arms), measure.spread(c_arms)) * 100:.4f}")
    print(f"arm_load_r_ohm = {mixer.r_h:.2f}")
    print(f"arm_load_c_pf = {mixer.c_h * 1e12:.4f}")
    print(f"combiner_gain_db = {20 * math.log10(abs(combined)):.4f}")
    print(f"source_ohm = {abs(source.impedance(omega_rf)):.3f}")
    print(f"gain_db = {gain_model:.4f}")
    print(f"transistor_gain_db = {gain_transistors:.4f}")
    print(f"gain_error_db = {abs(gain_model - gain_transistors):.4f}")
    print(f"g3_over_g1_per_v2 = {abs(g3 / g1):.4f}")
    print(f"oob_iip3_dbm = {oob_iip3:.3f}")


def pin_to_emf(corner, f_rf, tones):
    """EMF amplitude that gives 1 V of in-band intercept at rf_in, with the two tones at their own divider ratios."""
    names = ["v(rf_in)"]
    ratios = []
    for frequency in (f_rf,) + tuple(tones):
        log = bench.run(corner.folder, f"divider_{int(frequency / 1e6)}", RF_DECK.format(supply=SUPPLY,
            state=f"input divider at {frequency:g} Hz", rf_ac=1, lx_ac=0, lx_link="vlink lx lx_drive 0", phase1=0,
            arms="", header=corner.header, netlist=corner.netlist, f_rf=frequency, prints=prints(names)))
        ratios.append(abs(complex_values(log, names)["v(rf_in)"]))
    inband, first, second = ratios
    # IM3 at the pin is 3/4 |g3| (a1 E)^2 (a2 E); referred in band it is that over g1 a0. Equal to E at the intercept.
    return math.sqrt(inband / (first ** 2 * second))


if __name__ == "__main__":
    bench.main(main, "model")
