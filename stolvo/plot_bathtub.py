import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from stolvo import model

FLOOR_BER = 1e-40


def centre_codes(link):
    """Trim code nearest the eye centre (slicer A's instants) and each slicer's reference
    code nearest the centre reference."""
    phase_s, reference_v, _ = link.eye_centre()
    trim = min(range(link.trim_codes), key=lambda code: abs(link.sampling_phase_s("a", code) - phase_s))
    references = {slicer: int(np.argmin(np.abs(link.reference_table_v[slicer] - reference_v)))
                  for slicer in model.SLICERS}
    return trim, references


def bathtub(link, slicer, trim_code, ref_code, noise_v_rms, jitter_s_rms, scan_step_s=model.SCAN_STEP_S):
    """Phases over two UI around the slicer's sampling phase and the BER estimate at each."""
    centre_s = link.sampling_phase_s(slicer, trim_code)
    count = int(round(link.ui_s / scan_step_s))
    phases_s = centre_s + np.arange(-count, count + 1) * scan_step_s
    margin_v = model.margins_v(link, slicer, trim_code, ref_code, phases_s)
    q = model.bathtub_q(margin_v, scan_step_s, noise_v_rms, jitter_s_rms)
    return phases_s, model.ber_from_q(q)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stolvo.plot_bathtub")
    parser.add_argument("corner_data", type=Path, help="corner_data.json of a block run")
    parser.add_argument("--trim", type=int, help="trim code (default: nearest the eye centre)")
    parser.add_argument("--ref-a", type=int, help="reference code of slicer A (default: centre)")
    parser.add_argument("--ref-b", type=int, help="reference code of slicer B (default: centre)")
    parser.add_argument("--noise-mv", type=float, default=2.0, help="rms input noise")
    parser.add_argument("--jitter-ps", type=float, default=0.5, help="rms random jitter")
    parser.add_argument("--output", type=Path, default=None)
    args = parser.parse_args(argv)

    data = json.loads(args.corner_data.read_text())
    link = model.LinkModel.from_corner_data(data)
    trim, references = centre_codes(link)
    trim = trim if args.trim is None else args.trim
    references = {"a": references["a"] if args.ref_a is None else args.ref_a,
                  "b": references["b"] if args.ref_b is None else args.ref_b}
    noise_v_rms = args.noise_mv * 1e-3
    jitter_s_rms = args.jitter_ps * 1e-12
    output = args.output or Path(f"doc/plots/bathtub_{link.corner}.png")

    figure, axis = plt.subplots(figsize=(7.5, 5), dpi=80)
    for slicer, colour in (("a", "tab:blue"), ("b", "tab:orange")):
        phases_s, ber = bathtub(link, slicer, trim, references[slicer], noise_v_rms, jitter_s_rms)
        axis.semilogy(phases_s / link.ui_s, np.maximum(ber, FLOOR_BER), color=colour,
                      label=f"slicer {slicer.upper()}, reference code {references[slicer]}")
        axis.axvline(link.sampling_phase_s(slicer, trim) / link.ui_s, color=colour, linewidth=0.8, linestyle="--")
        estimate = model.eye_estimate(link, slicer, trim, references[slicer], noise_v_rms, jitter_s_rms)
        print(estimate.describe())
    axis.axhline(1e-15, color="black", linewidth=0.8)
    axis.set_ylim(FLOOR_BER, 1.0)
    axis.set_xlabel("sampling phase from the bit boundary (UI)")
    axis.set_ylabel("BER estimate")
    axis.set_title(f"Model bathtub at {link.corner}, trim code {trim}\n"
                   f"estimate with {args.noise_mv:g} mV rms noise and {args.jitter_ps:g} ps rms jitter",
                   fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
