from dataclasses import dataclass

import numpy as np

from ota import BOLTZMANN, Ota
from records import ModelError


@dataclass
class Integrator:
    # Elements a side. The differential equations are those of one side, with vd and
    # vg the differential output and virtual ground, because the two sides are alike.
    ota: Ota
    rin: float           # input resistor, Ohm
    rsource: float       # source resistance, Ohm
    cf: float            # feedback capacitor, F
    cnode: float         # Rin's own capacitance at the virtual ground, F
    rload: float         # next stage's input resistor, Ohm
    cload: float         # load capacitance with the next stage's resistor, F
    temperature: float   # K

    # SMALL SIGNAL AT BALANCE
    #   input:  (vs - vg)/(Rs + Rin) + s Cf (vd - vg) - s (Cin + Cnode) vg = 0
    #   output: 2 gm P(s) (vg + vn) - 2 g vd - vd/RL - s (CL + Co) vd - s Cf (vd - vg) = 0
    # with P(s) the transconductance pole and g = -dI/dvd.
    def _linear(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        ota = self.ota
        gm = ota.gm(0.0) / (1 + s / (2 * np.pi * ota.pole))
        g_input = 1 / (self.rsource + self.rin)
        y_gate = g_input + s * (self.cf + ota.input_capacitance + self.cnode)
        y_out = 2 * ota.output_conductance(0.0) + 1 / self.rload + s * (self.cload + ota.output_capacitance + self.cf)
        # vd from the input equation's vg = (g_input vs + s Cf vd)/y_gate
        determinant = y_out - (2 * gm + s * self.cf) * s * self.cf / y_gate
        signal = (2 * gm + s * self.cf) * g_input / y_gate / determinant
        noise = 2 * gm / determinant
        return signal, noise

    def transfer(self, frequency):
        return self._linear(frequency)[0]

    def unity_gain_frequency(self, low=1e4, high=1e8):
        # Bisection on |H| = 1 on a log scale
        if not abs(self.transfer(low)) > 1 > abs(self.transfer(high)):
            raise ModelError("the integrator's gain does not cross 1 between the search bounds")
        for _ in range(60):
            middle = np.sqrt(low * high)
            if abs(self.transfer(middle)) > 1:
                low = middle
            else:
                high = middle
        return np.sqrt(low * high)

    # PERIODIC STEADY STATE
    # Harmonic balance on the output samples over one period: the input equation
    # gives vg from vd in each harmonic, the OTA's current and its output charge
    # beyond Co vd are taken in time, and Newton's method zeroes the output
    # equation.
    def steady_state(self, amplitude, frequency, samples=64, iterations=30):
        ota = self.ota
        harmonic = np.arange(samples // 2 + 1)
        s = 2j * np.pi * frequency * harmonic
        g_input = 1 / (self.rsource + self.rin)
        y_gate = g_input + s * (self.cf + ota.input_capacitance + self.cnode)
        y_out = 1 / self.rload + s * (self.cload + ota.output_capacitance + self.cf)
        lag = 1 / (1 + s / (2 * np.pi * ota.pole))
        source = np.zeros(len(harmonic), dtype=complex)
        source[1] = amplitude * samples / 2

        def gate(output):
            return (g_input * source + s * self.cf * output) / y_gate

        def residual(samples_out):
            output = np.fft.rfft(samples_out)
            vg = np.fft.irfft(gate(output) * lag, samples)
            current = np.fft.rfft(2 * ota.current(vg, samples_out))
            current -= s * np.fft.rfft(ota.extra_charge(samples_out))
            return np.fft.irfft(current - y_out * output + s * self.cf * gate(output), samples)

        start = np.fft.irfft(self.transfer(frequency * harmonic) * source, samples)
        out = start
        step = 1e-7
        for _ in range(iterations):
            error = residual(out)
            jacobian = np.empty((samples, samples))
            for k in range(samples):
                nudged = out.copy()
                nudged[k] += step
                jacobian[:, k] = (residual(nudged) - error) / step
            change = np.linalg.solve(jacobian, -error)
            out = out + change
            if np.max(abs(change)) < 1e-12:
                break
        else:
            raise ModelError(f"harmonic balance did not converge at {amplitude:g} V, {frequency:g} Hz")
        output = np.fft.rfft(out)
        gate_samples = np.fft.irfft(gate(output), samples)
        return out, gate_samples

    def sine(self, target, frequency, samples=64):
        # Source amplitude for a differential output fundamental of target volts peak
        amplitude = target / abs(self.transfer(frequency))
        for _ in range(6):
            out, gate_samples = self.steady_state(amplitude, frequency, samples)
            fundamental = 2 * abs(np.fft.rfft(out)[1]) / samples
            amplitude *= target / fundamental
            if abs(fundamental / target - 1) < 1e-9:
                break
        return out, gate_samples, amplitude

    # NOISE AND DYNAMIC RANGE
    # Input-referred: the two Rin (4kTR each, in series with the source, so they see
    # the signal's own gain) and the OTA's noise over the signal gain. The OTA's
    # noise is input-shorted (bench.py): vn adds to the gate voltage inside the
    # transconductance and charges no capacitance, so the pair's Cgg is counted
    # once, in Cin of the gate node's admittance. A gate-series referral already
    # carries the Cgg share, and must not be fed here.
    def input_noise(self, frequency):
        signal, noise = self._linear(frequency)
        resistors = 2 * 4 * BOLTZMANN * self.temperature * self.rin
        ota = self.ota.noise_density(frequency) * abs(noise / signal)
        return np.sqrt(resistors + ota ** 2)

    def dynamic_range(self, band_low, band_high, full_scale, signal_frequency=None, points=2000):
        # The full scale is an input sine, differential: the one that gives
        # full_scale volts peak out at the band's upper edge (or at
        # signal_frequency). With 0.5 V and an edge at the unity-gain frequency it
        # is 1.0 Vpp at the input. Its power over the input-referred noise across
        # the band.
        frequency = np.geomspace(band_low, band_high, points)
        density = self.input_noise(frequency)
        power = np.trapezoid(density ** 2, frequency)
        at = band_high if signal_frequency is None else signal_frequency
        signal = (full_scale / abs(self.transfer(at))) ** 2 / 2
        return 10 * np.log10(signal / power)


def distortion(samples_out, harmonics=9):
    # THD of a periodic record, harmonics 2 to 9 as the sine bench counts them
    spectrum = np.fft.rfft(samples_out)
    if len(spectrum) <= harmonics:
        raise ModelError(f"{len(samples_out)} samples hold no harmonic {harmonics}")
    power = np.sum(abs(spectrum[2:harmonics + 1]) ** 2)
    return 10 * np.log10(max(power, 1e-300) / abs(spectrum[1]) ** 2)


def line(samples, k):
    return 2 * abs(np.fft.rfft(samples)[k]) / len(samples)
