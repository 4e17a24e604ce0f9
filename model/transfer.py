# ---------------------------------------------------------------------------
# transfer.py    incremental transfer of the lorsig ADC
# ---------------------------------------------------------------------------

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
