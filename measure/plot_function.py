#!/usr/bin/env python3
"""Plot of the whole-circuit transient: amp_out, the far end of the cable and rst.

usage: plot_function.py RUN_FOLDER OUT.png   (RUN_FOLDER holds function.txt)
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import MeasureError, read_wrdata, require  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    path = os.path.join(argv[0], "function.txt")
    try:
        w = read_wrdata(path)
        require(w, ["v(amp_out)", "v(far)", "v(rst)", "v(vth_hi)", "v(vth_lo)"], path)
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    t = w[next(iter(w))] * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                           gridspec_kw={"height_ratios": [3, 1]})
    ax[0].plot(t, w["v(amp_out)"], label="amp_out")
    ax[0].plot(t, w["v(far)"], label="cable far end")
    # the thresholds as the record holds them (their one source: benches/include/thresholds.sp)
    for name in ("v(vth_hi)", "v(vth_lo)"):
        ax[0].axhline(float(w[name].mean()), color="grey", ls=":", lw=0.8)
    ax[0].set_ylabel("V")
    ax[0].legend(loc="upper left", fontsize=8)
    ax[0].set_title("alfchargepreamp, whole circuit at tt (schematic, benches/function.sp)",
                    fontsize=9)
    ax[1].plot(t, w["v(rst)"], color="k", lw=0.8)
    ax[1].set_ylabel("rst (V)")
    ax[1].set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(argv[1], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
