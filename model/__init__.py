"""JESLAR's behavioural model: switching frequency, ripple, I_gamma and its
spread, and output noise, from block parameters at one corner."""

from .equations import (
    Buck,
    ModelError,
    OuterLoop,
    Sense,
    Switching,
    band_static,
    igamma,
    igamma_sigma,
    inductor_ac,
    noise_rms,
    ripple,
    ripple_slow_loop,
    slope_off,
    slope_on,
    switching,
)

__all__ = [
    "Buck",
    "ModelError",
    "OuterLoop",
    "Sense",
    "Switching",
    "band_static",
    "igamma",
    "igamma_sigma",
    "inductor_ac",
    "noise_rms",
    "ripple",
    "ripple_slow_loop",
    "slope_off",
    "slope_on",
    "switching",
]
