import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

LINE_LENGTH_M = 2e-3
SECTIONS = 20
PORT_OHM = 50.0
UNIT_INTERVAL_S = 62.5e-12
FIT_FREQUENCY_HZ = 8e9
TARGET_LOSS_DB = 2.5
LOSSLESS_IMPEDANCE_OHM = 50.0
LOSSLESS_DELAY_S_PER_M = 6.7e-9
SKIN_CORNERS_HZ = (0.5e9, 2.5e9, 12.5e9, 62.5e9)


class ChannelDataError(ValueError):
    """A simulator result is missing, garbled or cannot give the response asked for."""


# LINE PARAMETERS

@dataclass(frozen=True)
class LineParameters:
    resistance_dc_ohm_per_m: float
    skin_onset_hz: float = 4e9
    inductance_h_per_m: float = LOSSLESS_IMPEDANCE_OHM * LOSSLESS_DELAY_S_PER_M
    capacitance_f_per_m: float = LOSSLESS_DELAY_S_PER_M / LOSSLESS_IMPEDANCE_OHM
    coupling_f_per_m: float = 0.02e-9
    loss_tangent: float = 0.02
    dielectric_corner_hz: float = 10e9


# SERIES AND SHUNT BRANCHES

def skin_resistance_ohm_per_m(frequency_hz, line):
    """Conductor resistance, flat at dc and rising with the square root of frequency once
    the skin depth falls below the conductor thickness (Pozar, Microwave Engineering,
    4th edition, section 1.7)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    return line.resistance_dc_ohm_per_m * np.sqrt(1 + frequency_hz / line.skin_onset_hz)


def skin_pairs(line, corners_hz=SKIN_CORNERS_HZ):
    """(resistance ohm/m, inductance H/m) of each parallel R-L pair, with L = R / (2 pi f_corner).

    The pair resistances are a non-negative least-squares fit of the rise of the
    conductor resistance above dc, relative to the whole resistance, from 0.1 to 60 GHz.
    """
    frequency_hz = np.geomspace(0.1e9, 60e9, 200)
    total = skin_resistance_ohm_per_m(frequency_hz, line)
    ratio = frequency_hz[:, None] / np.asarray(corners_hz)[None, :]
    basis = ratio**2 / (1 + ratio**2)
    resistances, _ = nnls(basis / total[:, None], (total - line.resistance_dc_ohm_per_m) / total)
    return [(r, r / (2 * np.pi * corner_hz)) for r, corner_hz in zip(resistances, corners_hz)]


def dielectric_branch(line):
    """(resistance ohm*m, capacitance F/m) of the Debye branch, whose loss tangent peaks at the corner."""
    capacitance = 2 * line.loss_tangent * line.capacitance_f_per_m
    resistance = 1 / (2 * np.pi * line.dielectric_corner_hz * capacitance)
    return resistance, capacitance


def series_impedance_ohm_per_m(frequency_hz, line, res_scale=1.0):
    omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
    impedance = line.resistance_dc_ohm_per_m * res_scale + 1j * omega * line.inductance_h_per_m
    for resistance, inductance in skin_pairs(line):
        scaled = resistance * res_scale
        impedance = impedance + scaled * 1j * omega * inductance / (scaled + 1j * omega * inductance)
    return impedance


def shunt_admittance_s_per_m(frequency_hz, line, res_scale=1.0, cap_scale=1.0):
    """Shunt C to ground, coupling to both neighbours included, plus the Debye branch."""
    omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
    branch_ohm_m, branch_f_per_m = dielectric_branch(line)
    direct_f_per_m = line.capacitance_f_per_m - branch_f_per_m
    branch = 1 / (branch_ohm_m * res_scale + 1 / (1j * omega * branch_f_per_m * cap_scale))
    return 1j * omega * direct_f_per_m * cap_scale + branch


# LADDER

def ladder_abcd(frequency_hz, line, sections=SECTIONS, length_m=LINE_LENGTH_M,
                res_scale=1.0, cap_scale=1.0):
    """ABCD matrix of the pi-section ladder, shape (frequencies, 2, 2).

    Each section is the lumped model of the telegrapher's equations (Pozar,
    Microwave Engineering, 4th edition, section 2.1) with half of its shunt branch at
    either end, and sections cascade by matrix product (section 4.4).
    """
    section_m = length_m / sections
    series = series_impedance_ohm_per_m(frequency_hz, line, res_scale) * section_m
    half_shunt = shunt_admittance_s_per_m(frequency_hz, line, res_scale, cap_scale) * section_m / 2
    one = np.ones_like(series)
    zero = np.zeros_like(series)
    shunt_matrix = np.stack([np.stack([one, zero], -1), np.stack([half_shunt, one], -1)], -2)
    series_matrix = np.stack([np.stack([one, series], -1), np.stack([zero, one], -1)], -2)
    section = shunt_matrix @ series_matrix @ shunt_matrix
    total = np.broadcast_to(np.eye(2, dtype=complex), section.shape).copy()
    for _ in range(sections):
        total = total @ section
    return total


def s21_from_abcd(abcd, port_ohm=PORT_OHM):
    """S21 between equal real ports (Pozar, Microwave Engineering, 4th edition, section 4.4,
    Table 4.2)."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2 / (a + b / port_ohm + c * port_ohm + d)


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def image_parameters(abcd, frequency_hz):
    """Characteristic impedance and phase delay of a symmetric two-port.

    For a symmetric line cosh(gamma l) = A and Z0 = sqrt(B / C) (Pozar,
    Microwave Engineering, 4th edition, section 2.7 for the lossy line).
    """
    a, b, c = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0]
    impedance_ohm = np.sqrt(b / c)
    propagation = np.arccosh(a)
    propagation = np.where(propagation.imag < 0, -propagation, propagation)
    delay_s = propagation.imag / (2 * np.pi * np.asarray(frequency_hz, dtype=float))
    return impedance_ohm, delay_s


# FIT

def fit_line(start=LineParameters(resistance_dc_ohm_per_m=5e3), frequency_hz=FIT_FREQUENCY_HZ):
    """The dc resistance that gives the target loss at 8 GHz between 50 ohm ports.

    L and C stay at the lossless 50 ohm and 6.7 ps/mm, and the skin onset, the
    dielectric branch and the coupling stay as given.
    """
    frequency = np.array([frequency_hz])

    def excess_db(resistance_ohm_per_m):
        line = replace(start, resistance_dc_ohm_per_m=resistance_ohm_per_m)
        return loss_db(s21_from_abcd(ladder_abcd(frequency, line)))[0] - TARGET_LOSS_DB

    resistance_ohm_per_m = brentq(excess_db, 1.0, 1e5, xtol=1e-6)
    return replace(start, resistance_dc_ohm_per_m=resistance_ohm_per_m)


def section_values(line, sections=SECTIONS, length_m=LINE_LENGTH_M):
    """Element values of one pi section at nominal passives, as written in the ladder deck."""
    section_m = length_m / sections
    branch_ohm_m, branch_f_per_m = dielectric_branch(line)
    values = {
        "resistance_ohm": line.resistance_dc_ohm_per_m * section_m,
        "inductance_h": line.inductance_h_per_m * section_m,
        "half_ground_f": (line.capacitance_f_per_m - branch_f_per_m - 2 * line.coupling_f_per_m)
        * section_m / 2,
        "half_coupling_f": line.coupling_f_per_m * section_m / 2,
        "half_dielectric_ohm": 2 * branch_ohm_m / section_m,
        "half_dielectric_f": branch_f_per_m * section_m / 2,
    }
    for k, (resistance, inductance) in enumerate(skin_pairs(line)):
        values[f"skin{k}_ohm"] = resistance * section_m
        values[f"skin{k}_h"] = inductance * section_m
    return values


# SIMULATOR RESULTS

def _read_columns(path, columns):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ChannelDataError(f"{path}: missing or empty result")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelDataError(f"{path}: not a numeric table ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise ChannelDataError(f"{path}: expected {columns} columns and several rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ChannelDataError(f"{path}: non-finite values")
    return data


def read_ac_s21(path):
    """Frequency and S21 = 2 V(out) / V(source) from `wrdata file v(out) v(src)` after an ac sweep."""
    data = _read_columns(path, 6)
    frequency_hz = data[:, 0]
    if not np.array_equal(frequency_hz, data[:, 3]) or np.any(np.diff(frequency_hz) <= 0):
        raise ChannelDataError(f"{path}: frequency columns disagree or do not rise")
    out = data[:, 1] + 1j * data[:, 2]
    source = data[:, 4] + 1j * data[:, 5]
    if np.any(source == 0):
        raise ChannelDataError(f"{path}: source voltage is zero")
    return frequency_hz, 2 * out / source


def read_transient(path):
    """Time and the two voltages of `wrdata file v(out) v(src)` after a transient run."""
    data = _read_columns(path, 4)
    time_s = data[:, 0]
    if not np.array_equal(time_s, data[:, 2]) or np.any(np.diff(time_s) < 0):
        raise ChannelDataError(f"{path}: time columns disagree or run backwards")
    return time_s, data[:, 1], data[:, 3]


# PULSE RESPONSES

def pulse_spectrum_v_s(frequency_hz, width_s=UNIT_INTERVAL_S, rise_s=0.0, amplitude_v=1.0):
    """Spectrum of a trapezoidal pulse that starts rising at t = 0, with width at half height
    width_s and linear edges of rise_s."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    return (amplitude_v * width_s * np.sinc(frequency_hz * width_s) * np.sinc(frequency_hz * rise_s)
            * np.exp(-1j * np.pi * frequency_hz * (width_s + rise_s)))


def pulse_response(frequency_hz, s21, width_s=UNIT_INTERVAL_S, rise_s=0.0, amplitude_v=1.0,
                   step_s=0.25e-12):
    """Load voltage for a source pulse behind the 50 ohm port, by inverse FFT.

    The ac points must lie on a uniform grid k * df, k = 1, 2, ..., so the
    record is 1 / df long. The dc value is taken as the real part of the
    lowest point, and the spectrum is zero above the last point.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.shape != s21.shape or len(frequency_hz) < 16:
        raise ChannelDataError("S21 needs a one-dimensional sweep of at least 16 points")
    spacing_hz = frequency_hz[0]
    grid = spacing_hz * np.arange(1, len(frequency_hz) + 1)
    if not np.allclose(frequency_hz, grid, rtol=1e-6, atol=0):
        raise ChannelDataError("the ac sweep is not on the grid k * df that the inverse FFT needs")
    samples = int(round(1 / (spacing_hz * step_s)))
    if samples // 2 < len(frequency_hz):
        raise ChannelDataError("time step too coarse for the highest frequency of the sweep")
    spectrum = np.zeros(samples // 2 + 1, dtype=complex)
    spectrum[0] = s21[0].real
    spectrum[1:len(s21) + 1] = s21
    load_v_s = spectrum / 2 * pulse_spectrum_v_s(spacing_hz * np.arange(len(spectrum)),
                                                  width_s, rise_s, amplitude_v)
    pulse_v = np.fft.irfft(load_v_s, samples) * samples * spacing_hz
    return np.arange(samples) * step_s, pulse_v


def transient_pulse_response(time_s, out_v, start_s, duration_s, step_s=0.25e-12):
    """The load voltage after start_s, less its value at start_s, on a uniform grid from zero."""
    time_s = np.asarray(time_s, dtype=float)
    if start_s < time_s[0] or start_s + duration_s > time_s[-1]:
        raise ChannelDataError("the pulse window lies outside the transient run")
    grid_s = np.arange(int(round(duration_s / step_s))) * step_s
    pulse_v = np.interp(start_s + grid_s, time_s, out_v)
    return grid_s, pulse_v - pulse_v[0]


def _parabola_vertex(before, middle, after):
    curvature = before - 2 * middle + after
    if curvature == 0:
        return 0.0, middle
    shift = 0.5 * (before - after) / curvature
    return shift, middle - 0.25 * (before - after) * shift


def peak(time_s, pulse_v):
    """Height and time of the maximum, refined by a parabola through three samples."""
    pulse_v = np.asarray(pulse_v, dtype=float)
    k = int(np.argmax(pulse_v))
    if k == 0 or k == len(pulse_v) - 1:
        return float(pulse_v[k]), float(time_s[k])
    shift, height_v = _parabola_vertex(*pulse_v[k - 1:k + 2])
    return float(height_v), float(time_s[k] + shift * (time_s[1] - time_s[0]))


def lag_s(time_s, reference_v, measured_v):
    """Delay of measured after reference, from the peak of their cross-correlation.

    A plateau makes the time of the maximum itself uncertain by a few ps, so the
    timing is taken from the whole pulse.
    """
    correlation = np.correlate(measured_v, reference_v, mode="full")
    k = int(np.argmax(correlation))
    shift = 0.0
    if 0 < k < len(correlation) - 1:
        shift, _ = _parabola_vertex(*correlation[k - 1:k + 2])
    return (k - (len(reference_v) - 1) + shift) * (time_s[1] - time_s[0])


@dataclass(frozen=True)
class PulseComparison:
    peak_ratio: float
    delay_s: float
    rms_error_ratio: float

    def agrees(self, peak_tolerance=0.03, delay_tolerance_s=2e-12, rms_tolerance=0.03):
        return (abs(self.peak_ratio - 1) <= peak_tolerance
                and abs(self.delay_s) <= delay_tolerance_s
                and self.rms_error_ratio <= rms_tolerance)


def compare_pulses(time_s, reference_v, measured_v):
    """Measured against reference pulse on one uniform time grid; the rms error is relative to
    the reference peak."""
    reference_v = np.asarray(reference_v, dtype=float)
    measured_v = np.asarray(measured_v, dtype=float)
    if reference_v.shape != measured_v.shape or reference_v.shape != np.shape(time_s):
        raise ChannelDataError("pulses to compare must share one time grid")
    reference_peak_v, _ = peak(time_s, reference_v)
    if reference_peak_v <= 0:
        raise ChannelDataError("the reference pulse has no positive peak")
    measured_peak_v, _ = peak(time_s, measured_v)
    rms_v = np.sqrt(np.mean((measured_v - reference_v) ** 2))
    return PulseComparison(measured_peak_v / reference_peak_v,
                           lag_s(time_s, reference_v, measured_v),
                           rms_v / reference_peak_v)


# FIT REPORT

def main():
    line = fit_line()
    frequency = np.array([FIT_FREQUENCY_HZ])
    abcd = ladder_abcd(frequency, line)
    impedance_ohm, delay_s = image_parameters(abcd, frequency)
    print(f"resistance_dc_ohm_per_mm = {line.resistance_dc_ohm_per_m * 1e-3:.5g}")
    print(f"loss_8g_db = {loss_db(s21_from_abcd(abcd))[0]:.4f}")
    print(f"impedance_8g_ohm = {impedance_ohm[0].real:.2f}{impedance_ohm[0].imag:+.2f}j")
    print(f"delay_8g_ps = {delay_s[0] * 1e12:.3f}")
    for name, value in section_values(line).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
