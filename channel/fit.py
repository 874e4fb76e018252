#!/usr/bin/env python3
import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares, nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.spice"
PLOT = ROOT / "doc" / "channel_loss.png"
LIGHT = 299792458.0

# ROUTE
LENGTH = 25e-3             # m
Z_SIDE = 50.0              # ohm, each side of the 100 ohm pair
ER = 3.7                   # at F_DIELECTRIC
TAN_D = 0.02               # at F_DIELECTRIC
F_DIELECTRIC = 1e9
DEBYE_LOW = 1e3            # Hz, wideband Debye pole span
DEBYE_HIGH = 1e12
R_DC = 600.0               # ohm/m, 15 ohm a side
BUMP_L = 60e-12
BUMP_C = 30e-15
PAD_C = 200e-15            # added by the benches, never part of the channel

# TARGET
F_NYQUIST = 750e6
LOSS_NYQUIST_DB = 5.0

# LADDER
SECTIONS = 12
SKIN_CORNERS = np.geomspace(1e6, 6e9, 6)
DIELECTRIC_CORNERS = np.geomspace(30e6, 10e9, 3)
# Only a fifth of the LC delay goes into the T line. The route is resistive
# (R above wL up to 3 GHz), so a larger share costs accuracy that the refit
# cannot win back.
DELAY_SHARE = 0.2
FIT_BAND = (0.3e6, 6e9)

# CHECKS
NYQUIST_LIMIT_DB = 0.2
LOSS_BAND = (10e6, 3e9)
LOSS_LIMIT_DB = 0.25
BIT = 2e-9 / 3
EDGE = 100e-12
PULSE_START = 100e-12
PULSE_STEP = 2e-12
PULSE_POINTS = 32768
PULSE_WINDOW = 6e-9
PEAK_LIMIT_PCT = 5.0
RMS_LIMIT_PCT = 1.0

# IMPULSE
TX_LEVEL = 0.8             # V behind the 50 ohm sources, differential, for one bench TX level
TX_SWING = 2 * TX_LEVEL    # the step between the two TX levels
IMPULSE_WINDOW = 40e-9       # 60 UI, the skin branches leave a long tail beyond it
IMPULSE_SPAN = 2e-6          # inverse FFT grid, long enough that the tail does not wrap
PAD_LIMIT_DB = 0.01
PAD_LIMIT_DEG = 0.1


# TARGET NETWORK

def permittivity(f):
    def shape(freq):
        return np.log((DEBYE_HIGH + 1j * freq) / (DEBYE_LOW + 1j * freq)) / np.log(DEBYE_HIGH / DEBYE_LOW)
    reference = shape(F_DIELECTRIC)
    spread = ER * TAN_D / -reference.imag
    return ER - spread * reference.real + spread * shape(f)


L_EXTERNAL = Z_SIDE * np.sqrt(ER) / LIGHT
C_GEOMETRY = 1.0 / (Z_SIDE * LIGHT * np.sqrt(ER))


def route_rlgc(f, r_skin):
    # The skin term carries its internal inductance (reactance equal to the
    # skin resistance), because a real-only sqrt(f) resistance is not causal
    # and no ladder can follow it.
    omega = 2 * np.pi * f
    eps = permittivity(f)
    resistance = R_DC + r_skin * np.sqrt(f)
    inductance = L_EXTERNAL + r_skin * np.sqrt(f) / omega
    conductance = -omega * C_GEOMETRY * eps.imag
    capacitance = C_GEOMETRY * eps.real
    return resistance, inductance, conductance, capacitance


def target_side(f, r_skin):
    frequency = skrf.Frequency.from_f(f, unit="hz")
    resistance, inductance, conductance, capacitance = route_rlgc(f, r_skin)
    route = skrf.media.DistributedCircuit(frequency, z0_port=Z_SIDE, R=resistance, L=inductance,
                                          G=conductance, C=capacitance)
    lumped = skrf.media.DefinedGammaZ0(frequency, z0=Z_SIDE)
    bump = lumped.inductor(BUMP_L) ** lumped.shunt_capacitor(BUMP_C)
    return bump ** route.line(LENGTH, unit="m") ** bump.flipped()


def target_sdd21(f, r_skin):
    # Both sides are the same uncoupled line, so the pair is two copies.
    side = target_side(f, r_skin).s
    pair = np.zeros((len(f), 4, 4), complex)
    for near, far in ((0, 2), (1, 3)):
        pair[:, near, near] = side[:, 0, 0]
        pair[:, near, far] = side[:, 0, 1]
        pair[:, far, near] = side[:, 1, 0]
        pair[:, far, far] = side[:, 1, 1]
    ports = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=pair, z0=Z_SIDE)
    ports.se2gmm(p=2)
    return ports.s[:, 1, 0]


def solve_skin():
    def excess(r_skin):
        loss = -20 * np.log10(abs(target_sdd21(np.array([F_NYQUIST]), r_skin)[0]))
        return loss - LOSS_NYQUIST_DB
    return brentq(excess, 1e-4, 1.0, xtol=1e-9)


# LADDER MODEL

def series(z):
    one = np.ones_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([0 * z, one], -1)], -2)


def shunt(y):
    one = np.ones_like(y)
    return np.stack([np.stack([one, 0 * y], -1), np.stack([y, one], -1)], -2)


def skin_branch(f, corner):
    s = 1j * f / corner
    return s / (1 + s)


def section_impedance(f, ladder):
    z = ladder["r_dc"] + 2j * np.pi * f * ladder["l"]
    for resistance, corner in ladder["skin"]:
        z = z + resistance * skin_branch(f, corner)
    return z


def section_admittance(f, ladder):
    omega = 2 * np.pi * f
    y = 1j * omega * ladder["c"]
    for capacitance, corner in ladder["dielectric"]:
        y = y + 1j * omega * capacitance / (1 + 1j * f / corner)
    return y


def ladder_abcd(f, ladder, pad=0.0):
    omega = 2 * np.pi * f + 0j
    z = section_impedance(f, ladder)
    y = section_admittance(f, ladder)
    step = series(z) @ shunt(y)
    chain = shunt(y / 2)
    for _ in range(ladder["sections"] - 1):
        chain = chain @ step
    chain = chain @ series(z) @ shunt(y / 2)
    phase = omega * ladder["delay"]
    line = np.stack([np.stack([np.cos(phase), 1j * Z_SIDE * np.sin(phase)], -1),
                     np.stack([1j * np.sin(phase) / Z_SIDE, np.cos(phase)], -1)], -2)
    bump_in = series(1j * omega * BUMP_L) @ shunt(1j * omega * BUMP_C)
    bump_out = shunt(1j * omega * BUMP_C) @ series(1j * omega * BUMP_L)
    total = bump_in @ chain @ line @ bump_out
    if pad:
        total = shunt(1j * omega * pad) @ total @ shunt(1j * omega * pad)
    return total


def abcd_to_s(m):
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    denominator = a + b / Z_SIDE + c * Z_SIDE + d
    return 2 / denominator, (a + b / Z_SIDE - c * Z_SIDE - d) / denominator


# FIT

def fit_ladder(r_skin):
    f = np.geomspace(*FIT_BAND, 300)
    omega = 2 * np.pi * f
    resistance, inductance, conductance, capacitance = route_rlgc(f, r_skin)

    # series branch per metre, real and imaginary rows weighted separately
    columns = [np.ones_like(f) + 0j, 1j * omega] + [skin_branch(f, corner) for corner in SKIN_CORNERS]
    columns = np.array(columns).T
    rows = np.vstack([columns.real / resistance[:, None], columns.imag / (omega * inductance)[:, None]])
    series_values, _ = nnls(rows, np.concatenate([np.ones_like(f), np.ones_like(f)]))

    # shunt branch per metre
    columns = [1j * omega] + [1j * omega / (1 + 1j * f / corner) for corner in DIELECTRIC_CORNERS]
    columns = np.array(columns).T
    rows = np.vstack([columns.real / conductance[:, None], columns.imag / (omega * capacitance)[:, None]])
    shunt_values, _ = nnls(rows, np.concatenate([np.ones_like(f), np.ones_like(f)]))

    scale = LENGTH / SECTIONS
    share = 1 - DELAY_SHARE
    delay = DELAY_SHARE * LENGTH * np.sqrt(series_values[1] * shunt_values[0])

    def build(factors):
        k_dc, k_skin, k_l, k_c, k_dielectric = factors
        return {
            "sections": SECTIONS,
            "r_dc": k_dc * series_values[0] * scale,
            "l": k_l * share * series_values[1] * scale,
            "skin": [(k_skin * value * scale, corner)
                     for value, corner in zip(series_values[2:], SKIN_CORNERS) if value > 0],
            "c": k_c * share * shunt_values[0] * scale,
            "dielectric": [(k_dielectric * value * scale, corner)
                           for value, corner in zip(shunt_values[1:], DIELECTRIC_CORNERS) if value > 0],
            "delay": delay,
        }

    # refit the groups on the whole channel, with the T line held
    f = np.geomspace(10e6, 6e9, 150)
    target = target_side(f, r_skin).s
    weight = np.where(f <= LOSS_BAND[1], 1.0, 0.3) / np.sqrt(abs(target[:, 1, 0]))

    def residual(factors):
        s21, s11 = abcd_to_s(ladder_abcd(f, build(factors)))
        error21 = weight * (s21 - target[:, 1, 0])
        error11 = 0.5 * (s11 - target[:, 0, 0])
        return np.concatenate([error21.real, error21.imag, error11.real, error11.imag])

    result = least_squares(residual, np.ones(5), bounds=(0.3, 3.0))
    if not result.success:
        raise RuntimeError("ladder refit did not converge: " + result.message)
    return build(result.x), result.x


# NETLIST

def spice_value(value):
    return "%.6g" % value


def write_netlist(path, ladder):
    lines = [
        "* generated by channel/fit.py, do not edit by hand",
        "* Each side is an uncoupled single-ended 50 ohm line carrying half of the differential signal.",
        ".subckt channel in_p in_n out_p out_n",
        "xp in_p out_p channel_side",
        "xn in_n out_n channel_side",
        ".ends channel",
        "",
        ".subckt channel_side in out",
        "lbump_in in bump_in %s" % spice_value(BUMP_L),
        "cbump_in bump_in 0 %s" % spice_value(BUMP_C),
    ]

    def shunt_lines(node, share):
        text = ["c_%s %s 0 %s" % (node, node, spice_value(ladder["c"] * share))]
        for index, (capacitance, corner) in enumerate(ladder["dielectric"]):
            branch_c = capacitance * share
            branch_r = 1 / (2 * np.pi * corner * branch_c)
            text.append("rd%d_%s %s %s_d%d %s" % (index, node, node, node, index, spice_value(branch_r)))
            text.append("cd%d_%s %s_d%d 0 %s" % (index, node, node, index, spice_value(branch_c)))
        return text

    nodes = ["bump_in"] + ["n%d" % index for index in range(1, ladder["sections"])] + ["ladder_out"]
    lines += shunt_lines(nodes[0], 0.5)
    for index in range(ladder["sections"]):
        start, end = nodes[index], nodes[index + 1]
        lines.append("rdc_%s %s %s_s0 %s" % (end, start, end, spice_value(ladder["r_dc"])))
        for branch, (resistance, corner) in enumerate(ladder["skin"]):
            inductance = resistance / (2 * np.pi * corner)
            lines.append("rs%d_%s %s_s%d %s_s%d %s" % (branch, end, end, branch, end, branch + 1,
                                                      spice_value(resistance)))
            lines.append("ls%d_%s %s_s%d %s_s%d %s" % (branch, end, end, branch, end, branch + 1,
                                                      spice_value(inductance)))
        lines.append("l_%s %s_s%d %s %s" % (end, end, len(ladder["skin"]), end, spice_value(ladder["l"])))
        lines += shunt_lines(end, 0.5 if index == ladder["sections"] - 1 else 1.0)
    lines += [
        "tflat ladder_out 0 bump_out 0 z0=%s td=%s rel=10" % (spice_value(Z_SIDE), spice_value(ladder["delay"])),
        "cbump_out bump_out 0 %s" % spice_value(BUMP_C),
        "lbump_out bump_out out %s" % spice_value(BUMP_L),
        ".ends channel_side",
        "",
    ]
    path.write_text("\n".join(lines))


# NGSPICE RUN

def write_deck(work, netlist):
    pulse_top = BIT - EDGE
    stop = PULSE_START + PULSE_WINDOW
    source = "pulse(0 %s %s %s %s %s 1)"
    text = f"""channel ladder check
.include {netlist}

* STIMULUS
vp sp 0 dc 0 ac 0.5 {source % (0.5, PULSE_START, EDGE, EDGE, pulse_top)}
vn sn 0 dc 0 ac 0.5 180 {source % (-0.5, PULSE_START, EDGE, EDGE, pulse_top)}
rsp sp in_p 50
rsn sn in_n 50
vpp spp 0 dc 0 ac 0.5
vpn spn 0 dc 0 ac 0.5 180
rspp spp pad_in_p 50
rspn spn pad_in_n 50

* CHANNEL
xbare in_p in_n out_p out_n channel
rlp out_p 0 50
rln out_n 0 50
xpad pad_in_p pad_in_n pad_out_p pad_out_n channel
cpip pad_in_p 0 {PAD_C}
cpin pad_in_n 0 {PAD_C}
cpop pad_out_p 0 {PAD_C}
cpon pad_out_n 0 {PAD_C}
rlpp pad_out_p 0 50
rlpn pad_out_n 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 {LOSS_BAND[0]:g} {LOSS_BAND[1]:g}
wrdata {work}/ac.txt v(out_p)-v(out_n) v(pad_out_p)-v(pad_out_n)
ac lin 1 {F_NYQUIST:g} {F_NYQUIST:g}
wrdata {work}/nyquist.txt v(out_p)-v(out_n)
tran {PULSE_STEP:g} {stop:g} 0 {PULSE_STEP:g}
linearize v(out_p) v(out_n)
wrdata {work}/pulse.txt v(out_p)-v(out_n)
.endc
.end
"""
    deck = work / "channel_check.sp"
    deck.write_text(text)
    return deck


def read_table(path, columns):
    if not path.exists():
        raise RuntimeError("ngspice wrote no %s" % path.name)
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or len(data) == 0:
        raise RuntimeError("unexpected table in %s" % path.name)
    return data


def run_ngspice(work, netlist):
    deck = write_deck(work, netlist)
    for name in ("ac.txt", "nyquist.txt", "pulse.txt"):
        (work / name).unlink(missing_ok=True)
    log = work / "channel_check.log"
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                              cwd=work).returncode
    text = log.read_text()
    if code != 0 or "error" in text.lower():
        raise RuntimeError("ngspice failed (exit %d), see %s" % (code, log))
    ac = read_table(work / "ac.txt", 5)
    nyquist = read_table(work / "nyquist.txt", 3)
    pulse = read_table(work / "pulse.txt", 2)
    return {
        "f": ac[:, 0],
        "sdd21": 2 * (ac[:, 1] + 1j * ac[:, 2]),
        "sdd21_pad": 2 * (ac[:, 3] + 1j * ac[:, 4]),
        "nyquist": 2 * (nyquist[0, 1] + 1j * nyquist[0, 2]),
        "t": pulse[:, 0],
        "pulse": pulse[:, 1],
    }


# CHECKS

def target_pulse(r_skin):
    f = np.fft.rfftfreq(PULSE_POINTS, PULSE_STEP)
    response = np.empty(len(f), complex)
    response[0] = 2 * Z_SIDE / (2 * Z_SIDE + R_DC * LENGTH)
    response[1:] = target_sdd21(f[1:], r_skin)
    width = BIT
    centre = PULSE_START + EDGE / 2 + width / 2
    spectrum = width * np.sinc(f * width) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * centre)
    wave = np.fft.irfft(0.5 * response * spectrum, PULSE_POINTS) / PULSE_STEP
    return np.arange(PULSE_POINTS) * PULSE_STEP, wave


def check(work, netlist, r_skin):
    result = run_ngspice(work, netlist)
    figures = {}
    failures = []

    target_nyquist = 20 * np.log10(abs(target_sdd21(np.array([F_NYQUIST]), r_skin)[0]))
    ladder_nyquist = 20 * np.log10(abs(result["nyquist"]))
    figures["sdd21_750mhz_target_db"] = target_nyquist
    figures["sdd21_750mhz_ladder_db"] = ladder_nyquist
    figures["sdd21_750mhz_error_db"] = ladder_nyquist - target_nyquist
    if abs(ladder_nyquist + LOSS_NYQUIST_DB) > NYQUIST_LIMIT_DB:
        failures.append("SDD21 at 750 MHz is %.3f dB, target -%.1f dB +-%.1f dB"
                        % (ladder_nyquist, LOSS_NYQUIST_DB, NYQUIST_LIMIT_DB))

    f = result["f"]
    if f[0] > LOSS_BAND[0] * 1.001 or f[-1] < LOSS_BAND[1] * 0.999:
        failures.append("AC sweep does not cover the loss band")
    target_db = 20 * np.log10(abs(target_sdd21(f, r_skin)))
    ladder_db = 20 * np.log10(abs(result["sdd21"]))
    error = ladder_db - target_db
    worst = np.argmax(abs(error))
    figures["loss_error_max_db"] = abs(error[worst])
    figures["loss_error_at_mhz"] = f[worst] / 1e6
    if abs(error[worst]) > LOSS_LIMIT_DB:
        failures.append("loss curve misses the target by %.3f dB at %.0f MHz" % (error[worst], f[worst] / 1e6))
    figures["sdd21_750mhz_with_pads_db"] = np.interp(np.log(F_NYQUIST), np.log(f),
                                                     20 * np.log10(abs(result["sdd21_pad"])))

    t_target, v_target = target_pulse(r_skin)
    t, v = result["t"], result["pulse"]
    inside = t_target <= t[-1] + PULSE_STEP / 2
    v_target = v_target[inside]
    v_ladder = np.interp(t_target[inside], t, v)
    peak_target = v_target.max()
    peak_ladder = v_ladder.max()
    figures["pulse_peak_target_v"] = peak_target
    figures["pulse_peak_ladder_v"] = peak_ladder
    figures["pulse_peak_error_pct"] = 100 * (peak_ladder - peak_target) / peak_target
    figures["pulse_peak_time_error_ps"] = 1e12 * (t_target[np.argmax(v_ladder)] - t_target[np.argmax(v_target)])
    figures["pulse_rms_error_pct"] = 100 * np.sqrt(np.mean((v_ladder - v_target) ** 2)) / peak_target
    if abs(figures["pulse_peak_error_pct"]) > PEAK_LIMIT_PCT:
        failures.append("pulse peak differs by %.2f %%" % figures["pulse_peak_error_pct"])
    if figures["pulse_rms_error_pct"] > RMS_LIMIT_PCT:
        failures.append("pulse RMS error is %.2f %% of the peak" % figures["pulse_rms_error_pct"])
    return figures, failures, result


# IMPULSE

def ladder_response(f, ladder, pad):
    # differential load voltage over differential source voltage, 50 ohm a side at both ends
    s21, _ = abcd_to_s(ladder_abcd(f, ladder, pad))
    return s21 / 2


def ladder_impulse(ladder, step, pad):
    points = 2 ** int(np.ceil(np.log2(IMPULSE_SPAN / step)))
    f = np.fft.rfftfreq(points, step)
    impulse = np.fft.irfft(ladder_response(f, ladder, pad), points) / step
    return impulse[:int(round(IMPULSE_WINDOW / step))]


def check_bit(t):
    # the check deck's bit: 1 V differential, EDGE ramps, BIT wide at half height
    rise = np.clip((t - PULSE_START) / EDGE, 0, 1)
    fall = np.clip((t - PULSE_START - BIT) / EDGE, 0, 1)
    return rise - fall


def impulse_figures(ladder, step, result):
    figures = {}
    failures = []

    # pulse of the bare ladder against its ngspice transient
    bare = ladder_impulse(ladder, step, 0.0)
    t = np.arange(len(bare)) * step
    pulse = np.convolve(bare, check_bit(t))[:len(bare)] * step
    inside = t <= result["t"][-1]
    v_model = pulse[inside]
    v_ladder = np.interp(t[inside], result["t"], result["pulse"])
    peak = v_ladder.max()
    figures["impulse_pulse_peak_error_pct"] = 100 * (v_model.max() - peak) / peak
    figures["impulse_pulse_rms_error_pct"] = 100 * np.sqrt(np.mean((v_model - v_ladder) ** 2)) / peak
    if abs(figures["impulse_pulse_peak_error_pct"]) > PEAK_LIMIT_PCT:
        failures.append("impulse pulse peak differs by %.2f %%" % figures["impulse_pulse_peak_error_pct"])
    if figures["impulse_pulse_rms_error_pct"] > RMS_LIMIT_PCT:
        failures.append("impulse pulse RMS error is %.2f %% of the peak" % figures["impulse_pulse_rms_error_pct"])

    # the pads against the ngspice AC of the padded channel
    ratio = 2 * ladder_response(result["f"], ladder, PAD_C) / result["sdd21_pad"]
    figures["impulse_pad_error_db"] = np.max(abs(20 * np.log10(abs(ratio))))
    figures["impulse_pad_error_deg"] = np.max(abs(np.angle(ratio, deg=True)))
    if figures["impulse_pad_error_db"] > PAD_LIMIT_DB or figures["impulse_pad_error_deg"] > PAD_LIMIT_DEG:
        failures.append("the padded response differs from ngspice by %.3g dB, %.3g deg"
                        % (figures["impulse_pad_error_db"], figures["impulse_pad_error_deg"]))
    return figures, failures


def write_impulse(path, impulse, step):
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.suffix == ".csv":
        lines = ["time_s,impulse_v_per_s"] + ["%.12e,%.9e" % (n * step, value) for n, value in enumerate(impulse)]
    else:
        lines = ["%.9e" % value for value in impulse]
    path.write_text("\n".join(lines) + "\n")


def impulse_main(arguments, work, r_skin):
    if arguments.step_ps is None or not arguments.step_ps > 0:
        print("--impulse needs a positive --step_ps", file=sys.stderr)
        return 2
    step = arguments.step_ps * 1e-12
    ladder, _ = fit_ladder(r_skin)
    try:
        figures, failures, result = check(work, NETLIST, r_skin)
    except (RuntimeError, OSError) as error:
        print("channel check cannot run: %s" % error, file=sys.stderr)
        return 1

    # The impulse comes from the fitted ladder, so the committed netlist must be that ladder.
    model, _ = abcd_to_s(ladder_abcd(result["f"], ladder))
    figures["netlist_model_error_db"] = np.max(abs(20 * np.log10(abs(result["sdd21"] / model))))
    figures["netlist_model_error_deg"] = np.max(abs(np.angle(result["sdd21"] / model, deg=True)))
    if figures["netlist_model_error_db"] > 0.01 or figures["netlist_model_error_deg"] > 0.1:
        failures.append("channel.spice does not match the fitted ladder")
    more, more_failures = impulse_figures(ladder, step, result)
    figures.update(more)
    failures += more_failures

    # A channel tool takes the impulse as the response to a unit step and
    # drives it with bits of +-0.5, so the TX swing is folded into it.
    impulse = TX_SWING * ladder_impulse(ladder, step, PAD_C)
    pulse = np.convolve(impulse, np.ones(int(round(BIT / step))))[:len(impulse)] * step
    figures["impulse_points"] = len(impulse)
    figures["impulse_step_ps"] = arguments.step_ps
    dc_gain = ladder_response(np.zeros(1), ladder, PAD_C)[0].real
    figures["impulse_window_dc_pct"] = 100 * impulse.sum() * step / (TX_SWING * dc_gain)
    figures["impulse_bit_peak_mv"] = 1e3 * 0.5 * pulse.max()
    for name, value in figures.items():
        print(("%s = %d" if isinstance(value, int) else "%s = %.4g") % (name, value))
    for failure in failures:
        print("FAIL: " + failure, file=sys.stderr)
    if failures:
        print("no impulse written", file=sys.stderr)
        return 1
    write_impulse(Path(arguments.impulse), impulse, step)
    return 0


# PLOT

def plot(result, r_skin):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = result["f"]
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.semilogx(f / 1e6, 20 * np.log10(abs(target_sdd21(f, r_skin))), color="black", label="target (RLGC)")
    axes.semilogx(f / 1e6, 20 * np.log10(abs(result["sdd21"])), "--", color="tab:red", label="ladder, ngspice")
    axes.semilogx(f / 1e6, 20 * np.log10(abs(result["sdd21_pad"])), color="tab:blue",
                  label="ladder with 200 fF pads")
    axes.axvline(F_NYQUIST / 1e6, color="grey", linewidth=0.8)
    axes.plot([F_NYQUIST / 1e6], [20 * np.log10(abs(result["nyquist"]))], "o", color="tab:red")
    axes.annotate("%.2f dB at 750 MHz" % (20 * np.log10(abs(result["nyquist"]))),
                  (F_NYQUIST / 1e6, 20 * np.log10(abs(result["nyquist"]))), textcoords="offset points",
                  xytext=(-100, -4), fontsize=8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("Channel model (fit.py): 25 mm route with bumps", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=100)
    plt.close(figure)


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Fit and check the channel ladder.")
    parser.add_argument("--work", default=str(ROOT / "build" / "channel"), help="run folder")
    parser.add_argument("--check-only", action="store_true", help="check the committed channel.spice")
    parser.add_argument("--plot", action="store_true", help="write doc/channel_loss.png")
    parser.add_argument("--impulse", metavar="FILE",
                        help="write the differential impulse response (V/s) from the bench TX source to the "
                             "receiver pad, with 50 ohm a side at the source, 100 ohm differential at the load "
                             "and 200 fF at each end, as the response to a unit step scaled to the TX swing "
                             "(1.6 V behind the sources between the two levels, 800 mVppd into 100 ohm), so "
                             "that a bit is +-0.5 of its pulse, over 40 ns from t = 0; one value a line, or "
                             "time_s,impulse_v_per_s rows under a header when FILE ends in .csv")
    parser.add_argument("--step_ps", type=float, help="sample step of --impulse in ps")
    arguments = parser.parse_args()
    started = time.perf_counter()
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    r_skin = solve_skin()
    print("r_dc_ohm_per_m = %.6g" % R_DC)
    print("r_skin_ohm_per_m_sqrt_hz = %.6g" % r_skin)
    print("l_external_nh_per_m = %.6g" % (L_EXTERNAL * 1e9))
    print("c_at_1ghz_pf_per_m = %.6g" % (C_GEOMETRY * ER * 1e12))
    print("g_at_1ghz_ms_per_m = %.6g" % (2 * np.pi * F_DIELECTRIC * C_GEOMETRY * ER * TAN_D * 1e3))

    if arguments.impulse:
        return impulse_main(arguments, work, r_skin)

    if arguments.check_only:
        netlist = NETLIST
        if not netlist.exists():
            print("no %s to check" % netlist, file=sys.stderr)
            return 1
    else:
        ladder, factors = fit_ladder(r_skin)
        netlist = work / "channel.spice"
        write_netlist(netlist, ladder)
        print("ladder_sections = %d" % ladder["sections"])
        print("ladder_r_dc_ohm = %.6g" % (ladder["r_dc"] * ladder["sections"]))
        print("ladder_l_nh = %.6g" % (ladder["l"] * ladder["sections"] * 1e9))
        print("ladder_c_pf = %.6g" % (ladder["c"] * ladder["sections"] * 1e12))
        print("flat_delay_ps = %.6g" % (ladder["delay"] * 1e12))
        for name, value in zip(("r_dc", "skin", "l", "c", "dielectric"), factors):
            print("refit_%s = %.4f" % (name, value))

    try:
        figures, failures, result = check(work, netlist, r_skin)
    except (RuntimeError, OSError) as error:
        print("channel check cannot run: %s" % error, file=sys.stderr)
        return 1
    if not arguments.check_only:
        # The netlist writer is held to the Python model of the same ladder, to
        # catch a unit or node slip that the target checks are too coarse for.
        model, _ = abcd_to_s(ladder_abcd(result["f"], ladder))
        figures["netlist_model_error_db"] = np.max(abs(20 * np.log10(abs(result["sdd21"] / model))))
        figures["netlist_model_error_deg"] = np.max(abs(np.angle(result["sdd21"] / model, deg=True)))
        if figures["netlist_model_error_db"] > 0.01 or figures["netlist_model_error_deg"] > 0.1:
            failures.append("channel.spice does not match the fitted ladder")
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))

    if not failures and not arguments.check_only:
        NETLIST.write_text(netlist.read_text())
    if arguments.plot:
        plot(result, r_skin)
    print("runtime_s = %.1f" % (time.perf_counter() - started))
    for failure in failures:
        print("FAIL: " + failure, file=sys.stderr)
    if failures and not arguments.check_only:
        print("channel.spice left unchanged, the failing ladder is %s" % netlist, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
