import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from stolvo import channel

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "benches" / "channel_lines.sp"
KIT = Path("/opt/pdk/asap7")

HEADER = f"""\
.include {KIT}/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_scale=1 vt_sigma_fin=0.025
.include {LIBRARY}
"""

PORTS = """\
Rsource source in 50
Xline in out line2mm
Rload out 0 50
"""

RISE_S = 2e-12
POSITIVE_START_S = 100e-12
STEP_UP_S = 600e-12
NEGATIVE_START_S = 1200e-12
WINDOW_S = 400e-12


def source_waveform():
    ui = channel.UNIT_INTERVAL_S
    points = [(0, 0), (POSITIVE_START_S, 0), (POSITIVE_START_S + RISE_S, 1),
              (POSITIVE_START_S + ui, 1), (POSITIVE_START_S + ui + RISE_S, 0),
              (STEP_UP_S, 0), (STEP_UP_S + RISE_S, 1),
              (NEGATIVE_START_S, 1), (NEGATIVE_START_S + RISE_S, 0),
              (NEGATIVE_START_S + ui, 0), (NEGATIVE_START_S + ui + RISE_S, 1)]
    return " ".join(f"{t * 1e12:.4g}p {v}" for t, v in points)


def run_deck(folder, name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(f"channel {name}\n{HEADER}{body}.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed on {name}:\n{log[-2000:]}")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if shutil.which("ngspice") is None or not KIT.is_dir():
        pytest.fail("ngspice or the ASAP7 kit is missing, so the channel cannot be simulated")
    folder = tmp_path_factory.mktemp("channel")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {KIT}/models/osdi/bsimcmg.osdi\n")

    run_deck(folder, "ac", "Vsource source 0 dc 0 ac 1\n" + PORTS
             + ".control\nac lin 4000 50meg 200g\nwrdata ac.txt v(out) v(source)\n.endc\n")
    run_deck(folder, "tran", f"Vsource source 0 pwl({source_waveform()})\n" + PORTS
             + ".control\ntran 0.25p 1.8n 0 0.25p\nwrdata tran.txt v(out) v(source)\n.endc\n")

    run_deck(folder, "bundle", "Vsource source 0 dc 0 ac 1\nRsource source v_in 50\n"
             "Xbundle a_in v_in b_in a_out v_out b_out bundle2mm\n"
             "Ra_in a_in 0 50\nRb_in b_in 0 50\nRa_out a_out 0 50\nRb_out b_out 0 50\nRv_out v_out 0 50\n"
             ".control\nac lin 400 50meg 20g\nwrdata through.txt v(v_out) v(source)\n"
             "wrdata near.txt v(a_in) v(source)\nwrdata far.txt v(b_out) v(source)\n.endc\n")

    frequency_hz, s21 = channel.read_ac_s21(folder / "ac.txt")
    time_s, out_v, _ = channel.read_transient(folder / "tran.txt")
    return folder, frequency_hz, s21, time_s, out_v


def reference_pulse(frequency_hz, s21):
    time_s, pulse_v = channel.pulse_response(frequency_hz, s21, rise_s=RISE_S)
    keep = time_s < WINDOW_S
    return time_s[keep], pulse_v[keep]


def measured_pulse(time_s, out_v, start_s):
    return channel.transient_pulse_response(time_s, out_v, start_s, WINDOW_S)


# LADDER AND FIT

def test_deck_matches_the_ladder_model(runs):
    _, frequency_hz, s21, _, _ = runs
    line = channel.fit_line()
    for target_hz in (1e9, 8e9, 20e9):
        k = int(np.argmin(abs(frequency_hz - target_hz)))
        model = channel.s21_from_abcd(channel.ladder_abcd(frequency_hz[k:k + 1], line))[0]
        assert abs(s21[k] / model - 1) < 0.003


def test_loss_at_8_ghz(runs):
    _, frequency_hz, s21, _, _ = runs
    k = int(np.argmin(abs(frequency_hz - 8e9)))
    assert channel.loss_db(s21[k]) == pytest.approx(2.5, abs=0.02)


def test_fit_meets_its_targets():
    line = channel.fit_line()
    abcd = channel.ladder_abcd(np.array([8e9]), line)
    assert channel.loss_db(channel.s21_from_abcd(abcd))[0] == pytest.approx(2.5, abs=1e-4)
    assert np.sqrt(line.inductance_h_per_m / line.capacitance_f_per_m) == pytest.approx(50)
    assert np.sqrt(line.inductance_h_per_m * line.capacitance_f_per_m) == pytest.approx(6.7e-9)


def test_skin_pairs_follow_the_resistance_law():
    line = channel.fit_line()
    frequency_hz = np.geomspace(0.1e9, 50e9, 40)
    ladder = channel.series_impedance_ohm_per_m(frequency_hz, line).real
    law = channel.skin_resistance_ohm_per_m(frequency_hz, line)
    assert np.max(abs(ladder / law - 1)) < 0.05
    assert law[-1] / line.resistance_dc_ohm_per_m == pytest.approx(np.sqrt(1 + 50e9 / 4e9))


def test_bundle_victim_and_crosstalk(runs):
    folder = runs[0]
    frequency_hz, through = channel.read_ac_s21(folder / "through.txt")
    _, near = channel.read_ac_s21(folder / "near.txt")
    _, far = channel.read_ac_s21(folder / "far.txt")
    k = int(np.argmin(abs(frequency_hz - 8e9)))
    assert channel.loss_db(through[k]) == pytest.approx(2.5, abs=0.1)
    assert 20 < channel.loss_db(near[k]) < 32
    assert 20 < channel.loss_db(far[k]) < 32


# PULSE RESPONSE

def test_transient_matches_inverse_fft(runs):
    _, frequency_hz, s21, time_s, out_v = runs
    grid_s, reference_v = reference_pulse(frequency_hz, s21)
    _, measured_v = measured_pulse(time_s, out_v, POSITIVE_START_S)
    comparison = channel.compare_pulses(grid_s, reference_v, measured_v)
    assert comparison.agrees(), comparison


def test_halved_s21_fails(runs):
    _, frequency_hz, s21, time_s, out_v = runs
    grid_s, reference_v = reference_pulse(frequency_hz, s21 / 2)
    _, measured_v = measured_pulse(time_s, out_v, POSITIVE_START_S)
    assert not channel.compare_pulses(grid_s, reference_v, measured_v).agrees()


def test_falling_edge_pulse_fails(runs):
    _, frequency_hz, s21, time_s, out_v = runs
    grid_s, reference_v = reference_pulse(frequency_hz, s21)
    _, measured_v = measured_pulse(time_s, out_v, NEGATIVE_START_S)
    assert not channel.compare_pulses(grid_s, reference_v, measured_v).agrees()


def test_time_reversed_pulse_fails(runs):
    _, frequency_hz, s21, time_s, out_v = runs
    grid_s, reference_v = reference_pulse(frequency_hz, s21)
    _, measured_v = measured_pulse(time_s, out_v, POSITIVE_START_S)
    assert not channel.compare_pulses(grid_s, reference_v, measured_v[::-1]).agrees()


def test_through_gives_half_the_source_pulse():
    frequency_hz = 50e6 * np.arange(1, 4001)
    time_s, pulse_v = channel.pulse_response(frequency_hz, np.ones(4000), rise_s=10e-12)
    height_v, _ = channel.peak(time_s, pulse_v)
    area_v_s = np.sum(pulse_v) * (time_s[1] - time_s[0])
    assert height_v == pytest.approx(0.5, abs=0.03)
    assert area_v_s == pytest.approx(0.5 * channel.UNIT_INTERVAL_S, rel=0.01)


def test_delay_is_measured_with_its_sign():
    frequency_hz = 50e6 * np.arange(1, 4001)
    delay_s = 20e-12
    smooth = np.exp(-(frequency_hz / 20e9) ** 2 - 2j * np.pi * frequency_hz * 50e-12)
    time_s, through_v = channel.pulse_response(frequency_hz, smooth)
    _, delayed_v = channel.pulse_response(frequency_hz, smooth * np.exp(-2j * np.pi * frequency_hz * delay_s))
    keep = time_s < WINDOW_S
    comparison = channel.compare_pulses(time_s[keep], through_v[keep], delayed_v[keep])
    assert comparison.delay_s == pytest.approx(delay_s, abs=0.1e-12)
    assert not comparison.agrees()


def test_delay_sign_in_both_orders():
    time_s = np.arange(800) * 0.25e-12
    early_v = np.exp(-((time_s - 50e-12) / 10e-12) ** 2)
    late_v = np.exp(-((time_s - 54e-12) / 10e-12) ** 2)
    assert channel.compare_pulses(time_s, early_v, late_v).delay_s == pytest.approx(4e-12, abs=0.05e-12)
    assert channel.compare_pulses(time_s, late_v, early_v).delay_s == pytest.approx(-4e-12, abs=0.05e-12)


def test_sweep_off_the_fft_grid_raises():
    frequency_hz = np.geomspace(1e7, 2e11, 400)
    with pytest.raises(channel.ChannelDataError):
        channel.pulse_response(frequency_hz, np.ones(400))


# BAD INPUT

def test_missing_ac_result_raises(tmp_path):
    with pytest.raises(channel.ChannelDataError):
        channel.read_ac_s21(tmp_path / "absent.txt")


def test_garbled_ac_result_raises(tmp_path):
    text = tmp_path / "text.txt"
    text.write_text("frequency re im\n1e9 oops 0.1 1e9 1 0\n")
    with pytest.raises(channel.ChannelDataError):
        channel.read_ac_s21(text)


def test_truncated_ac_result_raises(runs, tmp_path):
    folder = runs[0]
    rows = (folder / "ac.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(row.split(None, 3)[0] + " " + row.split()[1] for row in rows[:50]) + "\n")
    with pytest.raises(channel.ChannelDataError):
        channel.read_ac_s21(cut)


def test_empty_ac_result_raises(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(channel.ChannelDataError):
        channel.read_ac_s21(empty)
