# ---------------------------------------------------------------------------
# loop.py    behavioural model of the modulator's errors and noise
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy

from model import transfer

BOLTZMANN = 1.380649e-23

# Capacitors of the scaled loop, per side
CS1 = 1e-12
CH1 = 4e-12
CS2 = 0.5e-12
CD2 = 0.25e-12
CH2 = 1.25e-12

# Timing
PERIOD = 1 / transfer.CLOCK_HZ
NON_OVERLAP = 17e-9
INTEGRATE_TIME = PERIOD / 2 - NON_OVERLAP

# The row's 0.02% band is 8.5 time constants.
SETTLING_CONSTANTS = math.log(1 / 2e-4)

# Sine record
RECORD = 4096
SINE_BIN = 409
SINE_DBFS = -1.0


@dataclass
class Corner:
    """Block figures of one corner; the defaults give the ideal loop."""
    temp_c: float = 27.0
    gain1_db: float = math.inf
    gain2_db: float = math.inf
    settle1_us: float = 0.0
    settle2_us: float = 0.0
    offset1_v: float = 0.0
    offset_comparator_v: float = 0.0
    thermal1_v_rthz: float = 0.0
    flicker1_corner_hz: float = 0.0
    thermal2_v_rthz: float = 0.0
    kt_c: bool = False
    switch_step1_v: float = 0.0


def integrator(ratio, gain_db, settle_us):
    """Pole and branch gain of an SC integrator with finite gain and incomplete settling."""
    if math.isinf(gain_db):
        leak, loss = 0.0, 0.0
    else:
        gain = 10 ** (gain_db / 20)
        leak = ratio / gain
        loss = (1 + ratio) / gain
    if settle_us > 0:
        tau = settle_us * 1e-6 / SETTLING_CONSTANTS
        loss += math.exp(-INTEGRATE_TIME / tau)
    return 1 - leak, 1 - loss


def sample_noise(corner):
    """Input-referred rms noise added to u in each cycle: kT/C of Cs1 and ota1's thermal noise."""
    variance = 0.0
    if corner.kt_c:
        variance += 4 * BOLTZMANN * (corner.temp_c + 273.15) / CS1
    if corner.thermal1_v_rthz > 0:
        tau = max(corner.settle1_us, 1e-3) * 1e-6 / SETTLING_CONSTANTS
        variance += corner.thermal1_v_rthz ** 2 / (4 * tau)
    return math.sqrt(variance)


def flicker_noise(corner, conversions):
    """rms of ota1's flicker noise over the 500 Hz band, held through each conversion."""
    if corner.flicker1_corner_hz <= 0 or corner.thermal1_v_rthz <= 0:
        return 0.0
    low = transfer.CLOCK_HZ / (transfer.CYCLES + transfer.RESET_CYCLES) / conversions
    high = transfer.CLOCK_HZ / (transfer.CYCLES + transfer.RESET_CYCLES) / 2
    return corner.thermal1_v_rthz * math.sqrt(corner.flicker1_corner_hz * math.log(high / low))


def convert(inputs, corner=Corner(), seed=1):
    """Words S of a batch of conversions and the largest |x1'| and |x2'|.

    inputs holds the differential input of every cycle, one row a conversion
    (shape conversions x 256), or one value a conversion.
    """
    inputs = numpy.asarray(inputs, dtype=float)
    if inputs.ndim == 1:
        inputs = numpy.repeat(inputs[:, None], transfer.CYCLES, axis=1)
    if inputs.ndim != 2 or inputs.shape[1] != transfer.CYCLES:
        raise ValueError(f"inputs must hold {transfer.CYCLES} values a conversion")
    conversions = inputs.shape[0]
    if not math.isfinite(corner.switch_step1_v):
        raise ValueError("switch_step1_v is not finite")
    random = numpy.random.default_rng(seed)

    pole1, gain1 = integrator(CS1 / CH1, corner.gain1_db, corner.settle1_us)
    pole2, gain2 = integrator((CS2 + CD2) / CH2, corner.gain2_db, corner.settle2_us)
    white = sample_noise(corner)
    flicker = flicker_noise(corner, conversions) * random.standard_normal(conversions)
    vref = transfer.VREF

    x1 = numpy.zeros(conversions)
    x2 = numpy.zeros(conversions)
    words = numpy.zeros(conversions, dtype=numpy.int64)
    x1_max = 0.0
    x2_max = 0.0
    for k in range(transfer.CYCLES):
        v = numpy.where(x2 > corner.offset_comparator_v, 1.0, -1.0)
        u = inputs[:, k] - corner.offset1_v + flicker
        if white > 0:
            u = u + white * random.standard_normal(conversions)
        # charge step of switch_charge, mostly the simulator's own at the benches' tolerances
        x1_next = pole1 * x1 + gain1 * (CS1 / CH1) * (u - v * vref) + corner.switch_step1_v
        x2 = pole2 * x2 + gain2 * ((CS2 / CH2) * x1 - (CD2 / CH2) * v * vref)
        x1 = x1_next
        words += ((1 + v) // 2).astype(numpy.int64) * transfer.weight(k)
        x1_max = max(x1_max, float(numpy.max(numpy.abs(x1))))
        x2_max = max(x2_max, float(numpy.max(numpy.abs(x2))))
    return words, x1_max, x2_max


def dc_words(volts, corner=Corner(), seed=1):
    words, _, _ = convert(numpy.asarray(volts, dtype=float), corner, seed)
    return [int(word) for word in words]


def sine_inputs(amplitude, cycles_per_record=SINE_BIN, conversions=RECORD):
    """Input of every integrating cycle of a record of back-to-back conversions."""
    cycles = transfer.CYCLES + transfer.RESET_CYCLES
    start = numpy.arange(conversions)[:, None] * cycles + transfer.RESET_CYCLES
    time = (start + numpy.arange(transfer.CYCLES)[None, :]) / (conversions * cycles)
    return amplitude * numpy.sin(2 * math.pi * cycles_per_record * time)


def sndr_db(record, signal_bin=SINE_BIN):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    record = numpy.asarray(record, dtype=float)
    spectrum = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    if not 0 < signal_bin < len(spectrum) - 1:
        raise ValueError("signal bin outside the record")
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise ValueError("no noise in the record")
    return 10 * math.log10(signal / rest)


def sine_record(corner=Corner(), seed=1, dbfs=SINE_DBFS):
    """Input read from each word of a -1 dBFS sine near 100 Hz, and the state maxima."""
    amplitude = transfer.FULL_SCALE / 2 * 10 ** (dbfs / 20)
    words, x1_max, x2_max = convert(sine_inputs(amplitude), corner, seed)
    return transfer.word_to_volts(words), x1_max, x2_max


def sweep_maxima(corner=Corner(), limit=0.6, points=2401):
    """Largest |x1'| and |x2'| over a dense sweep of DC inputs."""
    _, x1_max, x2_max = convert(numpy.linspace(-limit, limit, points), corner)
    return x1_max, x2_max
