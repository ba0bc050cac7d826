"""Worst-case eye height of the model against sampling phase at every stored corner."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from stolvo import model

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
CORNERS = ("tt", "ss", "ss_cold", "ff")
SCAN_STEP_S = 0.5e-12


def height_scan(link, scan_step_s=SCAN_STEP_S):
    """Phases over one UI from the model's crossing and the worst-case height at each."""
    phases_s = link.crossing_s + np.arange(0.0, link.ui_s + scan_step_s / 2, scan_step_s)
    lowest_one_v, highest_zero_v = link.worst_levels(phases_s)
    return phases_s - link.crossing_s, lowest_one_v - highest_zero_v


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stolvo.plot_margins")
    parser.add_argument("--cases", type=Path, default=CASES, help="folder of corner_<corner>.json files")
    parser.add_argument("--output", type=Path, default=Path("doc/plots/margin_scan.png"))
    args = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(7.5, 5), dpi=80)
    for corner in CORNERS:
        path = args.cases / f"corner_{corner}.json"
        link = model.LinkModel.from_corner_data(json.loads(path.read_text()))
        phases_s, height_v = height_scan(link)
        axis.plot(phases_s / link.ui_s, height_v * 1e3, label=corner)
        best = int(np.argmax(height_v))
        print(f"{corner}: worst-case height {height_v[best] * 1e3:.1f} mV at {phases_s[best] / link.ui_s:.3f} UI")
    axis.axhline(0.0, color="black", linewidth=0.8)
    axis.set_xlabel("sampling phase from the crossing (UI)")
    axis.set_ylabel("worst-case eye height (mV)")
    axis.set_title("Model worst-case eye height, both neighbours switching,\n"
                   "from the stored block runs of each corner", fontsize=10)
    axis.set_ylim(bottom=-100)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
