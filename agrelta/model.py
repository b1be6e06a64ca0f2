# ---------------------------------------------------------------------------
# model.py
# Behavioural model of the modulator loop
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from agrelta import spectrum

BOLTZMANN = 1.380649e-23
CODES = 8
COMPARATORS = 7
OSR = 64
FULL_SCALE = 1.0                     # differential peak, V
WARM_UP = 1024                       # clocks run before the record

CS1 = 1e-12                          # Cs1 = Ci1, per side
CS2 = 250e-15                        # Cs2 = Ci2, per side

# Summing-node parasitic against Cs, per side. The first integrator's figure
# holds about 115 fF of extracted wiring and about 100 fF of input-pair gate.
PARASITIC1 = 0.2
PARASITIC2 = 0.3


def ideal_thresholds():
    """Trip points at the input, (2j - 8)/7 V."""
    return (2.0 * np.arange(1, COMPARATORS + 1) - 8.0) / 7.0


def ideal_levels():
    """DAC levels at the input, (2k - 7)/7 V."""
    return (2.0 * np.arange(CODES) - 7.0) / 7.0


@dataclass
class Integrator:
    """One delaying integrator with Cs = Ci, OTA gain a function of its output."""
    gain_output: np.ndarray          # output voltages of the gain readings, V
    gain: np.ndarray                 # incremental gain there, V/V
    parasitic: float                 # summing-node capacitance over Cs
    swing: float                     # output clips here, V
    settle_step: np.ndarray = None   # output steps of the settling readings, V
    settle_error: np.ndarray = None  # error left at the next sampling edge, V

    def update(self, output, sample):
        """Output after one transfer of the sampled difference."""
        gain = np.interp(output, self.gain_output, self.gain)
        settled = ((output * (1.0 + (1.0 + self.parasitic) / gain) + sample)
                   / (1.0 + (2.0 + self.parasitic) / gain))
        if self.settle_step is not None:
            step = settled - output
            settled = settled + step * np.interp(step, self.settle_step, self.settle_error / self.settle_step)
        return np.clip(settled, -self.swing, self.swing)


def ideal_integrator():
    return Integrator(np.array([-1.0, 1.0]), np.array([1e12, 1e12]), 0.0, 10.0)


@dataclass
class Loop:
    """One mode at one corner. Trip points and DAC levels hold a row a sample."""
    thresholds: np.ndarray           # (samples, 7) trip points at the input, V
    dac_levels: np.ndarray           # (samples, 8) DAC levels at the input, V
    first: Integrator
    second: Integrator
    input_noise: float = 0.0         # rms a clock at the first integrator's input, V
    second_noise: float = 0.0        # rms a clock at the second integrator's input, V

    @property
    def samples(self):
        return self.thresholds.shape[0]


def ideal_loop(samples=1):
    return Loop(np.tile(ideal_thresholds(), (samples, 1)), np.tile(ideal_levels(), (samples, 1)),
                ideal_integrator(), ideal_integrator())


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def sampled_ktc(capacitor, temperature_c):
    """Differential kT/C variance of one clock. Each side samples twice, the
    input or v1 on phase 1 and the DAC or the transfer on phase 2."""
    return 4.0 * BOLTZMANN * (temperature_c + 273.15) / capacitor


def white_equivalent(in_band_rms):
    """Variance a clock of white noise that puts in_band_rms into the band."""
    return in_band_rms ** 2 * OSR


# ---------------------------------------------------------------------------
# Decoder, as the RTL has it
# ---------------------------------------------------------------------------

def decode(thermometer):
    """Selected tap of a (samples, 7) array of comparator decisions, which is
    also the output code. The select is the top of the highest pair of
    adjacent ones, counting a constant one below T1, so a lone one above a
    zero is ignored."""
    samples = thermometer.shape[0]
    level = np.concatenate([np.ones((samples, 1), bool), thermometer, np.zeros((samples, 1), bool)], axis=1)
    pairs = level[:, :-1] & level[:, 1:]
    highest = CODES - np.argmax(pairs[:, ::-1], axis=1)
    return np.where(pairs.any(axis=1), highest, 0)


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

def run(loop, inputs, seed=1):
    """Output codes of a (clocks, samples) input record, and the integrator
    outputs at each sampling edge.

        U  = x + 2 v1 + v2, quantised against the trip points
        v1 <- v1 + (x + n1) - DAC[select]
        v2 <- v2 + v1 + n2
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim == 1:
        inputs = inputs[:, None]
    clocks, width = inputs.shape
    if width not in (1, loop.samples) and loop.samples != 1:
        raise ValueError(f"{width} input columns against {loop.samples} loop samples")
    samples = max(width, loop.samples)

    generator = np.random.default_rng(seed)
    first_noise = generator.normal(0.0, loop.input_noise, (clocks, samples))
    second_noise = generator.normal(0.0, loop.second_noise, (clocks, samples))
    rows = np.arange(samples) % loop.samples

    v1 = np.zeros(samples)
    v2 = np.zeros(samples)
    codes = np.zeros((clocks, samples), dtype=np.int8)
    peaks = np.zeros((clocks, 2, samples))
    thresholds = loop.thresholds[rows]
    levels = loop.dac_levels[rows]
    column = np.arange(samples)

    for clock in range(clocks):
        x = inputs[clock] if width > 1 else np.full(samples, inputs[clock, 0])
        thermometer = (x + 2.0 * v1 + v2)[:, None] > thresholds
        select = decode(thermometer)
        codes[clock] = select
        peaks[clock, 0] = v1
        peaks[clock, 1] = v2
        dac = levels[column, select]
        v1, v2 = (loop.first.update(v1, x + first_noise[clock] - dac),
                  loop.second.update(v2, v1 + second_noise[clock]))
    return codes, peaks


def code_levels(codes):
    return (2.0 * codes - (CODES - 1)) / (CODES - 1)


def tone_sndr(loop, amplitude_dbfs=-3.0, seed=1, points=spectrum.POINTS):
    """SNDR of each loop sample for a coherent tone, and the integrator peaks."""
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    record = spectrum.tone(amplitude, length=points + WARM_UP, start=-WARM_UP, points=points)
    codes, states = run(loop, record, seed)
    figures = [spectrum.sndr_db(code_levels(codes[WARM_UP:, column]), points=points)
               for column in range(codes.shape[1])]
    peaks = np.max(np.abs(states[WARM_UP:]), axis=0)
    return np.array(figures), peaks, codes[WARM_UP:]


def level_sweep(loop, levels_dbfs, seed=1):
    """SNDR of the first loop sample at each tone level."""
    record = np.column_stack([spectrum.tone(FULL_SCALE * 10 ** (level / 20), length=spectrum.POINTS + WARM_UP,
                                            start=-WARM_UP) for level in levels_dbfs])
    single = Loop(loop.thresholds[:1], loop.dac_levels[:1], loop.first, loop.second,
                  loop.input_noise, loop.second_noise)
    codes, _ = run(single, record, seed)
    return np.array([spectrum.sndr_db(code_levels(codes[WARM_UP:, column]))
                     for column in range(len(levels_dbfs))])


def dc_codes(loop, value, clocks, seed=1):
    """Codes of the first loop sample for a DC input, from reset."""
    single = Loop(loop.thresholds[:1], loop.dac_levels[:1], loop.first, loop.second,
                  loop.input_noise, loop.second_noise)
    codes, states = run(single, np.full(clocks, value), seed)
    return codes[:, 0], states[:, :, 0]


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def integrator_record(integrator):
    return {name: (value.tolist() if isinstance(value, np.ndarray) else value)
            for name, value in vars(integrator).items()}


def integrator_from_record(record):
    values = {name: (np.array(value) if isinstance(value, list) else value) for name, value in record.items()}
    return Integrator(**values)


def loop_record(loop):
    return {"thresholds": loop.thresholds.tolist(), "dac_levels": loop.dac_levels.tolist(),
            "first": integrator_record(loop.first), "second": integrator_record(loop.second),
            "input_noise": loop.input_noise, "second_noise": loop.second_noise}


def loop_from_record(record):
    return Loop(np.array(record["thresholds"]), np.array(record["dac_levels"]),
                integrator_from_record(record["first"]), integrator_from_record(record["second"]),
                record["input_noise"], record["second_noise"])
