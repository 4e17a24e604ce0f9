# ---------------------------------------------------------------------------
# transfer.py    incremental transfer of the lorsig ADC
# ---------------------------------------------------------------------------

import math

VREF = 0.9
CYCLES = 256
RESET_CYCLES = 2
CLOCK_HZ = 258e3
S_MAX = 33152
S_SPAN = 32640
FULL_SCALE = 1.35
LSB = FULL_SCALE / 4096
CODES = 4096


def weight(k):
    return CYCLES + 1 - k


def decimate(bits):
    """Word S of one conversion from its 256 decisions, b[0] first."""
    bits = list(bits)
    if len(bits) != CYCLES:
        raise ValueError(f"a conversion has {CYCLES} decisions, not {len(bits)}")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("decisions must be 0 or 1")
    return sum(bit * weight(k) for k, bit in enumerate(bits))


def word_to_volts(word, vref=VREF):
    return vref * (2 * word - S_MAX) / S_SPAN


def volts_to_code(volts):
    return min(CODES - 1, max(0, round(CODES // 2 + volts / LSB)))


def word_to_code(word, vref=VREF):
    return volts_to_code(word_to_volts(word, vref))


def residue_to_volts(bits, x2, cycles, vref=VREF):
    """Input of `cycles` integrating cycles from their decisions and the final x2, with no quantization error.

    x2 is the state of the 0.5 loop; the circuit's x2' is 0.4 x2.
    """
    bits = list(bits)
    if cycles < 2 or len(bits) != cycles:
        raise ValueError(f"{len(bits)} decisions for {cycles} cycles")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("decisions must be 0 or 1")
    if not math.isfinite(x2):
        raise ValueError("x2 is not finite")
    n = cycles
    v = [2 * bit - 1 for bit in bits]

    # x2[N] = u N (N - 1) / 8 - (VREF / 4) sum v[k] (N + 1 - k)
    feedback = sum(v[k] * (n + 1 - k) for k in range(n))
    return (x2 + vref / 4 * feedback) * 8 / (n * (n - 1))
