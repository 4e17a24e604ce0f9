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


def residue_to_volts(bits, x2, cycles, start=(0.0, 0.0), vref=VREF):
    """Input of `cycles` integrating cycles from their decisions and the final x2, with no quantization error.

    x1 and x2 are the states of the 0.5 loop (the circuit's x1' is 0.5 x1 and
    x2' is 0.4 x2), and start holds both at the first decision.
    """
    bits = list(bits)
    if cycles < 2 or len(bits) != cycles:
        raise ValueError(f"{len(bits)} decisions for {cycles} cycles")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("decisions must be 0 or 1")
    x1_start, x2_start = start
    if not all(math.isfinite(value) for value in (x2, x1_start, x2_start)):
        raise ValueError("a state is not finite")
    n = cycles
    v = [2 * bit - 1 for bit in bits]

    # x2[N] = x2[0] + N x1[0] / 2 + u N (N - 1) / 8 - (VREF / 4) sum v[k] (N + 1 - k)
    feedback = sum(v[k] * (n + 1 - k) for k in range(n))
    return (x2 - x2_start - n / 2 * x1_start + vref / 4 * feedback) * 8 / (n * (n - 1))


def loop_offsets(bits, x1, x2, vref=VREF):
    """Input u of the first integrator and step error e2 of the second over N cycles.

    x1 holds x1[0] and x1[N-1], x2 holds x2[0] and x2[N], both states of the
    0.5 loop. x1 is taken one cycle short because at the end of a conversion
    the reset clears it before the P1 of cycle N is over.
    """
    bits = list(bits)
    n = len(bits)
    if n < 2:
        raise ValueError(f"{n} decisions are too few")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("decisions must be 0 or 1")
    (x1_start, x1_last), (x2_start, x2_final) = x1, x2
    if not all(math.isfinite(value) for value in (x1_start, x1_last, x2_start, x2_final)):
        raise ValueError("a state is not finite")
    v = [2 * bit - 1 for bit in bits]

    # x1[N-1] = x1[0] + (N - 1) u / 2 - (VREF / 2) sum v[k], k < N - 1
    u = (2 * (x1_last - x1_start) + vref * sum(v[:-1])) / (n - 1)

    # x2[N] = x2[0] + N x1[0] / 2 + u N (N - 1) / 8 - (VREF / 4) sum v[k] (N + 1 - k) + N e2
    feedback = sum(v[k] * (n + 1 - k) for k in range(n))
    e2 = (x2_final - x2_start - n / 2 * x1_start - u * n * (n - 1) / 8 + vref / 4 * feedback) / n
    return u, e2


def conversion_reading(u, e2, start=(0.0, 0.0), cycles=CYCLES):
    """What a conversion reads, less its quantization error, from the loop's offsets and start states."""
    x1_start, x2_start = start
    if not all(math.isfinite(value) for value in (u, e2, x1_start, x2_start)):
        raise ValueError("an offset or a state is not finite")
    return u + (x2_start + cycles / 2 * x1_start + cycles * e2) * 8 / (cycles * (cycles - 1))
