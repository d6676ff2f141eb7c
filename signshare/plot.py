"""Plot of the held correlation output and the decisions from a function bench run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from signshare import post, waves  # noqa: E402

# the main job runs at the typical corner
TYPICAL_VDD = 1.2


def plot(source, target, title=None):
    data = waves.read_wrdata(source, required=["time", "v(outp)", "v(outn)", "v(hold)",
                                               "v(bit)", "v(bit_valid)"])
    time_us = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.6), dpi=100,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time_us, 1e3 * (data["v(outp)"] - data["v(outn)"]), linewidth=0.8)
    top.set_ylabel("OUTP - OUTN (mV)")
    top.grid(alpha=0.3)
    if title:
        top.set_title(title, fontsize=9)
    bottom.plot(time_us, data["v(hold)"], label="HOLD", linewidth=0.8)
    bottom.plot(time_us, data["v(bit_valid)"] + 1.4, label="BIT_VALID", linewidth=0.8)
    bottom.plot(time_us, data["v(bit)"] + 2.8, label="BIT", linewidth=0.8)
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return post.decisions(data["time"], data["v(bit)"], data["v(bit_valid)"], TYPICAL_VDD)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m signshare.plot FUNCTION.dat OUT.png", file=sys.stderr)
        return 2
    try:
        decided = plot(argv[0], argv[1])
    except waves.WaveError as error:
        print(f"signshare.plot: {error}", file=sys.stderr)
        return 1
    for symbol, bit in enumerate(decided):
        print(f"decision of symbol {symbol}: BIT = {bit}")
    print(f"plot written to {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
