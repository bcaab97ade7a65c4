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
    gate_span: float            # largest |vg| of the pair's curve, V
    gate_curve: object          # Chebyshev series on vg / gate_span, the pair's drive in V, slope 1 at 0
    input_capacitance: float    # at each gate, F
    output_capacitance: float   # at each output, F
    charge_span: float          # largest |vd| of the output charge's runs, V
    output_charge: object       # Chebyshev series on vd / charge_span, C: charge beyond output_capacitance vd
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
    # I = gm(vd) p(vg - offset) + I0(vd). The pair's own curve p is taken with
    # the outputs shorted, and gm(vd) and I0(vd) hold what the output swing does.
    # Fitted from the two loads with the gate voltage alone, gm(vd) took up the
    # pair's compression as if the swing caused it, at the static transfer's
    # ratio of gate voltage to swing and in phase with the swing.
    def drive(self, vg):
        vg = np.asarray(vg, dtype=float)
        if np.any(abs(vg) > self.gate_span):
            raise ModelError(f"gate voltage {1e3 * np.max(abs(vg)):.2f} mV lies outside the pair's measured "
                             f"+/-{1e3 * self.gate_span:.2f} mV")
        return chebyshev.chebval(vg / self.gate_span, self.gate_curve)

    def current(self, vg, vd):
        x = self._scaled(vd)
        gm = chebyshev.chebval(x, self.transconductance)
        drive = self.drive(np.asarray(vg, dtype=float) - self.offset)
        return gm * drive + chebyshev.chebval(x, self.zero_input_current)

    def gm(self, vd):
        return chebyshev.chebval(self._scaled(vd), self.transconductance)

    def output_conductance(self, vd):
        # -dI/dvd at the gate voltage that balances a load, per side
        x = self._scaled(vd)
        derivative = chebyshev.chebder(self.zero_input_current)
        return -chebyshev.chebval(x, derivative) / self.swing

    def extra_charge(self, vd):
        vd = np.asarray(vd, dtype=float)
        if np.any(abs(vd) > self.charge_span):
            raise ModelError(f"output {np.max(abs(vd)):.3f} V lies outside the output capacitance's "
                             f"+/-{self.charge_span:.3f} V")
        return chebyshev.chebval(vd / self.charge_span, self.output_charge)

    def common_mode_error(self, vd):
        return chebyshev.chebval(self._scaled(vd), self.common_mode)

    # GAIN AGAINST SWING
    # Differential DC gain into a load of rload a side, at output vd, with the
    # pair's slope at the gate voltage that balances the load there.
    def gain(self, vd, rload):
        x = self._scaled(vd)
        needed = (vd / (2 * rload) - chebyshev.chebval(x, self.zero_input_current)) / self.gm(vd)
        slope_series = chebyshev.chebder(self.gate_curve)
        gate = needed
        for _ in range(20):
            slope = chebyshev.chebval(gate / self.gate_span, slope_series) / self.gate_span
            if not slope > 0:
                break
            gate = gate - (self.drive(gate) - needed) / slope
        slope = chebyshev.chebval(gate / self.gate_span, slope_series) / self.gate_span
        if not (slope > 0 and abs(self.drive(gate) - needed) < 1e-9 * self.gate_span):
            raise ModelError(f"no gate voltage on the pair's curve balances {rload:g} Ohm at {vd:g} V")
        return -self.gm(vd) * slope / (1 / (2 * rload) + self.output_conductance(vd))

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


def pair_curve(gate, current, degree=24, least_slope=1e-6):
    # The shorted transfer's odd current over its own slope at balance: the
    # drive p(vg) of the pair, in volts, with p'(0) = 1. A slope under 1 uS
    # means the pair carries no current.
    span = np.max(abs(gate))
    x = gate / span
    series = chebyshev.chebfit(x, current, degree)
    slope = chebyshev.chebval(0.0, chebyshev.chebder(series)) / span
    if not (np.isfinite(slope) and abs(slope) > least_slope):
        raise ModelError("the shorted transfer has no slope at balance")
    misfit = np.max(abs(chebyshev.chebval(x, series) - current)) / np.max(abs(current))
    return span, series / slope, misfit


def output_charge(levels, capacitance, degree=6):
    # Charge beyond C(0) vd, from the output capacitance at each differential
    # level: the integral of C(v) - C(0) from 0, on vd / span.
    levels = np.asarray(levels, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if len(levels) <= degree or np.any(np.diff(np.sort(levels)) <= 0):
        raise ModelError(f"{len(levels)} distinct output levels, more than {degree} needed")
    if not (np.all(np.isfinite(capacitance)) and np.all(capacitance > 0)):
        raise ModelError("an output capacitance is not positive")
    span = np.max(abs(levels))
    series = chebyshev.chebfit(levels / span, capacitance, degree)
    series = chebyshev.chebsub(series, [chebyshev.chebval(0.0, series)])
    charge = chebyshev.chebint(series) * span
    return span, chebyshev.chebsub(charge, [chebyshev.chebval(0.0, charge)])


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
