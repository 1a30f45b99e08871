import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from embis import model  # noqa: E402
from embis.linearity import CODE_MAX  # noqa: E402
from embis.readout import log_values  # noqa: E402
from embis.spectrum import code_record  # noqa: E402

USAGE = "usage: datasheet.py RUNS_FOLDER PLOT_FOLDER"
CORNERS = ("tt", "ss_cold", "ff_hot")
ROLLOVERS = 31
FULL_SCALE_CODES = (CODE_MAX + 1) / 2  # amplitude of a full-scale sine
COMP_FAIL_NS = 1000  # what the comp deck prints for a wrong or missing decision
FIGURE_SIZE = (6.4, 3.2)
DPI = 100


class RunError(Exception):
    pass


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# RUN FOLDERS
def model_folder(runs, corner):
    return Path(runs) / f"model_{corner}" / "spec" / "model" / corner


def read_model_run(runs, corner):
    """(model.json record, printed figures) of the model bench's run at one corner."""
    folder = model_folder(runs, corner)
    try:
        record = json.loads((folder / "model.json").read_text())
        figures = log_values((folder / "command.log").read_text())
    except OSError as error:
        raise RunError(f"model run at {corner}: {error}") from error
    except json.JSONDecodeError as error:
        raise RunError(f"model run at {corner}: model.json is not JSON ({error})") from error
    except ValueError as error:
        raise RunError(f"model run at {corner}: {error}") from error
    if record.get("corner") != corner:
        raise RunError(f"{folder / 'model.json'} holds corner {record.get('corner')!r}, not {corner}")
    for name in ("model_rollover_dnl", "transistor_rollover_dnl"):
        values = record.get(name)
        if not isinstance(values, list) or len(values) != ROLLOVERS:
            raise RunError(f"model run at {corner}: {name} is not a list of {ROLLOVERS}")
    for name in ("enob_bits", "sfdr_db", "model_rollover_dnl_lsb"):
        if name not in figures:
            raise RunError(f"model run at {corner}: {name} is missing from command.log")
    return record, figures


def rebuild(record):
    """The converter the model bench simulated, with its comparator noise and temperature."""
    try:
        side = model.SplitArray(**record["array"])
        return model.converter(side, comparator_noise=float(record["comparator_noise_v"]),
                               temperature=float(record["temperature"]))
    except (KeyError, TypeError) as error:
        raise RunError(f"model.json cannot rebuild the converter: {error}") from error


def check_rebuilt(converter, figures, corner):
    """Fail unless the rebuilt converter gives the rollover DNL that the run printed."""
    worst = float(np.max(np.abs(model.rollover(converter))))
    if abs(worst - figures["model_rollover_dnl_lsb"]) > 1e-3:
        raise RunError(f"model at {corner}: rebuilt rollover DNL {worst:.4f} LSB against "
                       f"{figures['model_rollover_dnl_lsb']:.4f} LSB printed")


# FIGURES
def worst_corner(enob):
    """Corner of the lowest ENOB, the first one listed on a tie."""
    if not enob:
        raise ValueError("no corners to choose from")
    for corner, value in enob.items():
        if not math.isfinite(value):
            raise ValueError(f"ENOB at {corner} is not finite")
    return min(enob, key=enob.get)


def spectrum_dbfs(codes):
    """Amplitude of each bin in dB against a full-scale sine, DC removed, without a window."""
    record = code_record(codes)
    amplitude = 2 * np.abs(np.fft.rfft(record - record.mean())) / record.size
    if record.size % 2 == 0:
        amplitude[-1] /= 2
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / FULL_SCALE_CODES)


def comparator_sweep(folder):
    """(top difference in mV, worse resolve time in ns) of each level of a comp sweep, smallest first.

    The deck scales its plate step for 0.9 mV alone, so at other levels it
    prints resolve_ns as failed. The rise and fall delays are still measured
    whenever all four decisions are right, and the top difference is read in
    the run with the latch held in reset.
    """
    runs = sorted(path for path in (Path(folder) / "spec" / "comp").glob("*") if path.is_dir())
    if not runs:
        raise RunError(f"no comp runs in {folder}")
    points = []
    for run in runs:
        try:
            values = log_values((run / "run.log").read_text())
        except (OSError, ValueError) as error:
            raise RunError(f"{run.name}: {error}") from error
        missing = [name for name in ("read2", "read4", "resolve_rise_ns", "resolve_fall_ns") if name not in values]
        if missing:
            raise RunError(f"{run.name}: {', '.join(missing)} missing from run.log")
        resolve = max(values["resolve_rise_ns"], values["resolve_fall_ns"])
        if not 0 < resolve < COMP_FAIL_NS:
            raise RunError(f"{run.name}: no correct decision ({resolve} ns)")
        top = min(abs(values["read2"]), abs(values["read4"])) * 1e3
        if not top > 0:
            raise RunError(f"{run.name}: no input on top")
        points.append((top, resolve))
    return sorted(points)


# PLOTS
def plot_linearity(pyplot, converter, path, corner):
    _, _, dnl, inl = model.static_figures(converter)
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    upper.plot(np.arange(1, CODE_MAX), dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, CODE_MAX + 1), inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"Model at {corner}, extracted array, no noise or mismatch", fontsize=9)
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    save(pyplot, figure, path)


def plot_spectrum(pyplot, bench, converter, figures, path, corner):
    codes = bench.sine_codes(converter)
    _, enob, sfdr = bench.sine_figures(codes, bench.CYCLES)
    if abs(enob - figures["enob_bits"]) > 2e-3 or abs(sfdr - figures["sfdr_db"]) > 0.02:
        raise RunError(f"model at {corner}: rebuilt sine gives {enob:.3f} bits and {sfdr:.2f} dB against "
                       f"{figures['enob_bits']} bits and {figures['sfdr_db']} dB printed")
    level = spectrum_dbfs(codes)
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    axes.plot(np.arange(level.size)[1:] / bench.POINTS, level[1:], linewidth=0.5)
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 0.5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model at {corner}, {bench.POINTS} points, ENOB {enob:.2f} bits, SFDR {sfdr:.1f} dB",
                   fontsize=9)
    axes.grid(linewidth=0.3)
    save(pyplot, figure, path)
    return enob, sfdr


def plot_rollover(pyplot, records, path):
    figure, axes = pyplot.subplots(figsize=(7.6, 3.2))
    rollover = np.arange(1, ROLLOVERS + 1)
    for corner, record in records.items():
        line, = axes.plot(rollover, record["model_rollover_dnl"], linewidth=0.8, label=f"{corner} model")
        axes.plot(rollover, record["transistor_rollover_dnl"], "o", markersize=3, color=line.get_color(),
                  fillstyle="none", label=f"{corner} transistors")
    axes.set_xlabel("rollover (code 32m-1 to 32m)")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title("Rollover DNL, extracted array", fontsize=9)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.grid(linewidth=0.3)
    save(pyplot, figure, path)


def plot_comparator(pyplot, points, path):
    top, resolve = np.array(points).T
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(top, resolve, "o-", markersize=3, linewidth=0.8)
    axes.set_xlabel("top plate difference at the clock edge (mV)")
    axes.set_ylabel("resolve time (ns)")
    axes.set_title("Comparator at ss_cold, after a large decision of the other sign", fontsize=9)
    axes.grid(linewidth=0.3, which="both")
    save(pyplot, figure, path)


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": "made by scripts/datasheet.py (make datasheet)"})
    pyplot.close(figure)


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    runs, plots = Path(argv[1]), Path(argv[2])
    try:
        records, figures, converters = {}, {}, {}
        for corner in CORNERS:
            records[corner], figures[corner] = read_model_run(runs, corner)
            converters[corner] = rebuild(records[corner])
            check_rebuilt(converters[corner], figures[corner], corner)
        points = comparator_sweep(runs / "comp_sweep")
        worst = worst_corner({corner: figures[corner]["enob_bits"] for corner in CORNERS})

        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot

        bench = load_model_bench()
        plots.mkdir(parents=True, exist_ok=True)
        plot_linearity(pyplot, converters["tt"], plots / "datasheet_linearity.png", "tt")
        enob, sfdr = plot_spectrum(pyplot, bench, converters[worst], figures[worst],
                                   plots / "datasheet_spectrum.png", worst)
        plot_rollover(pyplot, records, plots / "datasheet_rollover.png")
        plot_comparator(pyplot, points, plots / "datasheet_comparator.png")
    except (RunError, ValueError, ImportError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    print(f"worst corner for ENOB: {worst}, {enob:.3f} bits, SFDR {sfdr:.2f} dB")
    for top, resolve in points:
        print(f"comparator at ss_cold: {top:.4f} mV resolves in {resolve:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
