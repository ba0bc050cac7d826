"""Eye at the slicer input from a lane run, folded on the sampling clock."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from stolvo import measure
from stolvo.lane import PROBES, UI_S


def fold_on_clock(time_s, voltage_v, clock_edges_s, window_s):
    """Traces of voltage_v from -window_s to +window_s around each clock edge."""
    offsets_s = np.linspace(-window_s, window_s, 241)
    traces = [measure.sample_at(time_s, voltage_v, edge + offsets_s)
              for edge in clock_edges_s
              if edge - window_s > time_s[0] and edge + window_s < time_s[-1]]
    return offsets_s, np.array(traces)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stolvo.plot_eye")
    parser.add_argument("run_dir", type=Path, help="folder of a lane run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--after-ns", type=float, default=6.5)
    parser.add_argument("--output", type=Path, default=Path("doc/plots/eye_tt.png"))
    args = parser.parse_args(argv)

    waves = measure.read_wrdata(args.run_dir / "lane_waves.txt", list(PROBES.values()))
    time_s = waves["time"]
    rx_v = waves[PROBES["rx_pad"]]

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    for clock, colour in (("ckp", "tab:blue"), ("ckn", "tab:orange")):
        edges = measure.crossing_times(time_s, waves[PROBES[clock]], args.vdd / 2, "rise")
        edges = edges[edges > args.after_ns * 1e-9]
        offsets_s, traces = fold_on_clock(time_s, rx_v, edges, UI_S)
        for trace in traces:
            axis.plot(offsets_s / UI_S, trace * 1e3, color=colour, linewidth=0.4, alpha=0.5)
    axis.axvline(0.0, color="black", linewidth=0.8)
    axis.set_xlabel("time from the sampling edge (UI)")
    axis.set_ylabel("slicer input (mV)")
    axis.set_title(f"Slicer input at {args.corner}, folded on both slicer clocks (schematic)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
