from dataclasses import dataclass

import numpy as np
from numpy.polynomial import chebyshev

from records import ModelError

# OUTPUT COMMON MODE AGAINST THE DIFFERENTIAL SWING
# The common-mode loop senses the outputs through the DDA, so its error is a
# static function of the differential output vd plus the DDA source nodes'
# charge, whose current the level of vd steers between the pairs' devices
# (design notes, failure 23). That charge current is D(vd) dvd/dt, and any D is
# the derivative of some P, so the sensing error is S(vd) + d/dt P(vd). The loop
# carries it to the output through one linear transfer G:
#     cm_k = G(jkw) [S_k + jkw P_k]           (harmonic k of the sine)
# The closed integrator held at a level v and moved by a small AC at W gives
#     R(v, jW) = dcm/dvd = G(jW) [S'(v) + jW P'(v)]
# so harmonic k is that of Q_k(vd(t)), with Q_k the integral over the level of
# R at kw. Neither G nor the split of R into S and P is needed. The DC line
# comes from the operating points' common mode, the static curve itself.


@dataclass
class Conversion:
    levels: object      # differential output at each operating point, V
    static: object      # output common mode at each operating point, V
    frequency: object   # of the AC runs, Hz
    ratio: object       # d(cm)/d(vd), complex, [level, frequency]
    degree: int = 6     # of the Chebyshev series over the level

    def __post_init__(self):
        self.levels = np.asarray(self.levels, dtype=float)
        self.static = np.asarray(self.static, dtype=float)
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.ratio = np.asarray(self.ratio, dtype=complex)
        if len(self.levels) <= self.degree:
            raise ModelError(f"{len(self.levels)} levels of the common-mode conversion, "
                             f"more than {self.degree} needed")
        if self.ratio.shape != (len(self.levels), len(self.frequency)):
            raise ModelError("the common-mode conversion's runs do not share levels and frequencies")
        if np.any(np.diff(np.sort(self.levels)) <= 0):
            raise ModelError("two runs of the common-mode conversion are at the same level")
        if not (np.all(np.isfinite(self.static)) and np.all(np.isfinite(self.ratio))):
            raise ModelError("the common-mode conversion holds a value that is not finite")
        self.span = float(np.max(abs(self.levels)))

    def _at(self, frequency):
        # R at one frequency for each level, interpolated on a log scale
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ModelError(f"{frequency:g} Hz lies outside the common-mode runs' "
                             f"{self.frequency[0]:g} to {self.frequency[-1]:g} Hz")
        where = np.log(frequency)
        scale = np.log(self.frequency)
        return np.array([np.interp(where, scale, row.real) + 1j * np.interp(where, scale, row.imag)
                         for row in self.ratio])

    def _series(self, values):
        x = self.levels / self.span
        return chebyshev.chebfit(x, values, self.degree)

    def lines(self, samples_out, frequency, harmonics=8):
        # Complex amplitude of each harmonic 0..harmonics of the output common mode,
        # for a periodic differential output given as samples over one period
        vd = np.asarray(samples_out, dtype=float)
        if np.min(vd) < np.min(self.levels) or np.max(vd) > np.max(self.levels):
            raise ModelError(f"output {np.max(abs(vd)):.3f} V lies outside the common-mode runs' "
                             f"{np.min(self.levels):.3f} to {np.max(self.levels):.3f} V")
        if 2 * harmonics >= len(vd):
            raise ModelError(f"{len(vd)} samples hold no harmonic {harmonics}")
        x = vd / self.span
        result = np.zeros(harmonics + 1, dtype=complex)
        result[0] = np.mean(chebyshev.chebval(x, self._series(self.static)))
        for k in range(1, harmonics + 1):
            slope = self._at(k * frequency)
            # Q_k(vd), the integral of R over the level, in volts of vd
            integral = chebyshev.chebint(self._series(slope.real) + 1j * self._series(slope.imag)) * self.span
            along = chebyshev.chebval(x, integral)
            result[k] = 2 * np.fft.fft(along)[k] / len(vd)
        return result


def waveform(lines, samples=256):
    # One period from the complex amplitudes of harmonics 0..K
    theta = 2 * np.pi * np.arange(samples) / samples
    wave = np.full(samples, lines[0].real)
    for k in range(1, len(lines)):
        wave += np.real(lines[k] * np.exp(1j * k * theta))
    return wave
