import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase import bench, measure  # noqa: E402

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
BAND = 1e6  # each .noise run integrates over a 1 MHz band centred on its frequency

# The clocked part cannot be run by .noise, so the circuit is taken in two time-invariant states: the RF part with
# switch 1 held on at its on-resistance, and the baseband with every switch off, where the arms see only C_x and
# the tank behind it at f_IF. The conversion gain that joins them comes from a short transient of the whole circuit.
LINEAR_DECK = """noise: {what}
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
iref vdd iref dc 20u
ven bias_en 0 {{vdd}}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {{vdd}}
vphase1 ph1 0 {phase1}
vphase2 ph2 0 0
vphase3 ph3 0 0
vphase4 ph4 0 0
vrf rf_emf 0 dc 0 ac 1
* The source resistor is held at 290 K, whatever the corner's temperature.
rsource rf_emf rf_in {{r_source}} temp=16.85
lext lx lx_r 10n
rext lx_r 0 {{2*3.14159265*f_lo/2*10n/q_ext}}
cload_p if_p 0 {{c_load}}
cload_n if_n 0 {{c_load}}
xbias vdd 0 iref bias_en ib_gm ib_ota vcm bias
xgm vdd 0 rf_in lx ib_gm bias_en transconductor
xswitch 0 lx ph1 ph2 ph3 ph4 a1 a2 a3 a4 vcm switch_bank
xcombiner vdd 0 a1 a2 a3 a4 vcm vg_p vg_n if_p if_n trim0 trim1 trim2 combiner
xota vdd 0 vg_p vg_n if_p if_n vcm ib_ota bias_en ota
.control
{runs}
.endc
.end
"""
NOISE_RUN = """noise {output} vrf lin 3 {low} {high} 1
setplot noise2
print all
destroy all"""
GAIN_BODY = """.param t_en=2n
vrf rf_emf 0 dc 0 sin(0 {emf} {f_rf})
rsource rf_emf rf_in {{r_source}}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(if_p) v(if_n)
tran 5p {stop} 0 20p
wrdata gain.txt v(if_p) v(if_n)
.endc"""
GAIN_STOP = 550e-9


def contributions(log):
    """{generator: integrated rms volts} from 'print all' of a noise2 plot, output side only."""
    found = {}
    for name, number in re.findall(r"(?m)^onoise_total(\S*)\s*=\s*(\S+)", log):
        found[name.lstrip("._") or "total"] = float(number)
    if "total" not in found:
        raise bench.SimulationError("the noise run printed no onoise_total")
    return found


def block_of(generator):
    """The top-level instance that holds a generator, or the bench element itself."""
    words = [word for word in re.split(r"[._]", generator) if word]
    for word in words:
        if word.startswith("x"):
            return word[1:]
    return generator.split("_")[0] if generator.startswith("r") else generator


def grouped(found):
    """Squared volts by block, leaving out the sub-terms that ngspice prints beside each device's own total."""
    totals = {}
    for generator, volts in found.items():
        if generator == "total" or re.search(r"(_thermal|_1overf|\.(1overf|id|ig[bds]|rb(db|pb|pd|ps|sb)|rd|rg|rs))$", generator):
            continue
        totals[block_of(generator)] = totals.get(block_of(generator), 0.0) + volts ** 2
    return totals


def conversion_gain(corner):
    """|IF differential / source EMF| for the wanted tone, from the whole circuit waking up from en."""
    folder, f_if = corner.folder, corner.number("f_if")
    emf = measure.emf_for_dbm(-40, corner.number("r_source"))
    body = GAIN_BODY.format(emf=emf, f_rf=corner.number("f_lo") / 2 + f_if, stop=GAIN_STOP)
    text = bench.whole_circuit(corner, "noise: conversion gain from the source EMF", body)
    bench.run(folder, "gain", text)
    wave = measure.read_table(folder / "gain.txt", ["time", "v(if_p)", "v(if_n)"])
    start, stop = measure.last_periods(wave["time"][-1], f_if, 1)
    amplitude, _ = measure.sine_fit(wave["time"], wave["v(if_p)"] - wave["v(if_n)"], f_if, start, stop)
    return amplitude / emf


def main():
    corner = bench.Corner()
    f_lo, f_if = corner.number("f_lo"), corner.number("f_if")
    source_density = 4 * BOLTZMANN * SOURCE_KELVIN * corner.number("r_source")

    # RF PART
    runs = "\n".join(NOISE_RUN.format(output="v(lx)", low=f - BAND / 2, high=f + BAND / 2) for f in (f_lo / 2 + f_if, f_lo / 2 - f_if))
    log = bench.run(corner.folder, "rf", LINEAR_DECK.format(what="RF part", header=corner.header, netlist=corner.netlist, phase1="{vdd}", runs=runs))
    sidebands = re.split(r"(?m)^(?=onoise_total\s*=)", log)[1:]
    if len(sidebands) != 2:
        raise bench.SimulationError("the RF noise runs did not report both sidebands")
    rf_terms = {}
    for part in sidebands:
        found = contributions(part)
        if "rsource" not in found:
            raise bench.SimulationError("the RF noise run printed no share for the source resistor")
        for block, squared in grouped(found).items():
            rf_terms[block] = rf_terms.get(block, 0.0) + squared / found["rsource"] ** 2 / 2
        rf_terms["total"] = rf_terms.get("total", 0.0) + (found["total"] / found["rsource"]) ** 2 / 2

    # BASEBAND
    runs = NOISE_RUN.format(output="v(if_p,if_n)", low=f_if - BAND / 2, high=f_if + BAND / 2)
    log = bench.run(corner.folder, "baseband", LINEAR_DECK.format(what="baseband", header=corner.header, netlist=corner.netlist, phase1=0, runs=runs))
    found = contributions(log)
    gain = conversion_gain(corner)
    baseband_terms = {block: measure.dsb_noise_factor(1, squared, BAND, source_density, gain) - 1 for block, squared in grouped(found).items()}
    factor = measure.dsb_noise_factor(rf_terms["total"], found["total"] ** 2, BAND, source_density, gain)
    baseband_total = factor - rf_terms["total"]
    print(f"conversion_gain_emf_db = {20 * math.log10(gain):.4f}")
    for block, term in sorted(rf_terms.items()):
        if block not in ("total", "rsource"):
            print(f"f_rf_{block} = {term:.5f}")
    for block, term in sorted(baseband_terms.items()):
        print(f"f_baseband_{block} = {term:.5f}")
    print(f"f_rf_total = {rf_terms['total']:.5f}")
    print(f"f_baseband_total = {baseband_total:.5f}")
    print(f"nf_dsb_db = {10 * math.log10(factor):.4f}")


if __name__ == "__main__":
    bench.main(main, "noise")
