"""Parameters of the model from the block benches' output files."""

import math

import numpy as np

from jeslar_measure.waves import MeasureError, read, require

from .equations import ModelError, OuterLoop


def _admittance(path, low, high):
    try:
        data = read(path)
        frequency, zr, zi = require(data, ["frequency", "zr", "zi"], path)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 5:
        raise ModelError(f"{path}: {int(inside.sum())} points between {low:g} and {high:g} Hz, "
                         "at least 5 needed")
    z = zr[inside] + 1j * zi[inside]
    if np.any(z == 0):
        raise ModelError(f"{path}: zero impedance between {low:g} and {high:g} Hz")
    return 2 * math.pi * frequency[inside], 1 / z


def output_capacitance(path, low, high):
    """C = Im(Y)/w, averaged where the output capacitance alone sets Y."""
    omega, y = _admittance(path, low, high)
    capacitance = float(np.mean(y.imag / omega))
    if not capacitance > 0:
        raise ModelError(f"{path}: output capacitance {capacitance:g} F is not positive")
    return capacitance


def output_admittance(path, low, high, capacitance):
    """G_0 and K of Y(jw) = G_0 + jwC + K/(jw), fitted by least squares to
    1/Z from the linear bench's ac file between low and high (Hz), with C
    given: G_0 is the mean real part, K the fit of wC - Im(Y) = K/w."""
    omega, y = _admittance(path, low, high)
    g0 = float(np.mean(y.real))
    k = float(np.linalg.lstsq((1 / omega)[:, None], omega * capacitance - y.imag,
                              rcond=None)[0][0])
    loop = OuterLoop(g0=g0, k=k, capacitance=capacitance)
    loop.check()
    return loop


def fit_error(path, loop, low, high):
    """Largest relative error of the fitted |Z| against the bench's |Z|
    between low and high."""
    data = read(path)
    frequency, zr, zi = require(data, ["frequency", "zr", "zi"], path)
    inside = (frequency >= low) & (frequency <= high)
    measured = np.abs(zr[inside] + 1j * zi[inside])
    fitted = np.abs(loop.impedance(2 * math.pi * frequency[inside]))
    return float(np.max(np.abs(fitted / measured - 1)))


class TabulatedImpedance:
    """Z(jw) of the linear bench's ac file, interpolated in log frequency;
    above the sweep the output capacitance alone, Z falling as 1/w."""

    def __init__(self, path):
        try:
            data = read(path)
            frequency, zr, zi = require(data, ["frequency", "zr", "zi"], path)
        except MeasureError as error:
            raise ModelError(str(error)) from None
        if np.any(frequency <= 0):
            raise ModelError(f"{path}: frequency not positive")
        self.log_f = np.log(frequency)
        self.z = zr + 1j * zi
        self.f_low, self.f_high = float(frequency[0]), float(frequency[-1])

    def __call__(self, omega):
        f = np.asarray(omega, dtype=float) / (2 * math.pi)
        if np.any(f < self.f_low):
            raise ModelError(f"impedance asked at {f.min():g} Hz, under the sweep's "
                             f"{self.f_low:g} Hz")
        inside = np.minimum(f, self.f_high)
        z = (np.interp(np.log(inside), self.log_f, self.z.real)
             + 1j * np.interp(np.log(inside), self.log_f, self.z.imag))
        return np.where(f > self.f_high, z * self.f_high / f, z)


def noise_density(path):
    """Frequency and output noise density (V/sqrt(Hz)) from the linear
    bench's noise file."""
    try:
        data = read(path)
        frequency, density = require(data, ["frequency", "onoise_spectrum"], path)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return frequency, density
