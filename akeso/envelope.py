# -----------------------------------------------------------------------------
# envelope.py  Synthesised OFDM envelope for the model
# -----------------------------------------------------------------------------

import math

import numpy as np

# ---------------------------------------------------------------------------
# Signal
# ---------------------------------------------------------------------------
# A 20 MHz-class OFDM signal shaped like the 802.11g signal of the
# dissertation on wideband envelope tracking and hybrid EER power amplifiers
# for WLAN 802.11g OFDM signals, Chapter 4: 52 of 64 subcarriers at 312.5 kHz,
# 16-QAM, 3.2 us symbols with a 0.8 us cyclic prefix. The envelope is the
# magnitude of the complex baseband, interpolated without added bandwidth onto
# the model step and clipped to the PAR of the specification's OFDM row.

# Seed 1 is the first whose record peaks above 7.7 dB (8.16 dB), so clipping
# alone sets the PAR.
SEED         = 1
SUBCARRIERS  = 52
FFT_SIZE     = 64
SPACING_HZ   = 312.5e3
SAMPLE_RATE  = FFT_SIZE * SPACING_HZ          # 20 MHz channel
PREFIX       = 16                             # samples at SAMPLE_RATE
SYMBOL_S     = (FFT_SIZE + PREFIX) / SAMPLE_RATE
SYMBOLS      = 5
LENGTH_S     = SYMBOLS * SYMBOL_S             # 20 us

PAR_DB       = 7.7

# VREF = VREF_LOW + (VREF_HIGH - VREF_LOW) A / A_peak, so VOUT runs from 1 to
# 4 V at gain 2
VREF_LOW     = 0.5
VREF_HIGH    = 2.0

# The record is periodic, so its last microsecond is played first to settle
# the loop, and the whole record is measured.
SETTLE       = 1e-6
MEASURED     = LENGTH_S


class EnvelopeError(ValueError):
    """An envelope that cannot meet its peak-to-average ratio."""


def baseband(seed=SEED):
    """Complex baseband at SAMPLE_RATE, one row of FFT_SIZE + PREFIX a symbol."""
    generator = np.random.default_rng(seed)
    levels = np.array([-3.0, -1.0, 1.0, 3.0]) / math.sqrt(10.0)
    used = np.r_[1:SUBCARRIERS // 2 + 1, FFT_SIZE - SUBCARRIERS // 2:FFT_SIZE]
    symbols = []
    for _ in range(SYMBOLS):
        carriers = np.zeros(FFT_SIZE, dtype=complex)
        carriers[used] = (generator.choice(levels, SUBCARRIERS)
                          + 1j * generator.choice(levels, SUBCARRIERS))
        useful = np.fft.ifft(carriers)
        symbols.append(np.concatenate([useful[-PREFIX:], useful]))
    return np.concatenate(symbols)


def resample(samples, count):
    """Band-limited interpolation of a periodic record onto count samples."""
    spectrum = np.fft.fft(samples)
    size = samples.size
    wide = np.zeros(count, dtype=complex)
    half = size // 2
    wide[:half] = spectrum[:half]
    wide[count - half:] = spectrum[size - half:]
    return np.fft.ifft(wide) * (count / size)


def par_db(envelope):
    """Peak power over mean power of an envelope, in dB."""
    power = np.asarray(envelope, dtype=float) ** 2
    return 10.0 * math.log10(power.max() / power.mean())


def clipped(magnitude, target_db=PAR_DB):
    """The envelope clipped at the level that gives the target PAR."""
    if par_db(magnitude) < target_db:
        raise EnvelopeError(f"envelope PAR is {par_db(magnitude):.2f} dB, "
                            f"below the {target_db} dB asked for")
    low, high = 0.0, float(magnitude.max())
    for _ in range(100):
        level = 0.5 * (low + high)
        if par_db(np.minimum(magnitude, level)) > target_db:
            high = level
        else:
            low = level
    return np.minimum(magnitude, 0.5 * (low + high))


def magnitude(step, seed=SEED):
    """Clipped envelope on the model step over one record."""
    count = int(round(LENGTH_S / step))
    return clipped(np.abs(resample(baseband(seed), count)))


def ofdm(step=0.1e-9, seed=SEED):
    """Time and VREF of the OFDM record with its settling lead-in."""
    envelope = magnitude(step, seed)
    vref = VREF_LOW + (VREF_HIGH - VREF_LOW) * envelope / envelope.max()
    lead = int(round(SETTLE / step))
    vref = np.concatenate([vref[-lead:], vref, vref[:1]])
    return step * np.arange(vref.size), vref
