import argparse
import json
from pathlib import Path

import numpy as np

UI_S = 62.5e-12
STEP_S = 0.5e-12
EDGE_UI = 49
COUPLING_UI = 16
LINE_DELAY_S = 60e-12
FIRST_BIT_BOUNDARY_S = 1.6e-9
TX_CK2_RISE0_S = 1.25e-9
MIDDLE_TRIM = 40

# corner: vdd, temp, res and cap scale, rise time constant, trim step, low and high levels, delay at code 0
CORNERS = {
    "ss": (0.665, 105.0, 1.2, 24e-12, 2.2e-12, 0.02, 0.32, 330e-12),
    "ss_cold": (0.665, 0.0, 1.2, 26e-12, 2.1e-12, 0.02, 0.28, 320e-12),
    "ff": (0.735, 0.0, 0.8, 12e-12, 1.1e-12, 0.01, 0.40, 260e-12),
}


def rc_edge(start_v, end_v, tau_s, length):
    """First-order step from start_v to end_v after the line delay."""
    age_s = np.clip(np.arange(length) * STEP_S - LINE_DELAY_S, 0.0, None)
    return start_v + (end_v - start_v) * (1.0 - np.exp(-age_s / tau_s))


def bump(peak_v, tau_s, length, delay_s=20e-12):
    """Coupled response t/tau exp(1 - t/tau), peak_v at tau after the delay."""
    age_s = np.clip(np.arange(length) * STEP_S - delay_s, 0.0, None)
    return peak_v * (age_s / tau_s) * np.exp(1.0 - age_s / tau_s)


def corner_data(corner):
    """Corner data of RC edges and coupled bumps for the harness and its tests.

    None of it comes from a block run. The eye is open, the middle trim code
    samples its centre, and the trim step and reference ladder scale with the
    corner's passives.
    """
    vdd_v, temp_c, scale, tau_s, trim_step_s, low_v, high_v, delay0_s = CORNERS[corner]
    samples_per_ui = int(round(UI_S / STEP_S))
    edge_length = EDGE_UI * samples_per_ui + 1
    coupling_length = COUPLING_UI * samples_per_ui + 1
    rise_v = rc_edge(low_v, high_v, tau_s, edge_length)
    fall_v = rc_edge(high_v, low_v, 0.7 * tau_s, edge_length)

    codes = list(range(81))
    ckp_delay_s = [delay0_s + code * trim_step_s for code in codes]
    ckn_delay_s = [delay_s + 0.4e-12 for delay_s in ckp_delay_s]
    reference_v = [0.03 + code * 0.4 * scale / 63 for code in range(64)]

    # The middle trim code samples the middle of the eye.
    crossing_s = LINE_DELAY_S + tau_s * np.log(2.0)
    ck8_rise0_s = FIRST_BIT_BOUNDARY_S + crossing_s + 0.5 * UI_S - ckp_delay_s[MIDDLE_TRIM]
    ck8_rise0_s = 0.5e-9 + (ck8_rise0_s - 0.5e-9) % UI_S

    return {
        "format": 1, "corner": corner, "vdd_v": vdd_v, "temp_c": temp_c,
        "res_scale": scale, "cap_scale": scale, "wire_scale": 1.0,
        "ui_s": UI_S, "step_s": STEP_S,
        "edges": {"rise_v": rise_v.tolist(), "fall_v": fall_v.tolist()},
        "coupling": {
            "victim_low": {"rise_v": bump(0.014, 15e-12, coupling_length).tolist(),
                           "fall_v": bump(-0.014, 15e-12, coupling_length).tolist()},
            "victim_high": {"rise_v": bump(0.020, 15e-12, coupling_length).tolist(),
                            "fall_v": bump(-0.021, 15e-12, coupling_length).tolist()},
        },
        "aggressor_boundary_s": FIRST_BIT_BOUNDARY_S + 5e-12,
        "first_bit_boundary_s": FIRST_BIT_BOUNDARY_S,
        "tx_ck2_rise_s": [TX_CK2_RISE0_S + 0.5e-9 * index for index in range(4)],
        "ck8_rise0_s": float(ck8_rise0_s),
        "trim": {"codes": codes, "ckp_delay_s": ckp_delay_s, "ckn_delay_s": ckn_delay_s},
        "reference": {"codes": list(range(64)), "ref_a_v": reference_v, "ref_b_v": reference_v},
        "levels": {"settled_low_v": low_v, "settled_high_v": high_v,
                   "one_ui_after_lone_rise_v": float(rise_v[2 * samples_per_ui])},
        "cpu_s": 0.0,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="synthetic_corner")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        path = args.folder / f"corner_{corner}.json"
        path.write_text(json.dumps(corner_data(corner)))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
