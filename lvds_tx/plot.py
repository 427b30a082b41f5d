"""Eye diagram and common mode of a prbs bench run, as a PNG for the documents.

python3 -m lvds_tx.plot RUN_FOLDER OUTPUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import eye, post, prbs  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, target = Path(argv[0]), Path(argv[1])
    _, time, outp, outn, period, result, start, stop = post.prbs_run(folder)
    bits = prbs.measured()[1]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)

    # eye folded over two bits, centred on the sampling phase
    shift = result.centre - period
    for index in range(len(bits) - 2):
        begin = start + index * period + shift
        window = (time >= begin) & (time <= begin + 2 * period)
        left.plot((time[window] - begin) * 1e12, 1e3 * (outp - outn)[window], color="tab:blue", linewidth=0.4, alpha=0.5)
    left.set_xlabel("time in two bits (ps)")
    left.set_ylabel("VOUTP − VOUTN (mV)")
    left.set_title(f"eye, {1e-9 / period:g} Gb/s: {1e3 * result.height:.0f} mV")

    inside = (time >= start) & (time <= stop)
    right.plot(time[inside] * 1e9, (outp + outn)[inside] / 2, color="tab:orange", linewidth=0.6)
    right.set_xlabel("time (ns)")
    right.set_ylabel("(VOUTP + VOUTN)/2 (V)")
    right.set_title(f"common mode: {1e3 * eye.ripple(time, (outp + outn) / 2, start, stop):.0f} mV p-p")

    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
