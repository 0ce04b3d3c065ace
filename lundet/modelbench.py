"""The model bench: block runs at the corner, the channel model, its calibrated error and its check."""

import json
import sys

import numpy as np

from lundet import blockruns, model
from lundet.blockruns import DECKS, RunError, figure, rows, run_deck, write_deck

DETECTOR_LEVELS = 8
MATCH_DBM = (-26.0, -18.0, -10.0)   # the first is the noise rows' level
MATCH_LEVEL = "250n"       # each RF-on segment of the channel run
DRIFT_LIMIT = 0.01         # largest change between a level's last two windows, of its shift


def operating_point(folder, header, netlist):
    text = run_deck(write_deck(DECKS / "op.sp", folder, header, netlist))
    point = {name: figure(text, f"op_{name}", "op.sp")
             for name in ("vout", "vref", "sd", "sr", "inp", "inn", "vout_code0", "vout_code63")}
    ac = rows(text, "ac", 3, "op.sp")
    noise_frequency, noise_density = blockruns.read_density(folder / "noise_vout.txt")
    return point, ac, noise_frequency, noise_density


def detector(folder, header, netlist, point, levels_dbm):
    params = {"v_inp": point["inp"], "v_inn": point["inn"], "v_out": point["vout"]}
    params.update({f"p{k + 1}": f"{p:.3f}" for k, p in enumerate(levels_dbm)})
    text = run_deck(write_deck(DECKS / "detector.sp", folder, header, netlist, params))
    found = {name: figure(text, name, "detector.sp")
             for name in ("op_sd", "op_sr", "op_isd", "op_isr", "rs_sd", "rs_sr")}
    for node in ("sd", "sr"):
        if abs(found[f"op_{node}"] - point[node]) > 1e-4:
            raise RunError(f"detector.sp: {node.upper()} sits at {found[f'op_{node}']:.5f} V, "
                           f"the channel's at {point[node]:.5f} V")
    table = rows(text, "level", 5, "detector.sp")
    if list(table[:, 0]) != list(range(DETECTOR_LEVELS + 1)):
        raise RunError("detector.sp: levels missing or out of order")
    return found, table[:, 1], table[:, 2], table[:, 3], table[:, 4]


def amplifier(folder, header, netlist, found):
    # open-circuit voltage = node voltage + source resistance times the current drawn from it
    params = {"v_sd": found["op_sd"] + found["rs_sd"] * found["op_isd"],
              "v_sr": found["op_sr"] + found["rs_sr"] * found["op_isr"],
              "rs_sd": found["rs_sd"], "rs_sr": found["rs_sr"]}
    text = run_deck(write_deck(DECKS / "amp.sp", folder, header, netlist, params))
    return {name: figure(text, name, "amp.sp") for name in ("op_vout", "gain_sd", "gain_sr")}


def transistor_check(folder, header, netlist):
    params = {f"p{k + 1}": f"{p:.3f}" for k, p in enumerate(MATCH_DBM)}
    params["t_level"] = MATCH_LEVEL
    text = run_deck(write_deck(DECKS / "channel.sp", folder, header, netlist, params))
    table = rows(text, "level", 3, "channel.sp")
    if list(table[:, 0]) != list(range(len(MATCH_DBM) + 1)):
        raise RunError("channel.sp: levels missing or out of order")
    rise = table[1:, 1] - table[0, 1]
    drift = settled(rise, table[1:, 1] - table[1:, 2], "channel.sp")
    return rise, drift


def settled(shift, change, source):
    """Largest change between a level's last two windows, as a share of its shift."""
    drift = float(np.max(np.abs(np.asarray(change) / np.asarray(shift))))
    if not drift <= DRIFT_LIMIT:
        raise RunError(f"{source}: a level moved {100 * drift:.2f}% between its last two windows, "
                       f"more than {100 * DRIFT_LIMIT:g}%, so it has not settled")
    return drift


def open_circuit_shift(sd, sr, gain_sd, gain_sr):
    """The shift that VOUT sees, in SD's terms, from the levels' SD and SR after the first (RF off).

    SR moves a little with VB and enters through its own gain, of the other sign.
    """
    sd, sr = np.asarray(sd, dtype=float), np.asarray(sr, dtype=float)
    return (sd[1:] - sd[0]) + gain_sr / gain_sd * (sr[1:] - sr[0])


def build(folder, header, netlist):
    """Every block run of the corner, and the channel model made of them."""
    point, ac, noise_frequency, noise_density = operating_point(folder, header, netlist)
    frequency, tap, transfer = ac[:, 0], ac[:, 1], ac[:, 2]
    at_4ghz = np.interp(4e9, frequency, transfer)

    # 4 GHz levels 1 dB past the smallest and the largest amplitude that 1, 4 and 6 GHz need
    # over the calibrated span
    used = np.interp(model.FREQUENCIES, frequency, transfer)
    bottom = model.SPAN_DBM[0] + 20 * np.log10(np.min(used) / at_4ghz) - 1.0
    top = model.SPAN_DBM[1] + 20 * np.log10(np.max(used) / at_4ghz) + 1.0
    levels_dbm = np.linspace(bottom, top, DETECTOR_LEVELS)
    found, sd, sr, sd_early, sr_early = detector(folder, header, netlist, point, levels_dbm)
    amp = amplifier(folder, header, netlist, found)
    if abs(amp["op_vout"] - point["vout"]) > 1e-3:
        raise RunError(f"amp.sp: VOUT {amp['op_vout']:.4f} V against the channel's {point['vout']:.4f} V")

    shifts = open_circuit_shift(sd, sr, amp["gain_sd"], amp["gain_sr"])
    early = open_circuit_shift(np.concatenate([sd[:1], sd_early[1:]]),
                               np.concatenate([sr[:1], sr_early[1:]]), amp["gain_sd"], amp["gain_sr"])
    drift = settled(shifts, shifts - early, "detector.sp")
    amplitudes = at_4ghz * model.incident_amplitude(levels_dbm)
    law, misfit = model.fit_shift(amplitudes, shifts)

    channel = model.Channel(
        frequency=frequency, transfer=transfer, shift=law, gain=amp["gain_sd"],
        vref=point["vref"], output_at_reset=point["vout"],
        step=(point["vout_code63"] - point["vout_code0"]) / (model.CODES - 1),
        noise_frequency=noise_frequency, noise_density=noise_density)
    blocks = {"point": point, "tap": tap, "found": found, "amp": amp, "levels_dbm": levels_dbm,
              "amplitudes": amplitudes, "shifts": shifts, "misfit": misfit, "drift": drift}
    return channel, blocks


def gain_balance(gain_sd, gain_sr):
    """|gain_sd + gain_sr| as a share of gain_sd: the common-mode gain of SD and SR at VOUT."""
    if not gain_sd > 0 or not gain_sr < 0:
        raise model.ModelError(f"gain_sd {gain_sd:g} and gain_sr {gain_sr:g} should be of opposite signs, "
                               "SD's positive")
    return abs(gain_sd + gain_sr) / gain_sd


def finite(values):
    """Values for the JSON record, with an unbounded error as null."""
    return [float(v) if np.isfinite(v) else None for v in values]


def report(channel, blocks):
    """Figures of the block runs alone, as 'name = number' lines, and a record for the datasheet."""
    errors = model.channel_errors(channel)
    framed = model.channel_errors(channel, starts=model.FRAME_STARTS)
    quiet = model.channel_errors(channel, noise=False)
    errors_32 = model.channel_errors(channel, span=model.SPAN_32_DBM, below=True)
    cal_error, cal_at = model.worst(errors)
    frame_error, frame_at = model.worst(framed)
    quiet_error, quiet_at = model.worst(quiet)
    cal_error_32, _ = model.worst(errors_32)
    if not np.isfinite(cal_error):
        raise model.ModelError(f"3 sigma of the noise exceeds the signal at {cal_at / 1e9:g} GHz")
    code, residual = channel.trim()
    sigma_reading = channel.sigma(model.READING)
    rise_26 = {f: channel.rise(f, -26.0) for f in model.FREQUENCIES}
    transfer = {f: channel.transfer_at(f) for f in model.FREQUENCIES}
    starts_us = {name: f"{1e6 * start:g}" for name, start in
                 zip(("reading", "low", "high"), model.FRAME_STARTS)}

    lines = [f"cal_error_db = {cal_error:.4f}", f"cal_error_at_ghz = {cal_at / 1e9:g}"]
    if np.isfinite(frame_error):
        lines.append(f"cal_error_frame_db = {frame_error:.4f}")
        lines.append(f"cal_error_frame_at_ghz = {frame_at / 1e9:g}")
    else:
        lines.append("cal_error_frame: unbounded, the low end of the calibrated estimate reaches zero power")
    lines += [
        f"cal_error_noiseless_db = {quiet_error:.4f}",
        f"cal_error_noiseless_at_ghz = {quiet_at / 1e9:g}",
        f"reading_average_us = {1e6 * model.READING:g}",
        f"frame_us = {1e6 * model.FRAME:g}",
        f"frame_low_start_us = {starts_us['low']}",
        f"frame_reading_start_us = {starts_us['reading']}",
        f"frame_high_start_us = {starts_us['high']}",
        f"schedule: the reading and both calibration readings are {1e6 * model.READING:g} us averages, "
        f"with independent noise in cal_error, and starting at {starts_us['low']} (low), "
        f"{starts_us['reading']} (reading) and {starts_us['high']} us (high) of one "
        f"{1e6 * model.FRAME:g} us frame in cal_error_frame",
    ]
    for f in model.FREQUENCIES:
        lines.append(f"t_{f / 1e9:g}ghz = {transfer[f]:.4f}")
    lines += [
        f"t_spread = {max(transfer.values()) / min(transfer.values()):.4f}",
        f"gain = {channel.gain:.4f}",
        f"gain_sd = {blocks['amp']['gain_sd']:.4f}",
        f"gain_sr = {blocks['amp']['gain_sr']:.4f}",
        f"gain_balance_pct = {100 * gain_balance(blocks['amp']['gain_sd'], blocks['amp']['gain_sr']):.3f}",
        f"fit_misfit_pct = {100 * blocks['misfit']:.3f}",
        f"detector_drift_pct = {100 * blocks['drift']:.3f}",
        f"compression_pct = {100 * (1 - channel.rise(4e9, -10.0) / (10 * channel.rise(4e9, -20.0))):.3f}",
        f"step_mv = {1e3 * channel.step:.4f}",
        f"offset_pretrim_mv = {1e3 * (channel.output_at_reset - channel.vref):.3f}",
        f"trim_code = {code}",
        f"offset_mv = {1e3 * residual:.4f}",
        f"sigma_reading_mv = {1e3 * sigma_reading:.5f}",
    ]
    if np.isfinite(cal_error_32):
        lines.append(f"cal_error_32_db = {cal_error_32:.4f}")
    else:
        lines.append("cal_error_32: unbounded, the low end of the calibrated estimate reaches zero power")
    for f in model.FREQUENCIES:
        lines.append(f"rise_m26dbm_{f / 1e9:g}ghz_mv = {1e3 * rise_26[f]:.4f}")
    lines.append(f"three_sigma_1hz_6ghz_pct = {300 * sigma_reading / rise_26[6e9]:.3f}")
    for f in model.FREQUENCIES:
        lines.append(f"calibrated error at {f / 1e9:g} GHz, -26 to -10 dBm: "
                     + " ".join(f"{e:.3f}" for e in errors[f]))
    for f in model.FREQUENCIES:
        lines.append(f"calibrated error in one frame at {f / 1e9:g} GHz, -26 to -10 dBm: "
                     + " ".join(f"{e:.3f}" for e in framed[f]))

    power = np.arange(-32.0, -9.5, 1.0)
    framed_32 = model.channel_errors(channel, span=model.SPAN_32_DBM, below=True, starts=model.FRAME_STARTS)
    quiet_32 = model.channel_errors(channel, span=model.SPAN_32_DBM, noise=False, below=True)
    curves = {
        "power_dbm": list(power),
        "rise_v": {f"{f / 1e9:g}": [float(channel.rise(f, p, below=True)) for p in power]
                   for f in model.FREQUENCIES},
        "error_db": {f"{f / 1e9:g}": finite(errors_32[f]) for f in model.FREQUENCIES},
        "error_noiseless_db": {f"{f / 1e9:g}": finite(quiet_32[f]) for f in model.FREQUENCIES},
        "error_frame_db": {f"{f / 1e9:g}": finite(framed_32[f]) for f in model.FREQUENCIES},
        "vref_v": channel.vref, "offset_v": residual,
    }
    return lines, curves


def check_report(channel, measured, drift):
    """Figures that need the check on transistors: its match, and one reading's noise over its rise."""
    sigma_reading = channel.sigma(model.READING)
    sigma_1khz = channel.sigma(model.READING, fmin=1e3)
    lines = [
        f"match_db = {model.match(channel, np.array(MATCH_DBM), measured):.4f}",
        f"check_drift_pct = {100 * drift:.3f}",
        f"rise_m26dbm_transistors_mv = {1e3 * measured[0]:.4f}",
        f"three_sigma_1hz_pct = {300 * sigma_reading / measured[0]:.3f}",
        f"three_sigma_1khz_pct = {300 * sigma_1khz / measured[0]:.3f}",
    ]
    for p, rise in zip(MATCH_DBM, measured):
        lines.append(f"check {p:g} dBm: transistors {1e3 * rise:.3f} mV, model "
                     f"{1e3 * float(channel.rise(4e9, p)):.3f} mV")
    return lines


def main():
    try:
        header, netlist, folder = blockruns.environment()
        channel, blocks = build(folder, header, netlist)
        lines, curves = report(channel, blocks)
        measured, drift = transistor_check(folder, header, netlist)
        lines += check_report(channel, measured, drift)
    except (RunError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    (folder / "model.json").write_text(json.dumps(curves, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
