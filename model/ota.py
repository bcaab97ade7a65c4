from dataclasses import dataclass

import numpy as np
from numpy.polynomial import chebyshev

from records import ModelError

BOLTZMANN = 1.380649e-23


@dataclass
class Ota:
    # Every quantity is per side, against the differential gate voltage vg = vip - vin
    # and the differential output vd = outp - outn. The current is what the OTA drives
    # out of outp and into outn.
    swing: float                # largest |vd| that the transfer covers, V
    transconductance: object    # Chebyshev series on vd / swing, A/V
    zero_input_current: object  # Chebyshev series on vd / swing, A at vg = 0
    offset: float               # I0(0)/gm(0), the gate offset that the servo takes out, V
    input_capacitance: float    # at each gate, F
    output_capacitance: float   # at each output, F
    pole: float                 # of the transconductance (folding node), Hz
    white_noise: float          # input-referred, V/rtHz, differential
    flicker_corner: float       # Hz
    flicker_exponent: float     # of 1/f in the noise power
    common_mode: object         # Chebyshev series on vd / swing, static output CM error, V

    def _scaled(self, vd):
        vd = np.asarray(vd, dtype=float)
        if np.any(abs(vd) > self.swing):
            raise ModelError(f"output {np.max(abs(vd)):.3f} V lies outside the measured +/-{self.swing:.3f} V")
        return vd / self.swing

    # NORTON CURRENT
    # I = gm(vd) (vg - offset) + I0(vd), linear in the gate voltage because the
    # integrator holds vg to a few millivolts, where the pair is linear to 1e-4.
    def current(self, vg, vd):
        x = self._scaled(vd)
        gm = chebyshev.chebval(x, self.transconductance)
        return gm * (vg - self.offset) + chebyshev.chebval(x, self.zero_input_current)

    def gm(self, vd):
        return chebyshev.chebval(self._scaled(vd), self.transconductance)

    def output_conductance(self, vd):
        # -dI/dvd at the gate voltage that balances a load, per side
        x = self._scaled(vd)
        derivative = chebyshev.chebder(self.zero_input_current)
        return -chebyshev.chebval(x, derivative) / self.swing

    def common_mode_error(self, vd):
        return chebyshev.chebval(self._scaled(vd), self.common_mode)

    # GAIN AGAINST SWING
    # Differential DC gain into a load of rload a side, at output vd.
    def gain(self, vd, rload):
        return -self.gm(vd) / (1 / (2 * rload) + self.output_conductance(vd))

    # NOISE
    def noise_density(self, frequency):
        ratio = self.flicker_corner / np.asarray(frequency, dtype=float)
        return self.white_noise * np.sqrt(1 + ratio ** self.flicker_exponent)


# EXTRACTION FROM THE BLOCK RUNS
def norton(grid, gate_low, rload_low, gate_high, rload_high, degree=24):
    # Two static transfers into differential loads rload_low and rload_high give two
    # gate voltages for each output vd. The OTA's current is vd/rload on each, and
    # the current is linear in the gate voltage between them.
    current_low = grid / rload_low
    current_high = grid / rload_high
    span = gate_low - gate_high
    # At vd = 0 both currents vanish, so the ratio is left to the fit there.
    usable = abs(grid) > 0.05 * np.max(abs(grid))
    if np.any(abs(span[usable]) <= 0):
        raise ModelError("the two loads give the same gate voltage")
    x = grid / np.max(abs(grid))
    gm_samples = (current_low - current_high)[usable] / span[usable]
    transconductance = chebyshev.chebfit(x[usable], gm_samples, degree)
    gm = chebyshev.chebval(x, transconductance)
    zero_input = chebyshev.chebfit(x, current_low - gm * gate_low, degree)
    return transconductance, zero_input


def fit_residual(grid, gate_low, rload_low, transconductance, zero_input):
    # Largest misfit of the low-load curve, as a share of its largest current
    x = grid / np.max(abs(grid))
    current = (chebyshev.chebval(x, transconductance) * gate_low
               + chebyshev.chebval(x, zero_input))
    return np.max(abs(current - grid / rload_low)) / np.max(abs(grid / rload_low))


def pole_frequency(frequency, gm, at):
    # A single pole from the phase of the transconductance at one frequency
    # The phase is taken against the sign of the low-frequency transconductance.
    index = np.argmin(abs(np.log(frequency / at)))
    phase = np.angle(gm[index] * np.sign(gm[0].real))
    if not -np.pi / 2 < phase < 0:
        raise ModelError(f"transconductance phase {np.degrees(phase):.2f} deg at {frequency[index]:g} Hz "
                         "is not that of a pole")
    return frequency[index] / np.tan(-phase)


def noise_fit(frequency, density, low, high):
    # v^2 = S (1 + (fc/f)^a) over [low, high]. For each exponent a on a grid the
    # fit is linear in S and S fc^a, weighted by 1/v^2 so every point counts by its
    # relative error, and the exponent with the least misfit is kept.
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"fewer than four noise points between {low:g} and {high:g} Hz")
    f = frequency[inside]
    power = density[inside] ** 2
    best = None
    for exponent in np.arange(0.5, 1.5001, 0.01):
        basis = np.column_stack((np.ones_like(f), f ** -exponent)) / power[:, None]
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
        if white <= 0 or flicker < 0:
            continue
        misfit = np.max(abs((white + flicker * f ** -exponent) / power - 1))
        if best is None or misfit < best[0]:
            best = (misfit, white, flicker, exponent)
    if best is None:
        raise ModelError("noise spectrum is not white plus flicker")
    misfit, white, flicker, exponent = best
    return np.sqrt(white), (flicker / white) ** (1 / exponent), exponent, misfit
