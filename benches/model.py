import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase import bench, intercept, measure, model, trim  # noqa: E402

PHASES = 4

# SUPPLY AND BIAS
# Shared by the decks below; the 20 uA reference comes from its own rail, as in the benches' fixture.
SUPPLY = f".include {bench.ROOT / 'benches/reference.spice'}\n" + """vdd vdd 0 {vdd}
vreference reference 0 {vdd}
xreference reference iref reference_current
ven bias_en 0 {vdd}"""
POLYNOMIAL_LEVELS_MV = (20, 60, 120)     # tone amplitude at rf_in for the transconductor's polynomial
OUTPUT_LEVELS_MV = (50, 150, 300)        # tone amplitude at lx for its output-side polynomial
POLYNOMIAL_PERIODS = 12                  # RF periods a level, the last 8 fitted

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
# The combiner at the shipped code and the OTA in its loop, with the top cell's wire loads; each deck adds its arms.
BASEBAND = """{supply}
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
"""

# The arms are driven in the wanted sequence at f_IF.
COMBINER_DECK = """model: combiner and OTA at f_IF
.include {header}
.include {netlist}
""" + BASEBAND + """.control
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

# BASEBAND ELEMENTS
# Each element of the baseband path alone at the corner, from the cells' own device lines: R1 of one string at the
# shipped code with its select on, the C1 units of one node, R_S, R_F and C_F. Each is driven from vcm at f_IF.
ELEMENT_DECK = """model: baseband elements at f_IF
.include {header}
.include {netlist}
{string}
vdd vdd 0 {{vdd}}
vcm vcm 0 0.55
{selects}
{elements}
.control
set num_threads=1
ac lin 1 {f_if} {f_if}
{prints}
.endc
.end
"""

# OTA ADMITTANCE
# The OTA without C_F, held at its working point by inductors from each output to the opposite input (closed at DC,
# open at the signal frequencies). Each terminal reaches an AC source through 1 F; one source at a time is 1 V.
OTA_DECK = """model: OTA admittance
.include {header}
.include {netlist}
{ota}
{supply}
xbias vdd 0 iref bias_en ib_gm ib_ota vcm bias
xota vdd 0 in_p in_n out_p out_n vcm ib_ota bias_en ota_without_feedback
lhold_p out_n in_p 1
lhold_n out_p in_n 1
{terminals}
.control
set num_threads=1
{runs}
.endc
.end
"""
OTA_TERMINALS = ("in_p", "in_n", "out_p", "out_n")

# OTA CUBIC TERM
# The combiner and the OTA at the shipped code, the arms driven at the two beats by the model's arm voltages at the
# lower blocker level. The IM3 at f_IF over the error voltages at the beats gives the OTA's own cubic term.
CUBIC_DECK = """model: OTA cubic term at the beats
.include {header}
.include {netlist}
""" + BASEBAND + """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(if_p) v(if_n) v(vg_p) v(vg_n)
tran 20p {stop} 0 20p
wrdata cubic.txt v(if_p) v(if_n) v(vg_p) v(vg_n)
.endc
.end
"""
CUBIC_SETTLE = 200e-9
# Wire loads of the top cell at the summing nodes and the outputs.
C_WIRE_IN, C_WIRE_OUT = 8e-15, 10e-15

# TRANSCONDUCTOR OUTPUT SIDE
# rf_in held at its working point behind the source resistor, lx driven by one tone at f_RF through three levels;
# the fundamental of the lx current against the level gives the output admittance and its cubic term.
OUTPUT_DECK = """model: transconductor output side
.include {header}
.include {netlist}
{supply}
xbias vdd 0 iref bias_en ib_gm ib_ota vcm bias
rsource rf_in 0 {{r_source}}
xgm vdd 0 rf_in lx ib_gm bias_en transconductor
blx lx_drive 0 v={tone}
vlx lx_drive lx 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(lx) i(vlx)
tran 2p {stop} 0 2p
wrdata output_side.txt v(lx) i(vlx)
.endc
.end
"""


# WHOLE CIRCUIT
# The two blockers from en at the lower level, then at the higher one, then the wanted tone alone. The blockers come
# first because the IF response of the wanted tone takes more than 100 ns to fall below an IM3 some 60 dB under
# it, while the blockers' products leave the wanted window's fit untouched. Each part is fitted over its last IF
# period.
GAIN_BODY = """.param t_en=2n
.param f_rf={{f_lo/2+f_if}} f_blocker1={{f_lo/2+{offset1}}} f_blocker2={{f_lo/2+{offset2}}}
.param emf={emf} emf1={emf1} emf2={emf2}
.param t_step={step} t_wanted={wanted}
brf rf_emf 0 v={{emf*sin(6.283185307179586*f_rf*time)*u(time-t_wanted)
+ + (emf1*(1-u(time-t_step)) + emf2*(u(time-t_step)-u(time-t_wanted)))
+ * (sin(6.283185307179586*f_blocker1*time) + sin(6.283185307179586*f_blocker2*time))}}
rsource rf_emf rf_in {{r_source}}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(if_p) v(if_n) v(rf_in) v(trim_code) v(xtop.vg_p) v(xtop.vg_n)
tran 5p {stop} 0 20p
wrdata gain.txt v(if_p) v(if_n) v(rf_in) v(trim_code) v(xtop.vg_p) v(xtop.vg_n)
.endc"""
WANTED_DBM = -40
# The beats fall 60 and 110 MHz above the LO, so the blockers lie 50 and 100 MHz above the wanted 910 MHz and their
# third-order product 2 f1 - f2 falls on it.
BEAT_OFFSETS = (60e6, 110e6)
BLOCKER_LEVELS_DBM = (-36, -30)
FIRST_FIT = 300e-9     # the lower level is fitted once the part has woken, as the wanted gain was
SETTLE = 100e-9        # after each change of the source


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

    return (gm,) + rf_network(runs["off"], runs["on"])


def rf_network(off, on):
    """y_lx, y_x, y_sw and the on-switch impedance from lx driven with 1 V, switch 1 off and then on.

    Current into lx is i(vlink); the switch node reads k when off and v_on when on. The series branch carries
    (1 - v_sw) y_x in both states, so their difference gives y_x. The shunt at the switch node is taken with every
    switch off. With switch 1 held on, the node also loses RF current through the channel's coupling to the gate
    (about 9 mS at tt), a time-invariant picture of a commutated switch that the model's series R_T stands for.
    """
    if "i(va1)" not in on or "i(va1)" in off:
        raise measure.MeasureError("the switch-on run, and only it, must give the arm current")
    k, v_on = off["v(xswitch.sw)"], on["v(xswitch.sw)"]
    if k == v_on:
        raise measure.MeasureError("the switch node reads the same with the switch off and on")
    y_x = (on["i(vlink)"] - off["i(vlink)"]) / (k - v_on)
    y_lx = off["i(vlink)"] - (1 - k) * y_x
    y_sw = y_x * (1 - k) / k
    return y_lx, y_x, y_sw, v_on / on["i(va1)"]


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
    return stepped_tone(corner, "polynomial", POLYNOMIAL_DECK, POLYNOMIAL_LEVELS_MV, f_rf, "v(rf_in)", start=0)


def stepped_tone(corner, name, deck, levels_mv, f_rf, voltage_name, **settings):
    """Run deck with one tone at f_RF stepped through levels_mv, and fit its cubic from the i(vlx) fundamental."""
    step = POLYNOMIAL_PERIODS / f_rf
    levels = [level * 1e-3 for level in levels_mv]
    envelope = "+".join(f"{level}*(u(time-{i * step})-u(time-{(i + 1) * step}))" for i, level in enumerate(levels))
    tone = f"({envelope})*sin(2*3.14159265358979*{f_rf}*time)"
    bench.run(corner.folder, name, deck.format(supply=SUPPLY, header=corner.header, netlist=corner.netlist, tone=tone,
                                               stop=len(levels) * step, **settings))
    wave = measure.read_table(corner.folder / f"{name}.txt", ["time", voltage_name, "i(vlx)"])
    return fit_cubic(level_ratios(wave, voltage_name, "i(vlx)", f_rf, step, len(levels)))


def fit_cubic(ratios):
    """g1 and g3 from (amplitude, fundamental current over amplitude) pairs: I1/A = g1 + 3/4 g3 A^2."""
    if len(ratios) < 2:
        raise measure.MeasureError("a cubic fit needs two levels or more")
    amplitude = np.array([a for a, _ in ratios])
    ratio = np.array([r for _, r in ratios])
    basis = np.vstack([np.ones_like(amplitude), 0.75 * amplitude ** 2]).T
    solution, *_ = np.linalg.lstsq(basis.astype(complex), ratio, rcond=None)
    return complex(solution[0]), complex(solution[1])


# BASEBAND BLOCK RUNS

def device_lines(text, cell, nodes, kind):
    """Device lines of a cell whose first terminals are the given nets and whose model name contains kind."""
    found = []
    for line in bench.logical_lines(subcircuit_text(text, cell)):
        words = line.split("$")[0].split()
        if len(words) > len(nodes) and words[0].lower().startswith("x") and [w.lower() for w in words[1:1 + len(nodes)]] == list(nodes):
            model_name = next((w for w in words if w.lower().startswith("sky130_fd_pr__")), "")
            if kind in model_name:
                found.append(words)
    return found


def subcircuit_text(text, cell):
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\s+{cell}\b", text)
    if not found:
        raise bench.SimulationError(f"no subcircuit {cell} in the cell text")
    return found.group(0)


def baseband_elements(corner, code):
    """R1 at the code, C1, R_S, R_F (ohm, farad) from the combiner's lines, and C_F from the OTA's, at f_IF."""
    combiner_text = (bench.ROOT / "cells/combiner.spice").read_text()
    ota_text = (bench.ROOT / "cells/ota.spice").read_text()
    groups = {
        "c1": device_lines(combiner_text, "combiner", ("a4", "o1"), "cap_mim"),
        "r_s": device_lines(combiner_text, "combiner", ("o1", "vg_p"), "res_"),
        "r_f": device_lines(combiner_text, "combiner", ("out_n", "vg_p"), "res_"),
        "c_f": device_lines(ota_text, "ota", ("in_p", "out_n"), "cap_mim"),
    }
    for name in ("c1", "r_s", "r_f"):
        if not groups[name]:
            raise bench.SimulationError(f"the combiner has no {name} device on its nets")
    string = subcircuit_text(combiner_text, "trimmed_r1").replace("trimmed_r1", "model_trimmed_r1")
    selects = "\n".join(f"vsel{k} sel{k} 0 {{{{vdd*{int(k == code)}}}}}" for k in range(8))
    elements = ["xr1 e_r1_a e_r1_b 0 " + " ".join(f"sel{k}" for k in range(8)) + " model_trimmed_r1",
                "va_r1 e_r1_a vcm dc 0 ac 1", "vb_r1 e_r1_b vcm dc 0"]
    for name, lines in groups.items():
        for index, words in enumerate(lines):
            model_at = next(i for i, w in enumerate(words) if w.lower().startswith("sky130_fd_pr__"))
            terminals = [f"e_{name}_a", f"e_{name}_b"] + (["0"] if model_at == 4 else [])
            elements.append(" ".join([f"{words[0]}_{name}_{index}"] + terminals + words[model_at:]))
        if lines:
            elements += [f"va_{name} e_{name}_a vcm dc 0 ac 1", f"vb_{name} e_{name}_b vcm dc 0"]
    present = ["r1"] + [name for name, lines in groups.items() if lines]
    names = [f"i(vb_{name})" for name in present]
    f_if = corner.number("f_if")
    log = bench.run(corner.folder, "elements", ELEMENT_DECK.format(header=corner.header, netlist=corner.netlist, string=string,
                                                                    selects=selects, elements="\n".join(elements), f_if=f_if,
                                                                    prints=prints(names)))
    values = complex_values(log, names)
    omega = 2 * math.pi * f_if
    found = {"c_f": 0.0}
    for name in present:
        admittance = values[f"i(vb_{name})"]
        found[name] = admittance.imag / omega if name.startswith("c") else 1 / admittance.real
    return found


def ota_admittance(corner, frequencies):
    """{omega: 4 x 4 admittance} of the OTA without C_F at in_p in_n out_p out_n, current into the OTA."""
    ota = subcircuit_text(corner.netlist.read_text(), "ota")
    kept = [line for line in bench.logical_lines(ota)
            if not (line.split()[:1] and line.split()[0].lower().startswith("x") and
                    [w.lower() for w in line.split()[1:3]] in (["in_p", "out_n"], ["in_n", "out_p"]) and "cap_mim" in line)]
    ota = "\n".join(kept).replace(".subckt ota ", ".subckt ota_without_feedback ").replace(".ends ota", ".ends ota_without_feedback")
    terminals = []
    for index, name in enumerate(OTA_TERMINALS):
        terminals += [f"chold{index} {name} t{index} 1", f"vt{index} t{index} 0 dc 0 ac 0"]
    runs = []
    for f_index, frequency in enumerate(frequencies):
        for column in range(len(OTA_TERMINALS)):
            runs += [f"alter vt{j} acmag={int(j == column)}" for j in range(len(OTA_TERMINALS))]
            runs.append(f"ac lin 1 {frequency} {frequency}")
            for row in range(len(OTA_TERMINALS)):
                runs += [f"let y_{f_index}_{row}_{column} = -i(vt{row})", COMPLEX.format(v=f"y_{f_index}_{row}_{column}")]
    log = bench.run(corner.folder, "ota_admittance", OTA_DECK.format(header=corner.header, netlist=corner.netlist, ota=ota,
                                                                     supply=SUPPLY, terminals="\n".join(terminals), runs="\n".join(runs)))
    size = len(OTA_TERMINALS)
    names = [f"y_{f}_{r}_{c}" for f in range(len(frequencies)) for r in range(size) for c in range(size)]
    values = complex_values(log, names)
    return {2 * math.pi * frequency: np.array([[values[f"y_{f}_{r}_{c}"] for c in range(size)] for r in range(size)])
            for f, frequency in enumerate(frequencies)}


def ota_cubic(corner, code, arms, network, f_if):
    """The OTA's input-referred cubic term k3 (V^-2): IM3 referred to its input over e1^2 e2 at the beats.

    arms maps each beat frequency to the four arm voltages that drive the block run."""
    lines = []
    for k in range(PHASES):
        terms = [f"{abs(v[k])}*cos(6.283185307179586*{f}*time+{cmath.phase(v[k])})" for f, v in arms.items()]
        lines.append(f"ba{k + 1} a{k + 1} vcm v={{{' + '.join(terms)}}}")
    bits = {f"bit{k}": (code >> k) & 1 for k in range(3)}
    stop = CUBIC_SETTLE + 1 / f_if
    bench.run(corner.folder, "ota_cubic", CUBIC_DECK.format(header=corner.header, netlist=corner.netlist, supply=SUPPLY,
                                                             arms="\n".join(lines), stop=stop, **bits))
    wave = measure.read_table(corner.folder / "cubic.txt", ["time", "v(if_p)", "v(if_n)", "v(vg_p)", "v(vg_n)"])
    beats = list(arms)
    window = (CUBIC_SETTLE, stop)
    (im3, _), = intercept.tone_amplitudes(wave["time"], wave["v(if_p)"] - wave["v(if_n)"], [f_if], *window)
    (error1, _), (error2, _) = intercept.tone_amplitudes(wave["time"], wave["v(vg_p)"] - wave["v(vg_n)"], beats, *window)
    omega_if = 2 * math.pi * f_if
    referred = im3 / abs(network.output(omega_if, [0j] * PHASES, error=1.0))
    return referred / (error1 ** 2 * error2), error1, error2


def output_polynomial(corner, f_rf):
    """Output admittance and cubic term of the transconductor at lx, at f_RF."""
    return stepped_tone(corner, "output_side", OUTPUT_DECK, OUTPUT_LEVELS_MV, f_rf, "v(lx)")


def level_ratios(wave, voltage_name, current_name, frequency, step, count):
    """(amplitude, fundamental current over voltage) of each level of a stepped tone, over its last 8 periods."""
    period = 1 / frequency
    ratios = []
    for index in range(count):
        stop = (index + 1) * step
        start = stop - 8 * period
        voltage, phase_v = measure.sine_fit(wave["time"], wave[voltage_name], frequency, start, stop)
        current, phase_i = measure.sine_fit(wave["time"], wave[current_name], frequency, start, stop)
        ratios.append((voltage, current / voltage * cmath.exp(1j * (phase_i - phase_v))))
    return ratios


# TRANSISTORS

def windows(f_if):
    """Level step, start of the wanted tone, stop, and the fit windows of the two levels and of the wanted tone."""
    fit = 1 / f_if
    step = FIRST_FIT + fit
    wanted = step + SETTLE + fit
    stop = wanted + SETTLE + fit
    return step, wanted, stop, ((FIRST_FIT, step), (wanted - fit, wanted)), (stop - fit, stop)


def transistor_run(corner):
    """The whole circuit from en: the two-tone intercept at two blocker levels, then the wanted gain."""
    f_lo, f_if, r_source = corner.number("f_lo"), corner.number("f_if"), corner.number("r_source")
    emfs = [measure.emf_for_dbm(level, r_source) for level in BLOCKER_LEVELS_DBM]
    step, wanted, stop, levels, window = windows(f_if)
    body = GAIN_BODY.format(offset1=BEAT_OFFSETS[0], offset2=BEAT_OFFSETS[1], emf=measure.emf_for_dbm(WANTED_DBM, r_source),
                            emf1=emfs[0], emf2=emfs[1], step=step, wanted=wanted, stop=f"{stop * 1e9:g}n")
    bench.run(corner.folder, "gain", bench.whole_circuit(corner, "model: two-tone intercept and transistor gain", body))
    wave = measure.read_table(corner.folder / "gain.txt", ["time", "v(if_p)", "v(if_n)", "v(rf_in)", "v(trim_code)",
                                                           "v(xtop.vg_p)", "v(xtop.vg_n)"])
    trim.check_shipped(wave["v(trim_code)"], corner.name)
    return two_tone_figures(wave, f_lo, f_if, r_source, levels, window)


def two_tone_figures(wave, f_lo, f_if, r_source, windows, wanted_window):
    """Figures of a run with the two blocker levels fitted in windows and the wanted tone in wanted_window."""
    time, output = wave["time"], wave["v(if_p)"] - wave["v(if_n)"]
    error = wave["v(xtop.vg_p)"] - wave["v(xtop.vg_n)"]
    f_rf = f_lo / 2 + f_if
    start, stop = wanted_window
    figures = {"gain_pin_db": measure.window_gain_db(time, output, wave["v(rf_in)"], f_if, f_rf, start, stop)}
    (wanted, _), = intercept.tone_amplitudes(time, output, [f_if], start, stop)
    wanted_gain = wanted / measure.emf_for_dbm(WANTED_DBM, r_source)
    figures["wanted_gain_emf_db"] = 20 * math.log10(wanted_gain)

    products = []
    for index, (level, window) in enumerate(zip(BLOCKER_LEVELS_DBM, windows)):
        emf = measure.emf_for_dbm(level, r_source)
        (im3, _), (beat1, _), (beat2, _) = intercept.tone_amplitudes(time, output, [f_if, *BEAT_OFFSETS], *window)
        (error1, _), (error2, _) = intercept.tone_amplitudes(time, error, BEAT_OFFSETS, *window)
        products.append(im3)
        figures[f"iip3_level{index + 1}_dbm"] = intercept.input_intercept_dbm(emf, im3, wanted_gain, r_source)
        figures[f"im3_level{index + 1}_mv"] = im3 * 1e3
        figures[f"blocker_gain_60_level{index + 1}_db"] = 20 * math.log10(beat1 / emf)
        figures[f"blocker_gain_110_level{index + 1}_db"] = 20 * math.log10(beat2 / emf)
        figures[f"ota_error_60_level{index + 1}_mv"] = error1 * 1e3
        figures[f"ota_error_110_level{index + 1}_mv"] = error2 * 1e3
    figures["im3_slope"] = intercept.im3_slope(BLOCKER_LEVELS_DBM, products)
    # The lower level lies deepest in the third-order region, so it gives the reported intercept.
    figures["oob_iip3_transistors_dbm"] = figures["iip3_level1_dbm"]
    return figures


# MODEL

def build(corner, gm, y_lx, y_x, y_sw, r_on, r_h, c_h, load, omega_in):
    """The mixer at the corner for an input at omega_in, and the drive of equation 7 for 1 V at rf_in.

    The arm is R_H C_H of the switch bank with the baseband's load at the IF of that input, as one parallel RC."""
    f_lo = corner.number("f_lo") / 2
    omega_rf, omega_lo = 2 * math.pi * (f_lo + corner.number("f_if")), 2 * math.pi * f_lo
    omega_if = omega_in - omega_lo
    l_ext = 10e-9
    r_ext = 2 * math.pi * f_lo * l_ext / corner.number("q_ext")
    tank = 1 / (r_ext + 1j * omega_rf * l_ext)
    shunt = y_lx - tank
    source = model.Source(
        y_lx=model.lumped(g=shunt.real, c=shunt.imag / omega_rf, l=l_ext, r_series=r_ext),
        y_x=model.lumped(g=y_x.real, c=y_x.imag / omega_rf),
        y_sw=model.lumped(g=y_sw.real, c=y_sw.imag / omega_rf))
    arm = 1 / r_h + 1j * omega_if * c_h + load
    mixer = model.Mixer(phases=PHASES, omega_lo=omega_lo, omega_in=omega_in, r_h=1 / arm.real,
                        c_h=arm.imag / omega_if, r_t=r_on, z_in=source.impedance)
    return mixer, source.drive(omega_in, gm), source, shunt


def lx_per_pin(mixer, source, drive):
    """Voltage at lx for 1 V at rf_in, from the current that the switches take at the input frequency."""
    omega = mixer.omega_in
    switched = model.switched_current(mixer, 0, drive)
    v_switch = drive - mixer.z_in(omega) * switched
    return v_switch + (switched + source.y_sw(omega) * v_switch) / source.y_x(omega)


def lookup(table):
    def admittance(omega):
        for key, value in table.items():
            if math.isclose(key, omega, rel_tol=1e-9):
                return value
        raise measure.MeasureError(f"the OTA was not simulated at {omega / 2 / math.pi:g} Hz")
    return admittance


def main():
    corner = bench.Corner()
    f_lo, f_if, r_source = corner.number("f_lo"), corner.number("f_if"), corner.number("r_source")
    f_rf = f_lo / 2 + f_if
    omega_rf, omega_if = 2 * math.pi * f_rf, 2 * math.pi * f_if
    blockers = [f_lo / 2 + offset for offset in BEAT_OFFSETS]
    code = trim.shipped_code(corner.name)

    # BLOCKS
    gm, y_lx, y_x, y_sw, z_on_rf = rf_side(corner, f_rf)
    r_on = on_resistance(corner)
    r_arms, c_arms = arm_admittances(corner)
    r_h, c_h = sum(r_arms) / PHASES, sum(c_arms) / PHASES
    elements = baseband_elements(corner, code)
    ota = ota_admittance(corner, [f_if, *BEAT_OFFSETS])
    network = model.Baseband(**elements, ota=lookup(ota), c_in=C_WIRE_IN, c_out=corner.number("c_load") + C_WIRE_OUT)
    combined_ac, _ = combiner(corner, code)
    dividers = divider_ratios(corner, [f_rf, *blockers])

    # MODEL GAIN
    load = network.arm_load(omega_if, model.wanted_sequence(1.0))
    mixer, drive, source, shunt = build(corner, gm, y_lx, y_x, y_sw, r_on, r_h, c_h, load, omega_rf)
    arm = model.arm_transfer(mixer, drive)
    combined = network.output(omega_if, model.wanted_sequence(1.0))
    wanted_per_pin = abs(arm * combined)
    gain_model = 20 * math.log10(wanted_per_pin)

    # BLOCKERS THROUGH THE MODEL
    # Arm voltages, error voltage at the OTA's input and lx swing of each blocker at the lower level.
    level_emf = measure.emf_for_dbm(BLOCKER_LEVELS_DBM[0], r_source)
    arms, errors, swings, pins, beat_gains = {}, [], [], [], []
    for offset, frequency in zip(BEAT_OFFSETS, blockers):
        omega_beat = 2 * math.pi * offset
        beat_load = network.arm_load(omega_beat, model.wanted_sequence(1.0))
        beat_mixer, beat_drive, beat_source, _ = build(corner, gm, y_lx, y_x, y_sw, r_on, r_h, c_h, beat_load,
                                                       2 * math.pi * frequency)
        pin = level_emf * dividers[frequency]
        arm_voltages = model.wanted_sequence(model.arm_transfer(beat_mixer, beat_drive) * pin)
        arms[offset] = arm_voltages
        errors.append(abs(network.error_voltage(omega_beat, arm_voltages)))
        beat_gains.append(abs(network.output(omega_beat, arm_voltages)) / level_emf)
        swings.append(abs(lx_per_pin(beat_mixer, beat_source, beat_drive)) * pin)
        pins.append(pin)

    # THIRD-ORDER TERMS
    # Each term's IM3 at the output from its block run; the terms are added in phase, the worst case.
    g1, g3 = polynomial(corner, f_rf)
    output_admittance, output_g3 = output_polynomial(corner, f_rf)
    k3, block_error1, block_error2 = ota_cubic(corner, code, arms, network, f_if)
    noise_gain = abs(network.output(omega_if, [0j] * PHASES, error=1.0, y_arm=1 / r_h + 1j * omega_if * c_h))
    per_current = wanted_per_pin / abs(gm)
    terms = {
        "gm_input": 0.75 * abs(g3) * pins[0] ** 2 * pins[1] * per_current,
        "gm_output": 0.75 * abs(output_g3) * swings[0] ** 2 * swings[1] * per_current,
        "ota": abs(k3) * errors[0] ** 2 * errors[1] * noise_gain,
    }
    wanted_per_emf = wanted_per_pin * dividers[f_rf]
    oob_iip3 = intercept.input_intercept_dbm(level_emf, sum(terms.values()), wanted_per_emf, r_source)

    # TRANSISTORS
    transistors = transistor_run(corner)
    gain_transistors = transistors["gain_pin_db"]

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
    print(f"r1_ohm = {elements['r1']:.1f}")
    print(f"c1_pf = {elements['c1'] * 1e12:.4f}")
    print(f"r_s_ohm = {elements['r_s']:.1f}")
    print(f"r_f_ohm = {elements['r_f']:.1f}")
    print(f"c_f_pf = {elements['c_f'] * 1e12:.4f}")
    for offset in (0.0, *BEAT_OFFSETS):
        frequency = offset or f_if
        open_loop = model.open_loop_gain(network.ota(2 * math.pi * frequency), 2 * math.pi * frequency, network.c_out)
        print(f"ota_open_loop_{frequency / 1e6:g}mhz = {abs(open_loop):.3f}")
    print(f"arm_load_r_ohm = {mixer.r_h:.2f}")
    print(f"arm_load_c_pf = {mixer.c_h * 1e12:.4f}")
    print(f"combiner_gain_db = {20 * math.log10(abs(combined)):.4f}")
    print(f"combiner_gain_ac_db = {20 * math.log10(abs(combined_ac)):.4f}")
    print(f"source_ohm = {abs(source.impedance(omega_rf)):.3f}")
    print(f"gain_db = {gain_model:.4f}")
    print(f"transistor_gain_db = {gain_transistors:.4f}")
    print(f"gain_error_db = {abs(gain_model - gain_transistors):.4f}")
    print(f"g3_over_g1_per_v2 = {abs(g3 / g1):.4f}")
    print(f"output_g3_over_y_per_v2 = {abs(output_g3 / output_admittance):.4f}")
    print(f"ota_k3_per_v2 = {abs(k3):.4f}")
    print(f"ota_cubic_error_60_mv = {block_error1 * 1e3:.3f}")
    print(f"ota_cubic_error_110_mv = {block_error2 * 1e3:.3f}")
    for offset, error, swing, beat_gain in zip(BEAT_OFFSETS, errors, swings, beat_gains):
        print(f"model_ota_error_{offset / 1e6:g}_mv = {error * 1e3:.3f}")
        print(f"model_lx_swing_{offset / 1e6:g}_mv = {swing * 1e3:.3f}")
        print(f"model_blocker_gain_{offset / 1e6:g}_db = {20 * math.log10(beat_gain):.3f}")
    for name, im3 in terms.items():
        print(f"oob_iip3_{name}_dbm = {intercept.input_intercept_dbm(level_emf, im3, wanted_per_emf, r_source):.3f}")
    print(f"oob_iip3_dbm = {oob_iip3:.3f}")
    for name, number in transistors.items():
        if name != "gain_pin_db":
            print(f"{name} = {number:.4f}")
    print(f"oob_iip3_error_db = {abs(oob_iip3 - transistors['oob_iip3_transistors_dbm']):.4f}")


def divider_ratios(corner, frequencies):
    """|v(rf_in)| over the source EMF at each frequency, with the transconductor biased and lx held."""
    names = ["v(rf_in)"]
    ratios = {}
    for frequency in frequencies:
        log = bench.run(corner.folder, f"divider_{int(frequency / 1e6)}", RF_DECK.format(supply=SUPPLY,
            state=f"input divider at {frequency:g} Hz", rf_ac=1, lx_ac=0, lx_link="vlink lx lx_drive 0", phase1=0,
            arms="", header=corner.header, netlist=corner.netlist, f_rf=frequency, prints=prints(names)))
        ratios[frequency] = abs(complex_values(log, names)["v(rf_in)"])
    return ratios


if __name__ == "__main__":
    bench.main(main, "model")
