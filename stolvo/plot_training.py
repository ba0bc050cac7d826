import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from stolvo import logic_bench, training

STEP_LABELS = {"density": "density", "deskew": "deskew", "reference": "reference",
               "deskew_again": "deskew again", "divider_reset": "", "word_boundary": "",
               "check": ""}


def code_traces(result):
    """Times in µs from reset release and codes of each code output."""
    traces = {}
    for time_ns, name, code in result.trace:
        times, codes = traces.setdefault(name, ([], []))
        times.append(max(0.0, (time_ns - result.release_ns) / 1e3))
        codes.append(code)
    return traces


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stolvo.plot_training")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--cases", type=Path, default=logic_bench.CASES_FOLDER)
    parser.add_argument("--data", default="block-run corner data", help="source named in the title")
    parser.add_argument("--work", type=Path, default=Path("build/plot_training"))
    parser.add_argument("--output", type=Path, default=Path("doc/plots/training_ss.png"))
    args = parser.parse_args(argv)

    data = logic_bench.load_corner(args.corner, args.cases)
    result = training.train(data, args.work, training.Case(name=f"corner_{args.corner}"))
    end_us = result.simulated_us

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, colour in (("trim", "tab:blue"), ("ref_a", "tab:orange"), ("ref_b", "tab:green")):
        times_us, codes = code_traces(result)[name]
        axis.step(times_us + [end_us], codes + [codes[-1]], where="post", color=colour,
                  linewidth=0.9, label=name)

    # Step boundaries from the logic's step register
    for time_ns, step in result.steps:
        start_us = (time_ns - result.release_ns) / 1e3
        if step in STEP_LABELS and start_us >= 0:
            axis.axvline(start_us, color="grey", linewidth=0.5, linestyle=":")
            axis.text(start_us + 0.03, 84, STEP_LABELS[step], fontsize=7, rotation=90,
                      va="top", color="dimgrey")
    if result.locked:
        axis.axvline(result.training_us, color="black", linewidth=0.8)
        axis.text(result.training_us + 0.03, 2, f"lock {result.training_us:.2f} µs", fontsize=7)

    axis.set_xlim(0, end_us)
    axis.set_ylim(0, 85)
    axis.set_xlabel("time from reset release (µs)")
    axis.set_ylabel("code")
    axis.set_title(f"Training at {args.corner}, RTL around the link model on {args.data}", fontsize=9)
    axis.legend(loc="center right", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
