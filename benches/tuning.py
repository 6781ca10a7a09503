"""tuning: the VCO's frequency against vtune for each band code, five points from end to end, each a
settled run of the vco bench from the operating point."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import vco  # noqa: E402
from runner import RUN, VDD  # noqa: E402

POINTS = 5


def main():
    rows = []
    for band in range(4):
        for vtune in np.linspace(0.1, VDD - 0.1, POINTS):
            run = vco.settled_run(f"b{band}_{vtune:.3f}", band, round(float(vtune), 4))
            if not run["started"]:
                raise measure.MeasureError(f"band {band} at vtune {vtune:.3f} V did not start")
            rows.append((band, vtune, run["f"] / 1e9))
            print(f"f_b{band}_{int(round(vtune * 1000))}mv_ghz = {run['f'] / 1e9:.6g}")
    np.savetxt(RUN / "tuning.csv", np.array(rows), delimiter=",", header="band,vtune_v,f_ghz", comments="", fmt="%.6g")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"tuning: {error}")
