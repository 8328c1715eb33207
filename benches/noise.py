import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase import bench, measure, trim  # noqa: E402

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
BAND = 1e6  # each .noise run integrates over a 1 MHz band centred on its frequency

# The clocked part cannot be run by .noise, so the circuit is taken in two time-invariant states: the RF part with
# switch 1 held on at its on-resistance, and the baseband with every switch off, where the arms see only C_x and
# the tank behind it at f_IF. Both sideband gains that join them come from a short transient of the whole circuit
# at the corner's shipped trim code, the image first and then the wanted tone.
LINEAR_DECK = """noise: {what}
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
""" + f".include {bench.ROOT / 'benches/reference.spice'}\n" + """xreference vdd iref reference_current
ven bias_en 0 {{vdd}}
vtrim0 trim0 0 {{vdd*{bit0}}}
vtrim1 trim1 0 {{vdd*{bit1}}}
vtrim2 trim2 0 {{vdd*{bit2}}}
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
xdecoder vdd 0 trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim_decoder
xcombiner 0 a1 a2 a3 a4 vcm vg_p vg_n if_p if_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 combiner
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
.include {two_tone}"""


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


def sideband_gains(corner):
    """Power gains |IF differential / source EMF|**2 of the wanted and image sidebands, from the whole circuit."""
    folder = corner.folder
    body = GAIN_BODY.format(two_tone=bench.ROOT / "benches/two_tone.spice")
    bench.run(folder, "gain", bench.whole_circuit(corner, "noise: sideband gains from the source EMF", body))
    emf = measure.emf_for_dbm(-40, corner.number("r_source"))
    wanted_db, image_db = measure.two_tone_gains(folder / "two_tone.txt", corner.number("f_lo"), corner.number("f_if"), emf=emf)
    return wanted_db, image_db


def main():
    corner = bench.Corner()
    f_lo, f_if = corner.number("f_lo"), corner.number("f_if")
    source_density = 4 * BOLTZMANN * SOURCE_KELVIN * corner.number("r_source")
    code = trim.shipped_code(corner.name)
    bits = {f"bit{k}": (code >> k) & 1 for k in range(3)}

    # SIDEBAND GAINS
    wanted_db, image_db = sideband_gains(corner)
    gains = (10 ** (wanted_db / 10), 10 ** (image_db / 10))

    # RF PART
    # Each sideband's factor is the total noise at lx over the source resistor's share there.
    runs = "\n".join(NOISE_RUN.format(output="v(lx)", low=f - BAND / 2, high=f + BAND / 2) for f in (f_lo / 2 + f_if, f_lo / 2 - f_if))
    log = bench.run(corner.folder, "rf", LINEAR_DECK.format(what="RF part", header=corner.header, netlist=corner.netlist, phase1="{vdd}", runs=runs, **bits))
    sidebands = re.split(r"(?m)^(?=onoise_total\s*=)", log)[1:]
    if len(sidebands) != 2:
        raise bench.SimulationError("the RF noise runs did not report both sidebands")
    rf_factors, rf_terms = [], {}
    for part, gain in zip(sidebands, gains):
        found = contributions(part)
        if "rsource" not in found:
            raise bench.SimulationError("the RF noise run printed no share for the source resistor")
        rf_factors.append((found["total"] / found["rsource"]) ** 2)
        for block, squared in grouped(found).items():
            rf_terms[block] = rf_terms.get(block, 0.0) + squared / found["rsource"] ** 2 * gain / sum(gains)

    # BASEBAND
    runs = NOISE_RUN.format(output="v(if_p,if_n)", low=f_if - BAND / 2, high=f_if + BAND / 2)
    log = bench.run(corner.folder, "baseband", LINEAR_DECK.format(what="baseband", header=corner.header, netlist=corner.netlist, phase1=0, runs=runs, **bits))
    found = contributions(log)
    dsb, ssb = measure.noise_factor(rf_factors, gains, found["total"] ** 2, BAND, source_density)
    rf_total = measure.noise_factor(rf_factors, gains, 0.0, BAND, source_density)[0]
    print(f"trim_code = {code}")
    print(f"wanted_gain_emf_db = {wanted_db:.4f}")
    print(f"image_gain_emf_db = {image_db:.4f}")
    for block, term in sorted(rf_terms.items()):
        if block not in ("total", "rsource"):
            print(f"f_rf_{block} = {term:.5f}")
    for block, squared in sorted(grouped(found).items()):
        print(f"f_baseband_{block} = {squared / (source_density * BAND * sum(gains)):.5f}")
    print(f"f_rf_total = {rf_total:.5f}")
    print(f"f_baseband_total = {dsb - rf_total:.5f}")
    print(f"nf_dsb_db = {10 * math.log10(dsb):.4f}")
    print(f"nf_ssb_db = {10 * math.log10(ssb):.4f}")


if __name__ == "__main__":
    bench.main(main, "noise")
