"""Sampling phase and vctl of one lock run, from the waveforms that the lock bench leaves in its run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lock  # noqa: E402
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    table = measure.read_table(args.folder / "lock.txt", ["v(din)", "v(xdut.ck)", "v(xdut.vctl)"])
    time = table["time"]
    half = args.vdd / 2
    transitions = measure.crossings(time, table["v(din)"], half, "both", 0.1 * args.vdd)
    clocks = measure.crossings(time, table["v(xdut.ck)"], half, "rise", 0.1 * args.vdd)
    phases = measure.sampling_phases(transitions, clocks)
    first = transitions[0]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    upper.plot([(t - first) * 1e6 for t, _ in phases], [p for _, p in phases], ".", markersize=2)
    for bound in (-0.15, 0.15):
        upper.axhline(bound, color="grey", linewidth=0.8, linestyle="--")
    upper.set_ylabel("sampling phase (UI)")
    upper.set_ylim(-0.5, 0.5)
    lower.plot([(t - first) * 1e6 for t in time], table["v(xdut.vctl)"], linewidth=0.8)
    lower.set_ylabel("vctl (V)")
    lower.set_xlabel("time from the first returning transition (us)")
    lower.set_xlim(-0.05, (time[-1] - first) * 1e6)
    if args.title:
        upper.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)


if __name__ == "__main__":
    main()
