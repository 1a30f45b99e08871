"""Rollover DNL of the dac bench from the top-plate voltages it wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from embis.linearity import rollover_codes, rollover_dnl  # noqa: E402
from embis.readout import read_dac_codes  # noqa: E402

FAIL_LSB = 99.0


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "dac_codes.txt"
    try:
        topp, topn = read_dac_codes(path)
        # a failed measure leaves 1e9 V behind, far outside the supplies
        for code in rollover_codes():
            for side in (topp, topn):
                if not -0.5 < side[code] < 2.0:
                    raise ValueError(f"code {code} was not measured")
        diff = {code: topp[code] - topn[code] for code in topp}
        dnl = rollover_dnl(diff)
        dnl_p = rollover_dnl(topp)
        dnl_n = rollover_dnl({code: -value for code, value in topn.items()})
    except (OSError, KeyError, ValueError) as error:
        print(f"dac_post: {error}", file=sys.stderr)
        print(f"rollover_dnl_lsb = {FAIL_LSB}")
        print("rollover_pass = 0")
        return 1

    worst = float(np.max(np.abs(dnl)))
    print(f"rollover_dnl_lsb = {worst:.4f}")
    print(f"rollover_pass = {int(bool(np.all(np.abs(dnl) <= 0.5)))}")
    print(f"rollover_dnl_p_lsb = {float(np.max(np.abs(dnl_p))):.4f}")
    print(f"rollover_dnl_n_lsb = {float(np.max(np.abs(dnl_n))):.4f}")
    print(f"lsb_mv = {(diff[1023] - diff[0]) / 1023 * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
