"""Error and noise model of the converter, with its fit to block runs."""

import math
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy import optimize

from elastic_ohm import trim

BOLTZMANN = 1.380649e-23
GM_NOMINAL_S = 0.5e-3

# DRAWN VALUES
CM1_F = 0.5e-12
CM2_F = 1.0e-12
SINK_FINGERS = 140
FINGER_UNITS = 4                  # 35 parallel units shared by 140 fingers
UNIT_OHM = 10e3
G0_NOMINAL_S = 0.40625e-3         # main leg and always-on string, code 0
LEG_UNITS = {4: 1, 3: 2, 2: 4, 1: 8, 0: 16}    # trim bit to units in series
CODE_MAX = trim.CODE_MAX

# UNIT RESISTOR MISMATCH
# From the sky130_fd_pr__res_high_po model card: body sheet mismatch 2.06 % um,
# head mismatch 6.3 % um^0.5 over a head of 345.8 Ohm um, for the 1.41 um by
# 42.21 um unit (effective 1.409 um by 42.457 um) at 325 Ohm per square.
_WIDTH = 1.409
_LENGTH = 42.457
_BODY_OHM = 325 * _LENGTH / _WIDTH
_HEAD_OHM = 345.8312 / (_WIDTH + 0.1558)
UNIT_SIGMA = math.hypot(0.0206 / math.sqrt(_WIDTH * _LENGTH) * _BODY_OHM,
                        0.063 / math.sqrt(_WIDTH + 0.1558) * _HEAD_OHM) / (_BODY_OHM + _HEAD_OHM)


class FitError(ValueError):
    """Block runs that the model cannot be fitted to."""


@dataclass
class BlockRuns:
    """Readings of the block runs at one corner, as arrays of columns."""
    celsius: float
    code: int
    unit_ratio: float
    sweep: np.ndarray                 # ramp time, vin, vg, vgs of the common-gate device, resistor current, iout
    loop: np.ndarray                  # frequency, loop gain real, imaginary
    z_open: np.ndarray                # frequency, impedance at vg with the loop open
    amplifier_noise: np.ndarray       # frequency, input noise of the amplifier at vgs (V/rtHz)
    nsink_noise: np.ndarray           # frequency, noise at the sink gate (V/rtHz)
    finger: dict                      # one sink finger: gm, gmb, gds, id_a
    finger_channel_noise: np.ndarray  # frequency, drain noise of the undegenerated finger (A/rtHz)
    switch_loss: float = 0.0


@dataclass
class Parameters:
    celsius: float
    code: int
    unit_ratio: float
    switch_loss: float                # fraction of a trim leg's conductance lost in its switch
    r_in: float                       # input resistance at the trimmed code
    resistor: list                    # i_R(u) polynomial around u0, highest power first
    u0: float
    cg: list                          # V_GS(I) polynomial of the common-gate device around i0
    i0: float
    g_vg: float                       # conductance at vg with the loop open
    c_vg: float                       # capacitance at vg with the loop open
    loop_dc: float                    # loop gain at DC
    gm1: float                        # amplifier stages, referred to the drawn Miller capacitors
    gm2: float
    gm3: float
    gm_ff: float                      # feedforward pair from vgs into v2
    c_load: float
    f_parasitic: float
    f_mirror: float                   # pole of the stage-1 mirror, with its zero an octave above
    follower: float                   # gate to vg gain of the common-gate device
    sink_gm: float                    # one finger
    sink_gmb: float
    sink_gds: float
    sink_thermal: float               # channel noise of one finger, S = thermal + flicker / f (A^2/Hz)
    sink_flicker: float
    nsink_low: float                  # sink-gate noise, S = low / (1 + (f / corner)^2) + floor (V^2/Hz)
    nsink_corner: float
    nsink_floor: float
    amplifier_thermal: float          # amplifier input noise, S = thermal + flicker / f (V^2/Hz)
    amplifier_flicker: float
    fit_error: dict = field(default_factory=dict)

    def as_dict(self):
        return asdict(self)

    def summary(self):
        kt = BOLTZMANN * (self.celsius + 273.15)
        return {
            "unit_ratio": self.unit_ratio,
            "switch_loss_pct": self.switch_loss * 100,
            "r_in_ohm": self.r_in,
            "z_a_ohm": 1 / self.g_vg,
            "follower": self.follower,
            "loop_dc_db": 20 * math.log10(self.loop_dc),
            "gm1_ms": self.gm1 * 1e3,
            "gm2_ms": self.gm2 * 1e3,
            "gm3_ms": self.gm3 * 1e3,
            "gm_ff_ms": self.gm_ff * 1e3,
            "c_load_pf": self.c_load * 1e12,
            "f_parasitic_mhz": self.f_parasitic / 1e6,
            "f_mirror_mhz": self.f_mirror / 1e6,
            "loop_fit_rms_db": self.fit_error.get("loop_db", float("nan")),
            "loop_fit_rms_deg": self.fit_error.get("loop_deg", float("nan")),
            "sink_gm_ms": self.sink_gm * SINK_FINGERS * 1e3,
            "sink_gamma": self.sink_thermal / (4 * kt * self.sink_gm),
            "nsink_corner_khz": self.nsink_corner / 1e3,
            "amplifier_gamma_excess": self.amplifier_thermal * self.gm1 / (8 * kt),
        }


# LOOP GAIN
def amplifier(p, frequency):
    """Nested Miller transfer function from vg to the common-gate gate, sign removed.

    The feedforward pair adds its current into v2, which gives the numerator a
    left-half-plane term s Cm1 gm_ff / (gm1 gm2) and scales its quadratic term by
    1 + gm_ff / gm1. The denominator is that of plain nested Miller compensation.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    a0 = p.loop_dc / p.follower
    dominant = p.gm1 / (CM1_F * a0)
    numerator = (1 + s * (CM1_F * p.gm_ff / (p.gm1 * p.gm2) - CM2_F / p.gm3)
                 - s ** 2 * CM1_F * CM2_F * (1 + p.gm_ff / p.gm1) / (p.gm2 * p.gm3))
    pair = 1 + s * CM2_F * (p.gm3 - p.gm2) / (p.gm2 * p.gm3) + s ** 2 * p.c_load * CM2_F / (p.gm2 * p.gm3)
    mirror = (1 + s / (4 * np.pi * p.f_mirror)) / (1 + s / (2 * np.pi * p.f_mirror))
    return a0 * numerator * mirror / ((1 + s / dominant) * pair * (1 + s / (2 * np.pi * p.f_parasitic)))


def loop_gain(p, frequency):
    return p.follower * amplifier(p, frequency)


def z_open(p, frequency):
    """Impedance at vg with the loop open, 1 / (gm + gmb + 1/R + sink) with the node capacitance."""
    return 1 / (p.g_vg + 2j * np.pi * np.asarray(frequency, dtype=float) * p.c_vg)


def zvg(p, frequency):
    return z_open(p, frequency) / (1 + loop_gain(p, frequency))


# DISTORTION
def harmonics(p, fin, vin_pp, count=5):
    """Output current phasors of harmonics 1 to count for a sine at the vin pin."""
    points = 256
    phase = 2 * np.pi * np.arange(points) / points
    u = vin_pp / 2 * np.cos(phase)
    resistor_current = np.polyval(p.resistor, u)
    cg_current = p.i0 - (resistor_current - np.polyval(p.resistor, 0.0))
    vgs = np.polyval(p.cg, cg_current - p.i0)
    resistor_spectrum = np.fft.rfft(resistor_current) * 2 / points
    vgs_spectrum = np.fft.rfft(vgs) * 2 / points

    # The square-law error of the common-gate device, gate-referred, reaches vg
    # through the follower and is held down by 1 + T at each harmonic.
    g_resistor = np.polyval(np.polyder(p.resistor), 0.0)
    g_sink = SINK_FINGERS * p.sink_gds / (1 + (p.sink_gm + p.sink_gmb + p.sink_gds) * FINGER_UNITS * UNIT_OHM * p.unit_ratio)
    gm = 1 / np.polyval(np.polyder(p.cg), 0.0)
    result = []
    for n in range(1, count + 1):
        f = n * fin
        vg_error = -gm * z_open(p, f) * vgs_spectrum[n] / (1 + loop_gain(p, f))
        nonlinear = vg_error if n > 1 else 0
        result.append(-resistor_spectrum[n] + (g_resistor + g_sink) * nonlinear)
    return np.array(result)


def thd_db(p, fin, vin_pp):
    spectrum = np.abs(harmonics(p, fin, vin_pp))
    return 20 * math.log10(math.sqrt(np.sum(spectrum[1:] ** 2)) / spectrum[0])


# NOISE
def noise_terms(p, frequency):
    """Output current noise of each source (A^2/Hz)."""
    f = float(frequency)
    kt = BOLTZMANN * (p.celsius + 273.15)
    r_finger = FINGER_UNITS * UNIT_OHM * p.unit_ratio
    degeneration = 1 + (p.sink_gm + p.sink_gmb) * r_finger
    channel = p.sink_thermal + p.sink_flicker / f
    sink_g = SINK_FINGERS * p.sink_gm / degeneration
    nsink = p.nsink_low / (1 + (f / p.nsink_corner) ** 2) + p.nsink_floor
    t = loop_gain(p, f)
    follow = abs(t / (1 + t)) ** 2
    g_resistor = 1 / p.r_in
    return {
        "input_resistor": 4 * kt / p.r_in,
        "sink_channel": SINK_FINGERS * channel / degeneration ** 2,
        "sink_degeneration": SINK_FINGERS * 4 * kt / r_finger * (p.sink_gm * r_finger / degeneration) ** 2,
        "sink_gate": nsink * sink_g ** 2,
        "stage1": (p.amplifier_thermal + p.amplifier_flicker / f) * follow * g_resistor ** 2,
    }


def agreement_db(predicted, measured):
    """Magnitude of the dB difference between two amplitudes."""
    if predicted <= 0 or measured <= 0:
        raise ValueError(f"amplitudes must be positive, found {predicted:g} and {measured:g}")
    return abs(20 * math.log10(predicted / measured))


def input_noise(p, frequency):
    """Input-referred noise (V/rtHz), the output current noise over 0.5 mS."""
    return math.sqrt(sum(noise_terms(p, frequency).values())) / GM_NOMINAL_S


# TRIM YIELD
def unit_ratio(g0):
    """Unit resistance over nominal, from the conductance at code 0."""
    return G0_NOMINAL_S / g0


def switch_loss(g0, g_full):
    """Share of the trim legs' conductance lost in their switches, from code 0 and code 31."""
    ideal = g0 * CODE_MAX / trim.LSB_UNITS_AT_CODE0
    return 1 - (g_full - g0) / ideal


def trim_errors(ratio, samples, seed, switch_loss=0.0, sigma=UNIT_SIGMA):
    """Transconductance error (%) after trim, over samples of unit mismatch."""
    rng = np.random.default_rng(seed)

    def units(count):
        return UNIT_OHM * ratio * (1 + sigma * rng.standard_normal((samples, count)))

    g0 = np.sum(1 / units(4), axis=1) + 1 / np.sum(units(16), axis=1)
    legs = {bit: (1 - switch_loss) / np.sum(units(count), axis=1) for bit, count in LEG_UNITS.items()}
    errors = np.empty(samples)
    for k in range(samples):
        code = trim.code_for_ratio(G0_NOMINAL_S / g0[k])
        g = g0[k] + sum(legs[bit][k] for bit in LEG_UNITS if code >> bit & 1)
        errors[k] = abs(g / GM_NOMINAL_S - 1) * 100
    return errors


def trim_yield(errors, limit_pct=1.0):
    return float(np.mean(np.asarray(errors) <= limit_pct))


# FIT
def _polynomial(x, y, degree):
    if len(x) <= degree + 2:
        raise FitError(f"{len(x)} points are too few for a degree-{degree} fit")
    return list(np.polyfit(x, y, degree))


def _flicker_fit(frequency, density):
    """Least squares of S = thermal + flicker / f over the spectrum, relative error."""
    power = np.asarray(density) ** 2
    basis = np.vstack([np.ones_like(frequency), 1 / frequency]).T / power[:, None]
    (thermal, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if thermal <= 0:
        raise FitError("noise spectrum has no thermal floor")
    return float(thermal), float(max(flicker, 0.0))


def _low_pass_fit(frequency, density):
    """S = low / (1 + (f / corner)^2) + floor, fitted in log power."""
    power = np.asarray(density) ** 2
    guess = [math.log(power[0]), math.log(1e4), math.log(max(power[-1], power[0] * 1e-9))]

    def residual(x):
        low, corner, floor = np.exp(x)
        return np.log(low / (1 + (frequency / corner) ** 2) + floor) - np.log(power)

    result = optimize.least_squares(residual, guess, method="lm")
    low, corner, floor = np.exp(result.x)
    return float(low), float(corner), float(floor)


def _loop_fit(frequency, gain, follower):
    """Stage transconductances, feedforward, load, parasitic pole and mirror doublet of the loop."""
    keep = (frequency >= 1e4) & (frequency <= 3e8)
    f, measured = frequency[keep], gain[keep]
    magnitude = np.abs(measured)
    crossing = f[np.argmax(magnitude < 1)] if np.any(magnitude < 1) else f[-1]

    def build(x):
        dc, gm1, gm2, gm3, gm_ff, c_load, parasitic, mirror = np.exp(x)
        return Parameters(celsius=0, code=0, unit_ratio=1, switch_loss=0, r_in=1, resistor=[1], u0=0, cg=[1], i0=0,
                          g_vg=1, c_vg=0, loop_dc=dc, gm1=gm1, gm2=gm2, gm3=gm3, gm_ff=gm_ff, c_load=c_load,
                          f_parasitic=parasitic, f_mirror=mirror, follower=follower, sink_gm=0, sink_gmb=0,
                          sink_gds=0, sink_thermal=0, sink_flicker=0, nsink_low=0, nsink_corner=1, nsink_floor=0,
                          amplifier_thermal=0, amplifier_flicker=0)

    def residual(x):
        ratio = loop_gain(build(x), f) / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    # The second-stage gm and the load trade against each other, so the fit
    # starts from a small grid of both and keeps the best.
    best = None
    for gm2 in (0.1e-3, 0.3e-3, 1e-3):
        for c_load in (0.3e-12, 1e-12, 3e-12):
            guess = np.log([magnitude[0], 2 * np.pi * crossing * CM1_F / follower, gm2, 4e-3, 0.3e-3, c_load, 1e9, 10e6])
            result = optimize.least_squares(residual, guess, method="trf", max_nfev=5000)
            if best is None or result.cost < best.cost:
                best = result
    fitted = build(best.x)
    ratio = loop_gain(fitted, frequency) / gain
    near = (frequency >= 1e5) & (frequency <= 1e8)
    errors = {"loop_db": float(np.sqrt(np.mean((20 * np.log10(np.abs(ratio[near]))) ** 2))),
              "loop_deg": float(np.sqrt(np.mean(np.degrees(np.angle(ratio[near])) ** 2)))}
    return fitted, errors


def fit(runs):
    """Model parameters from one corner's block runs."""
    if not np.all(np.isfinite(runs.sweep)):
        raise FitError("DC sweep holds non-numbers")
    _, vin, vg, vgs, resistor_current, iout = runs.sweep

    # RESISTOR AND COMMON-GATE DEVICE OVER THE SIGNAL RANGE
    u = vin - vg
    centre = np.argmin(np.abs(vin - 1.0))
    swing = (vin >= 0.45) & (vin <= 1.55)
    u0, i0 = u[centre], iout[centre]
    resistor = _polynomial(u[swing] - u0, resistor_current[swing], 5)
    resistor[-1] -= np.polyval(resistor, 0.0) - resistor_current[centre]
    cg = _polynomial(iout[swing] - i0, vgs[swing], 5)
    r_in = 1 / np.polyval(np.polyder(resistor), 0.0)
    gm = 1 / np.polyval(np.polyder(cg), 0.0)
    if not 0 < r_in < 1e5 or gm <= 0:
        raise FitError(f"input resistance {r_in:g} Ohm or common-gate gm {gm:g} S out of range")

    # OPEN-LOOP IMPEDANCE AT VG
    frequency, z_re, z_im = runs.z_open
    admittance = 1 / (z_re + 1j * z_im)
    low = frequency <= 1e6
    g_vg = float(np.mean(admittance.real[low]))
    c_vg = float(np.polyfit(2 * np.pi * frequency, admittance.imag, 1)[0])
    follower = gm / g_vg

    # LOOP
    frequency, t_re, t_im = runs.loop
    shape, errors = _loop_fit(frequency, t_re + 1j * t_im, follower)

    # NOISE SOURCES
    finger = runs.finger
    sink_thermal, sink_flicker = _flicker_fit(*runs.finger_channel_noise)
    nsink_low, nsink_corner, nsink_floor = _low_pass_fit(*runs.nsink_noise)
    amplifier_thermal, amplifier_flicker = _flicker_fit(*runs.amplifier_noise)

    return Parameters(
        celsius=runs.celsius, code=runs.code, unit_ratio=runs.unit_ratio, switch_loss=runs.switch_loss,
        r_in=float(r_in), resistor=[float(c) for c in resistor], u0=float(u0),
        cg=[float(c) for c in cg], i0=float(i0), g_vg=g_vg, c_vg=c_vg,
        loop_dc=shape.loop_dc, gm1=shape.gm1, gm2=shape.gm2, gm3=shape.gm3, gm_ff=shape.gm_ff, c_load=shape.c_load,
        f_parasitic=shape.f_parasitic, f_mirror=shape.f_mirror, follower=float(follower),
        sink_gm=finger["gm"], sink_gmb=finger["gmb"], sink_gds=finger["gds"],
        sink_thermal=sink_thermal, sink_flicker=sink_flicker,
        nsink_low=nsink_low, nsink_corner=nsink_corner, nsink_floor=nsink_floor,
        amplifier_thermal=amplifier_thermal, amplifier_flicker=amplifier_flicker,
        fit_error=errors,
    )
