"""The datasheet's plots, drawn from a sign-off run of signoff/porphase.toml and the IF sweep of studies/datasheet.toml.

usage: python3 scripts/datasheet_plots.py SIGNOFF_RUN OUT_FOLDER IF_SWEEP_RUN [IF_SWEEP_RUN ...] [--failed FOLDER ...]

SIGNOFF_RUN and each IF_SWEEP_RUN are --out folders of those runs (each holds spec/BENCH/RUN/ with the logs).
Points of several sweep runs are drawn together. A sweep run that failed must be named after --failed (its
run's folder, SWEEP/spec/if_response/RUN); it is left out of the plot and listed on the output. Any other run
without its figures stops the script.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase import measure, trim  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ss_hot": "#d62728", "ff_hot": "#ff7f0e"}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class RunError(RuntimeError):
    """A run folder that lacks a log or a figure the plots need."""


def figures(log):
    """{name: value} of every 'name = number' line of a run log; a garbled number fails."""
    path = Path(log)
    if not path.is_file():
        raise RunError(f"no run log at {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if not NUMBER.match(match[2]):
            raise RunError(f"{path}: {match[1]} is not a finite number ({match[2]})")
        found[match[1]] = float(match[2])
    if not found:
        raise RunError(f"{path} holds no figures")
    return found


def need(found, name, where):
    if name not in found:
        raise RunError(f"{where} printed no {name}")
    return found[name]


def run_figures(folder):
    """The figures that a run printed: a command bench's command.log, or a deck's post.log."""
    folder = Path(folder)
    for name in ("command.log", "post.log"):
        if (folder / name).is_file():
            return figures(folder / name)
    raise RunError(f"no command.log or post.log in {folder}")


def corner_logs(run, bench, failed=()):
    """{corner folder name: figures} for every corner folder of one bench, less the runs named as failed."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"the run at {run} has no {bench} bench")
    runs = sorted((each for each in folder.iterdir() if each.is_dir()), key=lambda each: (CORNERS.index(corner_of(each.name)), each.name))
    failed = {Path(each).resolve() for each in failed}
    for each in runs:
        if each.resolve() in failed:
            print(f"left out, named as failed: {each}")
    found = {each.name: run_figures(each) for each in runs if each.resolve() not in failed}
    if not found:
        raise RunError(f"the {bench} bench of {run} holds no runs")
    return found


def corner_of(folder_name):
    for corner in CORNERS:
        if folder_name == corner or folder_name.startswith(corner + "_") or folder_name.startswith(corner + " "):
            return corner
    raise RunError(f"the run folder {folder_name} names no corner")


# PLOTS

def plot_if_response(sweeps, failed, out, plt):
    by_corner = {}
    for sweep in sweeps:
        for name, found in corner_logs(sweep, "if_response", failed).items():
            where = f"{sweep}/if_response/{name}"
            by_corner.setdefault(corner_of(name), []).append(
                (need(found, "f_if_mhz", where), need(found, "wanted_gain_db", where), need(found, "irr_db", where)))
    by_corner = {corner: by_corner[corner] for corner in CORNERS if corner in by_corner}
    figure, (gain_axis, irr_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, points in by_corner.items():
        points.sort()
        frequency = [point[0] for point in points]
        gain_axis.plot(frequency, [point[1] for point in points], "o-", color=COLOURS[corner], label=corner)
        irr_axis.plot(frequency, [point[2] for point in points], "o-", color=COLOURS[corner], label=corner)
    gain_axis.axhline(15, color="grey", linestyle="--", linewidth=0.8)
    irr_axis.axhline(30, color="grey", linestyle="--", linewidth=0.8)
    gain_axis.set(xlabel="IF frequency (MHz)", ylabel="conversion gain (dB)")
    irr_axis.set(xlabel="IF frequency (MHz)", ylabel="image rejection (dB)")
    gain_axis.legend(fontsize=8)
    save(figure, out / "if_response.png", plt)


def plot_trim(run, out, plt):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for name, found in corner_logs(run, "irr").items():
        corner = corner_of(name)
        codes = list(trim.CODES)
        rejection = [need(found, f"search_irr_code{code}_db", f"irr/{name}") for code in codes]
        shipped = int(need(found, "shipped_code", f"irr/{name}"))
        axis.plot(codes, rejection, "o-", color=COLOURS[corner], label=corner)
        axis.plot([shipped], [rejection[shipped]], "s", markersize=10, markerfacecolor="none", color=COLOURS[corner])
    axis.axhline(30, color="grey", linestyle="--", linewidth=0.8)
    axis.set(xlabel="trim code", ylabel="image rejection, AC search (dB)")
    axis.legend(fontsize=8)
    save(figure, out / "trim.png", plt)


def plot_compression(run, out, plt):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for name, found in corner_logs(run, "compression").items():
        corner = corner_of(name)
        reference = need(found, "small_signal_gain_db", f"compression/{name}")
        levels = sorted((int(key[8:-6]) for key in found if re.fullmatch(r"gain_at_\d+dbm_db", key)), reverse=True)
        if not levels:
            raise RunError(f"compression/{name} printed no gain steps")
        axis.plot([-level for level in levels], [found[f"gain_at_{level}dbm_db"] - reference for level in levels], "o-",
                  color=COLOURS[corner], label=f"{corner}, P1dB {need(found, 'p1db_dbm', name):.1f} dBm")
    axis.axhline(-1, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(-25, color="grey", linestyle=":", linewidth=0.8)
    axis.set(xlabel="available input power (dBm)", ylabel="gain change from -40 dBm (dB)")
    axis.legend(fontsize=8)
    save(figure, out / "compression.png", plt)


def plot_noise(run, out, plt):
    """Noise factor of each corner stacked by block, RF and baseband shares of a block added together."""
    runs = {corner_of(name): found for name, found in corner_logs(run, "noise").items()}
    corners = [corner for corner in CORNERS if corner in runs]
    shares = {}
    for corner in corners:
        found, where = runs[corner], f"noise/{corner}"
        blocks = {key.split("_", 2)[2] for key in found if re.fullmatch(r"f_(rf|baseband)_\w+", key) and not key.endswith("_total")}
        if not blocks:
            raise RunError(f"{where} printed no contributions")
        rf = sum(found.get(f"f_rf_{block}", 0.0) for block in blocks)
        shares[corner] = {"source": need(found, "f_rf_total", where) - rf}
        for block in blocks:
            shares[corner][block] = found.get(f"f_rf_{block}", 0.0) + found.get(f"f_baseband_{block}", 0.0)
    shown = [block for block in ["source", "gm", "rext", "switch", "combiner", "ota", "bias", "decoder", "rsource"]
             if any(shares[corner].get(block, 0.0) > 0.02 for corner in corners)]
    labels = {"source": "50 ohm source", "gm": "transconductor", "rext": "tank loss", "switch": "switch bank",
              "combiner": "combiner", "ota": "OTA", "bias": "bias", "decoder": "trim decoder", "rsource": "source"}
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    bottom = [0.0] * len(corners)
    for block in shown:
        heights = [shares[corner].get(block, 0.0) for corner in corners]
        axis.bar(corners, heights, 0.6, bottom=bottom, label=labels[block])
        bottom = [low + height for low, height in zip(bottom, heights)]
    for index, corner in enumerate(corners):
        axis.text(index, bottom[index] + 0.1, f"{need(runs[corner], 'nf_dsb_db', corner):.2f} dB", ha="center", fontsize=8)
    axis.axhline(10, color="grey", linestyle="--", linewidth=0.8)
    axis.text(len(corners) - 0.6, 10.15, "10 dB", color="grey", fontsize=7, ha="right")
    axis.set(ylabel="noise factor, double sideband", ylim=(0, 11))
    axis.legend(fontsize=7, loc="upper left")
    save(figure, out / "noise.png", plt)


def plot_wakeup(run, out, plt):
    found = run_figures(Path(run) / "spec/function/tt")
    wave = measure.read_table(Path(run) / "spec/function/tt/function.txt", ["time", "v(if_p)", "v(if_n)", "v(ready)", "v(en)"])
    wake = need(found, "wake_ns", "function/tt")
    figure, (logic, output) = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True, gridspec_kw={"height_ratios": [1, 2.5]})
    time = wave["time"] * 1e9
    logic.plot(time, wave["v(en)"], color="grey", label="en")
    logic.plot(time, wave["v(ready)"], color="black", label="ready")
    logic.set(ylabel="V")
    logic.legend(fontsize=7, loc="center right")
    output.plot(time, (wave["v(if_p)"] - wave["v(if_n)"]) * 1e3, linewidth=0.6)
    for axis in (logic, output):
        axis.axvline(wake, color="#d62728", linestyle="--", linewidth=0.8)
    output.text(wake + 5, output.get_ylim()[1] * 0.85, "within 1 dB", color="#d62728", fontsize=7)
    output.set(xlabel="time (ns)", ylabel="if_p - if_n (mV)")
    save(figure, out / "wakeup.png", plt)


def plot_model(run, out, plt):
    runs = {corner_of(name): found for name, found in corner_logs(run, "model").items()}
    corners = [corner for corner in CORNERS if corner in runs]
    model = [need(runs[corner], "gain_db", f"model/{corner}") for corner in corners]
    transistors = [need(runs[corner], "transistor_gain_db", f"model/{corner}") for corner in corners]
    figure, axis = plt.subplots(figsize=(5, 3.2))
    positions = range(len(corners))
    axis.bar([position - 0.2 for position in positions], transistors, 0.4, label="transistors", color="#7f7f7f")
    axis.bar([position + 0.2 for position in positions], model, 0.4, label="model", color="#1f77b4")
    axis.set_xticks(list(positions))
    axis.set_xticklabels(corners)
    for position, (low, high) in zip(positions, zip(model, transistors)):
        axis.text(position, max(low, high) + 0.3, f"{abs(low - high):.2f} dB", ha="center", fontsize=8)
    axis.set(ylabel="conversion gain (dB)", ylim=(min(model + transistors) - 5, max(model + transistors) + 2))
    axis.legend(fontsize=8)
    save(figure, out / "model.png", plt)


def save(figure, path, plt):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    arguments = sys.argv[1:]
    failed = set()
    if "--failed" in arguments:
        failed = set(arguments[arguments.index("--failed") + 1:])
        arguments = arguments[:arguments.index("--failed")]
        if not failed:
            raise SystemExit(__doc__)
    if len(arguments) < 3:
        raise SystemExit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, out, sweeps = Path(arguments[0]), Path(arguments[1]), [Path(each) for each in arguments[2:]]
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_if_response(sweeps, failed, out, plt)
        plot_trim(run, out, plt)
        plot_compression(run, out, plt)
        plot_noise(run, out, plt)
        plot_wakeup(run, out, plt)
        plot_model(run, out, plt)
    except (RunError, measure.MeasureError) as error:
        raise SystemExit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
