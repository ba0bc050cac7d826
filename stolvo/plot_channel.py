import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

from matplotlib.figure import Figure

from stolvo import channel

ROOT = Path(__file__).resolve().parents[1]
KIT = Path("/opt/pdk/asap7")

CORNERS = {
    "tt": ("TT", 25, 0.70, 1.0),
    "ss": ("SS", 105, 0.665, 1.2),
    "ff": ("FF", 0, 0.735, 0.8),
}


def sweep(folder, corner):
    model, temperature, vdd, scale = CORNERS[corner]
    deck = folder / f"sweep_{corner}.sp"
    deck.write_text(
        f"channel sweep {corner}\n"
        f".include {KIT}/models/ngspice/7nm_{model}.pm\n"
        f".temp {temperature}\n"
        f".param vdd={vdd} res_scale={scale} cap_scale={scale} wire_scale=1 vt_sigma_fin=0.025\n"
        f".include {ROOT}/benches/channel_lines.sp\n"
        "Vsource source 0 dc 0 ac 1\n"
        "Rsource source in 50\n"
        "Xline in out line2mm\n"
        "Rload out 0 50\n"
        ".control\n"
        "ac lin 400 50meg 20g\n"
        f"wrdata sweep_{corner}.txt v(out) v(source)\n"
        ".endc\n"
        ".end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise RuntimeError(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return channel.read_ac_s21(folder / f"sweep_{corner}.txt")


def plot(folder, output):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {KIT}/models/osdi/bsimcmg.osdi\n")
    figure = Figure(figsize=(6, 3.6), dpi=100)
    axes = figure.subplots()
    for corner, style in (("ff", ":"), ("tt", "-"), ("ss", "--")):
        frequency_hz, s21 = sweep(folder, corner)
        axes.plot(frequency_hz / 1e9, -channel.loss_db(s21), style, label=corner)
    axes.axvline(8, color="0.6", linewidth=0.8)
    axes.axhline(-2.5, color="0.6", linewidth=0.8)
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("line2mm between 50 ohm ports")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=Path, nargs="?", default=ROOT / "doc" / "plots" / "channel_loss.png")
    parser.add_argument("--work", type=Path, help="run folder for ngspice, a temporary one if not given")
    arguments = parser.parse_args()
    if arguments.work:
        arguments.work.mkdir(parents=True, exist_ok=True)
        plot(arguments.work, arguments.output)
    else:
        with tempfile.TemporaryDirectory() as folder:
            plot(Path(folder), arguments.output)


if __name__ == "__main__":
    sys.exit(main())
