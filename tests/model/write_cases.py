#!/usr/bin/env python3
# ==============================================================================
# write_cases.py    writes the model tests' parameter files
# ==============================================================================

"""Writes tests/cases/model/*.params: the nominal loop and the refused files."""

import pathlib

CASES = pathlib.Path(__file__).resolve().parents[1] / "cases" / "model"
VOLTS = [0.45, 0.65, 0.85, 1.05, 1.25]

# Block figures of the typical corner and sixteen even ring bands from 302 to
# 912 MHz at 0.85 V, each with Kvco/f of 0.55 per volt there. The preset's
# time constants are those of the bias at tt, rounded up. The pump and the
# DAC follow the PFD, the gate, dacen and the pump code at once and carry no
# edge charge, so that the loop matches the closed forms; the tests of those
# figures set their own.
ROWS = [
    ("fref_hz", "50e6"), ("ref_duty", "0.5"), None,
    ("filter_r_ohm", "9.3e3"), ("filter_c1_f", "53e-12"), ("filter_c2_f", "3.5e-12"),
    ("vpre_search_v", "0.85"), ("vpre_low_v", "0.75"), ("vpre_high_v", "0.95"),
    ("preset_tau_rise_s", "40e-9"), ("preset_tau_fall_s", "40e-9"), None,
    ("pfd_reset_delay_s", "456e-12"), None,
    ("pump_up_code16_a", "50.0e-6"), ("pump_dn_code16_a", "50.0e-6"),
    ("pump_up_delay_s", "0"), ("pump_dn_delay_s", "0"), ("pump_edge_charge_code16_c", "0"), None,
    ("dac_unit_code16_a", "1.5625e-6"), ("dac_gain_trim0", "0.75"), ("dac_gain_trim32", "1.0"),
    ("dac_gain_trim63", "1.25"), ("dac_inl_lsb", " ".join(["0"] * 67)), ("dac_gate_on_delay_s", "376e-12"), ("dac_gate_off_delay_s", "376e-12"),
    ("dac_pulse_v", "0.55 0.85 1.15"), ("dac_current_on_delay_s", "0 0 0"), ("dac_current_off_delay_s", "0 0 0"),
    ("dac_close_charge_code34_c", "0 0 0"), ("dac_open_charge_code34_c", "0 0 0"),
    ("dac_enable_tau_s", "0"), ("dac_code_tau_s", "0"), None,
    ("sense_threshold_code16_v", "0"), ("sense_trim_step_v", "1.44e-3"), None,
    ("div_rise_delay_s", "376e-12"), ("div_fall_delay_s", "376e-12"), ("div_high_periods", "1"),
    ("win_rise_delay_s", "80e-12"), ("win_fall_delay_s", "300e-12"), ("win_high_periods", "3"),
    ("win_sample_delay_s", "620e-12"), None,
    ("vco_v", " ".join(str(v) for v in VOLTS)),
]


def band_rows():
    step = (912 / 302) ** (1 / 15)
    for band in range(16):
        centre = 302e6 * step ** band
        hz = [centre * (1 + 0.55 * (v - 0.85) - 0.1 * (v - 0.85) ** 2) for v in VOLTS]
        yield (f"vco_band{band}_hz", " ".join(f"{f:.6e}" for f in hz))


def lines(edit=None):
    out = []
    for row in ROWS + list(band_rows()):
        if row is None:
            out.append("")
            continue
        key, value = row
        text = f"{key:26s}= {value}"
        if edit:
            text = edit(key, text)
        if text is not None:
            out.append(text)
    return out


def write(name, title, edit=None, extra=()):
    body = [f"# {title}", "# Written by tests/model/write_cases.py.", ""] + lines(edit) + list(extra)
    (CASES / name).write_text("\n".join(body) + "\n")


def main():
    CASES.mkdir(parents=True, exist_ok=True)
    write("nominal.params", "Nominal loop for the model tests")
    write("missing_key.params", "Refused: filter_c2_f left out",
          lambda k, t: None if k == "filter_c2_f" else t)
    write("garbled_value.params", "Refused: a value with a unit suffix",
          lambda k, t: t.replace("9.3e3", "9.3k") if k == "filter_r_ohm" else t)
    write("short_list.params", "Refused: three DAC codes instead of 67",
          lambda k, t: f"{k:26s}= 0 0 0" if k == "dac_inl_lsb" else t)
    write("no_equals.params", "Refused: a line without an equals sign",
          lambda k, t: t.replace("= ", "") if k == "pfd_reset_delay_s" else t)
    write("twice.params", "Refused: a key given twice",
          extra=[f"{'filter_c1_f':26s}= 53e-12"])
    write("missing_pump_delay.params", "Refused: the pump's delays and edge charge left out",
          lambda k, t: None if k.startswith("pump_") and k.endswith(("_delay_s", "_charge_code16_c")) else t)
    write("missing_dac_pulse.params", "Refused: the DAC current's delays and switch charges left out",
          lambda k, t: None if k.startswith(("dac_pulse_", "dac_current_", "dac_close_", "dac_open_")) else t)
    write("missing_preset.params", "Refused: the preset's time constants left out",
          lambda k, t: None if k.startswith("preset_tau_") else t)
    write("slow_preset.params", "Refused: a preset time constant of 10 us",
          lambda k, t: f"{k:26s}= 10e-6" if k == "preset_tau_fall_s" else t)
    write("short_dac_pulse.params", "Refused: DAC current delays that take 1.2 ns off the pulse at 1.15 V",
          lambda k, t: f"{k:26s}= 0.4e-9 0.4e-9 1.5e-9" if k == "dac_current_on_delay_s" else
                       f"{k:26s}= 0.4e-9 0.4e-9 0.3e-9" if k == "dac_current_off_delay_s" else t)

    write("negative_dac_tau.params", "Refused: a negative DAC settling time after a pump-code change",
          lambda k, t: f"{k:26s}= -1e-9" if k == "dac_code_tau_s" else t)


if __name__ == "__main__":
    main()
