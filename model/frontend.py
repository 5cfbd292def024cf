"""Behavioural model of the wimsense-tia front end, with parameters fitted from block simulations."""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CHOP_HZ = 100e3
NOISE_LOW = 0.01  # Hz, lower edge of the specification's noise band

# The specification's electrode, a Randles cell
CELL_RS = 1e3
CELL_RCT = 1e6
CELL_CDL = 1e-9


@dataclass
class Range:
    full_scale: float       # A
    string: tuple           # V(sense) - V(WE) = s0 + s1 I + s2 I^2 + s3 I^3, from the feedback block
    force_ohm: float        # force switch, oa to the string's top
    feedback_cap: float     # F, from the feedback block's admittance at high frequency
    string_noise: float     # A^2/Hz, white part of the string's current noise at WE
    string_flicker: float   # A^2, the string's 1/f part at 1 Hz
    temp_coeff: float       # 1/K of the linear term s1, from the block 10 K warmer
    leakage: float          # A into WE from the switches with oa at VCM


@dataclass
class FrontEnd:
    temperature: float      # K
    loop_gain: float        # OTA and output stage at DC, V/V
    ota_floor: float        # V^2/Hz, input noise at the chopping frequency, left white by chopping
    prechop_offset: float   # V, OTA and output stage unchopped, phase 1
    residual_offset: float  # V, what chopping leaves of it, oa less VCM as a follower with the cell on WE
    lowpass_noise: float    # V^2/Hz at OUT, white part of the low-pass resistors
    lowpass_flicker: float  # V^2 at OUT, their 1/f part at 1 Hz
    lowpass_at_chop: float  # |H| of the low-pass at the chopping frequency
    ranges: dict = field(default_factory=dict)  # "1u" and "10u"
    pump_current: float = None  # A into WE from the running chopper, when its bench has been run

    # TRANSIMPEDANCE

    def string_voltage(self, name, current):
        s0, s1, s2, s3 = self.ranges[name].string
        return s0 + s1 * current + s2 * current**2 + s3 * current**3

    def output(self, name, current, temperature=None):
        """OUT - VCM for a cell current, the loop closed by the finite DC gain."""
        stage = self.ranges[name]
        string = self.string_voltage(name, current)
        if temperature is not None:
            string += stage.string[1] * stage.temp_coeff * (temperature - self.temperature) * current
        error = -(string + stage.force_ohm * current) / self.loop_gain
        return string + error

    def transimpedance(self, name, current=None):
        """Large-signal R_T between +current and -current (+-FS/2 by default)."""
        if current is None:
            current = self.ranges[name].full_scale / 2
        return (self.output(name, current) - self.output(name, -current)) / (2 * current)

    def linearity_error(self, name, current):
        """Deviation from the line through +-FS/2, in parts of full scale."""
        stage = self.ranges[name]
        line = self.output(name, 0.0) + self.transimpedance(name) * current
        return (self.output(name, current) - line) / (self.transimpedance(name) * stage.full_scale)

    # OFFSET

    def offset_current(self, name):
        """Input-referred offset before calibration, with no current in the cell: the residual offset
        voltage over R_T, less the current that the chopper and the switches push into WE, which the
        string need not supply and so reads with the opposite sign."""
        if self.pump_current is None:
            raise ValueError("the chopper's pumping has not been simulated")
        return self.residual_offset / self.transimpedance(name) - (self.pump_current + self.ranges[name].leakage)

    def offset_with_cell(self, name):
        """The same with the specification's Randles cell on WE: WE sits the residual offset voltage from
        VCM, which drives its own current through the cell's DC path. This is what the offset rows see."""
        return self.offset_current(name) + self.residual_offset / (CELL_RS + CELL_RCT)

    def ripple_pp(self, name):
        """Chopper ripple at OUT: the pre-chop offset times the noise gain at f_chop, through the low-pass."""
        noise_gain = abs(1 + self.feedback_impedance(name, CHOP_HZ) * cell_admittance(CHOP_HZ))
        return 2 * abs(self.prechop_offset) * noise_gain * self.lowpass_at_chop

    # NOISE

    def feedback_impedance(self, name, frequency):
        stage = self.ranges[name]
        resistance = stage.string[1]
        return resistance / (1 + 2j * np.pi * frequency * resistance * stage.feedback_cap)

    def input_noise_density(self, name, frequency):
        """Input-referred current noise, A^2/Hz."""
        frequency = np.asarray(frequency, dtype=float)
        stage = self.ranges[name]
        rt = self.transimpedance(name)
        string = stage.string_noise + stage.string_flicker / frequency
        lowpass = (self.lowpass_noise + self.lowpass_flicker / frequency) / rt**2
        admittance = cell_admittance(frequency) + 1 / self.feedback_impedance(name, frequency)
        amplifier = self.ota_floor * np.abs(admittance) ** 2
        cell = 4 * BOLTZMANN * self.temperature * np.real(cell_admittance(frequency))
        return string + lowpass + amplifier + cell

    def input_noise_rms(self, name, low=NOISE_LOW, high=1e3, points=2001):
        frequency = np.logspace(np.log10(low), np.log10(high), points)
        return np.sqrt(np.trapezoid(self.input_noise_density(name, frequency), frequency))

    def dynamic_range_db(self, name="1u", low=NOISE_LOW, high=1e3):
        """Full-scale sine rms over the integrated input noise."""
        sine_rms = self.ranges[name].full_scale / np.sqrt(2)
        return 20 * np.log10(sine_rms / self.input_noise_rms(name, low, high))

    # NOISE RECORDS

    def noise_record(self, name, rate, count, seed):
        """Input-referred noise samples at the ADC rate, shaped to the density above (1/f included). The
        record is cut from one that holds frequencies down to the noise band's lower edge (100 s or more)
        and is at least four times as long. Its mean is zero, so a piece of it, a fraction a of the whole,
        has a mean with 1 - a of its variance: a calibration of half a second keeps 99.5 % of it."""
        generator = np.random.default_rng(seed)
        length = max(4 * count, 2 * int(np.ceil(rate / NOISE_LOW / 2)))
        frequency = np.fft.rfftfreq(length, 1 / rate)
        density = np.zeros_like(frequency)
        density[1:] = self.input_noise_density(name, frequency[1:])
        amplitude = np.sqrt(density * rate * length / 2)
        spectrum = amplitude * (generator.standard_normal(len(frequency))
                                + 1j * generator.standard_normal(len(frequency))) / np.sqrt(2)
        return np.fft.irfft(spectrum, length)[:count]


def cell_admittance(frequency):
    frequency = np.asarray(frequency, dtype=float)
    faradaic = CELL_RCT / (1 + 2j * np.pi * frequency * CELL_RCT * CELL_CDL)
    return 1 / (CELL_RS + faradaic)
