# ------------------------------------------------------------------
# plots.py  Datasheet curves from a sign-off run
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .model import Ladder  # noqa: E402
from .raw import RawFileError, read_traces  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
SIZE = (6.4, 3.6)
DPI = 100


class PlotError(RuntimeError):
    pass


def raw_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise PlotError(f"{path}: no such file; run signoff on signoff/tatune.toml first")
    return path


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


# ------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------

def response(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_traces(raw_file(run, "ac", corner, "ac.raw"), ["v(voutp)", "v(voutn)"])
        gain = np.abs(data["v(voutp)"] - data["v(voutn)"])
        axis.semilogx(data["frequency"], 20 * np.log10(gain / gain[0]), color=COLOURS[corner],
                      linewidth=1, label=corner)

    # ideal ladder, design values
    ladder = Ladder.ideal()
    frequency = np.geomspace(1e3, 30e6, 2000)
    ideal = np.abs(ladder.response(frequency))
    axis.semilogx(frequency, 20 * np.log10(ideal / ladder.dc_gain()), "k--", linewidth=1,
                  label="ideal ladder")

    # limits
    axis.plot([2e6, 20e6], [-18, -18], color="grey", linewidth=2)
    axis.axvspan(0.96e6, 1.04e6, color="grey", alpha=0.2)
    axis.set_xlim(1e4, 30e6)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain (dB, to DC)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    save(figure, out / "response.png")


# ------------------------------------------------------------------
# Input-referred noise density
# ------------------------------------------------------------------

def noise(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_traces(raw_file(run, "noise", corner, "noise.raw"), ["inoise_spectrum"])
        axis.loglog(data["frequency"], data["inoise_spectrum"] * 1e9, color=COLOURS[corner],
                    linewidth=1, label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise (nV/rtHz, differential)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "noise.png")


# ------------------------------------------------------------------
# Test-mode start
# ------------------------------------------------------------------

def testmode(run, out, corner="tt"):
    names = ["v(x1.n3p)", "v(x1.n1p)", "v(osc)"]
    data = read_traces(raw_file(run, "testmode", corner, "testmode.raw"), names)
    time = data["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, (data["v(x1.n3p)"] - data["v(x1.n1p)"]) * 1e3, color="black", linewidth=0.5)
    upper.set_ylabel("v(n3p) - v(n1p) (mV)")
    upper.grid(True, linewidth=0.3)
    lower.plot(time, data["v(osc)"], color="tab:blue", linewidth=0.5)
    lower.set_ylabel("osc (V)")
    lower.set_xlabel(f"Time (us), {corner}, 10 mV step at 2 us")
    lower.set_xlim(0, 40)
    lower.grid(True, linewidth=0.3)
    save(figure, out / "testmode.png")


# ------------------------------------------------------------------
# Routed counter
# ------------------------------------------------------------------

def counter(run, out, picture=ROOT / "build/flow/counter.png"):
    """The flow's own picture of the routed counter (make flow), drawn small."""
    if not Path(picture).is_file():
        raise PlotError(f"{picture}: no such file; run make flow first")
    figure, axis = plt.subplots(figsize=(4, 4))
    axis.imshow(plt.imread(picture))
    axis.set_axis_off()
    save(figure, out / "counter.png")


PLOTS = {"response": response, "noise": noise, "testmode": testmode, "counter": counter}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tatune.plots")
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff/tatune",
                        help="folder of a signoff run of signoff/tatune.toml")
    parser.add_argument("--out", default=ROOT / "doc", type=Path)
    parser.add_argument("--only", choices=sorted(PLOTS), action="append")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.only or PLOTS:
            PLOTS[name](arguments.run, arguments.out)
    except (PlotError, RawFileError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
