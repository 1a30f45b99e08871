import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from embis import model  # noqa: E402
from embis.linearity import rollover_dnl  # noqa: E402
from embis.readout import read_dac_codes  # noqa: E402

USAGE = "usage: model_montecarlo.py MODEL_JSON DAC_RUNS_FOLDER [RUNS]"
SEED = 7
LIMIT = 0.5
MIM_SLOPE = 0.0047  # relative sigma of a MIM times sqrt(area in um2), from the kit's model


def mim_sigma(capacitance, area_ff_um2):
    """Relative sigma of one MIM, whose whole capacitance is its grown area times the area term."""
    return MIM_SLOPE / math.sqrt(capacitance / area_ff_um2)


def model_runs(record, runs, seed=SEED):
    """Worst |rollover DNL| and the midscale DNL of each Monte Carlo run of the model."""
    side = model.SplitArray(**record["array"])
    unit = mim_sigma(side.c0, record["mim"]["area"])
    bridge = mim_sigma(side.cb_mim, record["mim"]["area"])
    rng = np.random.default_rng(seed)
    worst, midscale = np.zeros(runs), np.zeros(runs)
    for run in range(runs):
        converter = model.Converter(model.with_mismatch(side, rng, unit, bridge),
                                    model.with_mismatch(side, rng, unit, bridge))
        dnl = model.rollover(converter)
        worst[run], midscale[run] = np.max(np.abs(dnl)), dnl[15]
    return worst, midscale, unit


def transistor_runs(folder):
    """The same figures from every sample folder of a dac bench run."""
    worst, midscale = [], []
    for sample in sorted(Path(folder).glob("*_sample_*")):
        topp, topn = read_dac_codes(sample / "dac_codes.txt")
        dnl = rollover_dnl({code: topp[code] - topn[code] for code in topp})
        worst.append(np.max(np.abs(dnl)))
        midscale.append(dnl[15])
    if not worst:
        raise ValueError(f"no sample folders in {folder}")
    return np.array(worst), np.array(midscale)


def describe(name, worst, midscale):
    passed = int(np.sum(worst <= LIMIT))
    print(f"{name}: {len(worst)} runs, {passed} with every rollover within {LIMIT} LSB "
          f"({passed / len(worst):.4f}); worst |DNL| median {np.median(worst):.3f}, "
          f"90 % {np.percentile(worst, 90):.3f}, largest {np.max(worst):.3f} LSB; "
          f"midscale DNL mean {np.mean(midscale):+.3f}, sigma {np.std(midscale, ddof=1):.3f} LSB")
    return passed / len(worst)


def main(argv):
    if len(argv) not in (3, 4):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        record = json.loads(Path(argv[1]).read_text())
        runs = int(argv[3]) if len(argv) == 4 else 2000
        worst, midscale, unit = model_runs(record, runs)
        transistor_worst, transistor_midscale = transistor_runs(argv[2])
    except (OSError, KeyError, ValueError) as error:
        print(f"model_montecarlo: {error}", file=sys.stderr)
        return 1

    print(f"corner {record['corner']}, unit MIM sigma {unit * 100:.4f} %")
    yield_model = describe("model", worst, midscale)
    describe("transistors", transistor_worst, transistor_midscale)
    count = len(transistor_worst)
    needed = math.ceil(0.95 * count)
    chance = sum(math.comb(count, k) * yield_model ** k * (1 - yield_model) ** (count - k)
                 for k in range(needed, count + 1))
    print(f"chance that {count} runs of the model give {needed} or more passes: {chance:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
