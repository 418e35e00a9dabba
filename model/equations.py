"""The architecture's equations of JESLAR, as functions of block parameters.

Every function takes plain numbers in SI units. The names follow the
architecture (section "Operation"): the inductor L with its series resistance
R_L, the switches' on resistances, the comparator's hysteresis and the delay of
each edge of the switching loop, R_m and the 1:20 replica, and the outer loop
of the linear regulator as an output admittance G_0 + K/s on the output
capacitance C.
"""

import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value!r} must be positive and finite")


def _not_negative(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"{name} = {value!r} must be zero or positive and finite")


@dataclass(frozen=True)
class Buck:
    """The switching loop at one operating point."""
    vin: float            # input at the high-side switch's source, V
    vout: float           # regulated output, V
    iload: float          # load current, A
    inductance: float     # L, H
    r_inductor: float     # R_L, ohm
    ron_p: float          # R_on of Mp, ohm
    ron_n: float          # R_on of Mn, ohm
    hysteresis: float     # half the comparator's hysteresis at its input, V
    r_m: float            # sense resistor R_m, ohm
    replica: float        # replica ratio, sense current over pass-device current (1/20)
    igamma: float         # linear current at the comparator's centre, A
    delay_up: float       # upper trip to Mp on: comparator rise plus CMP to LX rise, s
    delay_down: float     # lower trip to Mp off: comparator fall plus CMP to LX fall, s

    def check(self):
        _positive(vin=self.vin, vout=self.vout, iload=self.iload, inductance=self.inductance,
                  hysteresis=self.hysteresis, r_m=self.r_m, replica=self.replica)
        _not_negative(r_inductor=self.r_inductor, ron_p=self.ron_p, ron_n=self.ron_n,
                      delay_up=self.delay_up, delay_down=self.delay_down)
        if not math.isfinite(self.igamma):
            raise ModelError(f"igamma = {self.igamma!r} is not finite")
        if not self.vin > self.vout:
            raise ModelError(f"vin {self.vin:g} V is not above vout {self.vout:g} V")
        return self


@dataclass(frozen=True)
class Switching:
    """What the switching loop settles to."""
    inductor_mean: float   # I_L, A
    slope_on: float        # dI_L/dt while Mp is on, A/s
    slope_off: float       # -dI_L/dt while Mp is off, A/s
    band_static: float     # band set by the hysteresis alone, A of linear current
    band: float            # band as switched, A
    t_on: float            # s
    t_off: float           # s
    fsw: float             # Hz
    duty: float


def slope_on(vin, vout, inductor_mean, inductance, r_inductor, ron_p):
    """dI_L/dt = (V_IN - V_OUT - I_L (R_L + R_on,p)) / L while Mp is on."""
    slope = (vin - vout - inductor_mean * (r_inductor + ron_p)) / inductance
    if not slope > 0:
        raise ModelError(f"the inductor cannot charge: V_IN - V_OUT - I_L(R_L + R_on) = "
                         f"{slope * inductance:g} V")
    return slope


def slope_off(vout, inductor_mean, inductance, r_inductor, ron_n):
    """-dI_L/dt = (V_OUT + I_L (R_L + R_on,n)) / L while Mn is on."""
    return (vout + inductor_mean * (r_inductor + ron_n)) / inductance


def band_static(hysteresis, r_m, replica):
    """Linear-current band from the hysteresis: 2 V_h / (R_m r)."""
    return 2 * hysteresis / (r_m * replica)


def switching(buck):
    """On and off times and the frequency of the band as switched.

    Each edge's loop delay lets the slope that was running go on: after the
    upper trip the inductor keeps falling (the linear current keeps rising) for
    delay_up, after the lower trip it keeps rising for delay_down. The band
    widens by delay_up S_off + delay_down S_on, and
    T_on = L dI / (V_IN - V_OUT - I_L (R_L + R_on,p)),
    T_off = L dI / (V_OUT + I_L (R_L + R_on,n)).
    """
    buck.check()
    static = band_static(buck.hysteresis, buck.r_m, buck.replica)
    # the mean linear current is the centre of the band as switched, which the
    # delays move by half their difference; two passes settle I_L
    centre = buck.igamma
    for _ in range(2):
        inductor = buck.iload - centre
        if not inductor > 0:
            raise ModelError(f"load {buck.iload:g} A is under the band's centre {centre:g} A: "
                             "the buck does not switch")
        up = slope_on(buck.vin, buck.vout, inductor, buck.inductance, buck.r_inductor, buck.ron_p)
        down = slope_off(buck.vout, inductor, buck.inductance, buck.r_inductor, buck.ron_n)
        centre = buck.igamma + (buck.delay_up * down - buck.delay_down * up) / 2
    band = static + buck.delay_up * down + buck.delay_down * up
    t_on = band / up
    t_off = band / down
    return Switching(inductor_mean=inductor, slope_on=up, slope_off=down, band_static=static,
                     band=band, t_on=t_on, t_off=t_off, fsw=1 / (t_on + t_off),
                     duty=t_on / (t_on + t_off))


@dataclass(frozen=True)
class OuterLoop:
    """The linear regulator seen from its output: Y(s) = G_0 + K/s + sC."""
    g0: float            # S
    k: float             # S/s
    capacitance: float   # F

    def check(self):
        # G_0 may come out negative where the loop's extra poles turn the
        # real part of Y over; K and C may not
        _positive(k=self.k, capacitance=self.capacitance)
        if not math.isfinite(self.g0):
            raise ModelError(f"g0 = {self.g0!r} is not finite")
        return self

    @property
    def natural_frequency(self):
        """w_n = sqrt(K / C), rad/s."""
        return math.sqrt(self.k / self.capacitance)

    @property
    def damping(self):
        """zeta = G_0 / (2 sqrt(K C))."""
        return self.g0 / (2 * math.sqrt(self.k * self.capacitance))

    def impedance(self, omega):
        """Z(jw) = 1 / (G_0 + K/(jw) + jwC)."""
        s = 1j * np.asarray(omega, dtype=float)
        return 1 / (self.g0 + self.k / s + s * self.capacitance)


def inductor_ac(switching_point, samples=4096):
    """One period of the inductor current's ripple, mean removed: a triangle
    that rises for t_on at S_on and falls for t_off at S_off."""
    period = switching_point.t_on + switching_point.t_off
    t = np.arange(samples) * period / samples
    rising = t < switching_point.t_on
    current = np.where(rising, switching_point.slope_on * t,
                       switching_point.band - switching_point.slope_off * (t - switching_point.t_on))
    return t, current - current.mean()


def ripple(switching_point, impedance, samples=4096):
    """Peak-to-peak output ripple: the inductor's ripple current, which the
    linear loop must take, through the output impedance of the linear
    regulator, v = Z(jw) i, summed over the harmonics of the switching
    frequency.

    impedance is a function of w (rad/s): an OuterLoop's, where each slope
    change of the inductor steps the output by (S_on + S_off) / K with the
    overshoot of a second-order loop, or the linear bench's own Z(jw).
    Returns the peak-to-peak voltage and one period of the waveform (t, v)."""
    t, current = inductor_ac(switching_point, samples)
    spectrum = np.fft.rfft(current)
    harmonics = np.arange(len(spectrum))
    omega = 2 * math.pi * harmonics * switching_point.fsw
    z = np.zeros(len(spectrum), dtype=complex)
    z[1:] = impedance(omega[1:])
    if not np.all(np.isfinite(z)):
        raise ModelError("ripple: the impedance is not finite at every harmonic")
    voltage = np.fft.irfft(spectrum * z, n=samples)
    return float(voltage.max() - voltage.min()), t, voltage


def ripple_slow_loop(switching_point, loop):
    """The step of the output at each slope change when the loop settles well
    within each half-period: (S_on + S_off) / K."""
    loop.check()
    return (switching_point.slope_on + switching_point.slope_off) / loop.k


@dataclass(frozen=True)
class Sense:
    """The linear-current sense: replica into R_m, less the idle subtraction."""
    r_m: float           # ohm
    replica: float       # sense current over pass-device current
    subtraction: float   # current taken from the replica's drain, A
    idle: float          # pass-device current that does not reach the output at zero load, A
    vrefc: float         # comparator reference, V
    offset: float        # comparator offset at its input, V

    def check(self):
        _positive(r_m=self.r_m, replica=self.replica, vrefc=self.vrefc)
        _not_negative(subtraction=self.subtraction, idle=self.idle)
        if not math.isfinite(self.offset):
            raise ModelError(f"offset = {self.offset!r} is not finite")
        return self


def igamma(sense):
    """Linear output current at the comparator's centre:
    I_gamma = ((V_refc + V_os) / R_m + I_sub) / r - I_idle."""
    sense.check()
    return ((sense.vrefc + sense.offset) / sense.r_m + sense.subtraction) / sense.replica - sense.idle


def igamma_sigma(sense, offset_sigma, replica_sigma):
    """One sigma of I_gamma from the comparator's offset and the replica's
    mismatch (relative sigma of r): the root sum of
    sigma_os / (R_m r) and (I_gamma + I_idle) sigma_r / r."""
    sense.check()
    _not_negative(offset_sigma=offset_sigma, replica_sigma=replica_sigma)
    from_offset = offset_sigma / (sense.r_m * sense.replica)
    from_replica = (igamma(sense) + sense.idle) * replica_sigma
    return math.hypot(from_offset, from_replica), from_offset, from_replica


def noise_rms(frequency, density, low, high):
    """RMS of an output noise density (V/sqrt(Hz)) between low and high, by the
    trapezoid rule on the density squared."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("noise: frequency and density need equal lengths of two or more")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("noise: frequency does not rise")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ModelError("noise: density is negative or not finite")
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ModelError(f"noise: band {low:g} to {high:g} Hz is outside the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    f, power = frequency[inside], density[inside] ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f))))
