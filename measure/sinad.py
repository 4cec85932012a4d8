import math

import numpy as np


def read_record(path, count, bits=4):
    """Codes of a model run, one line per sample: sample number, code, input.

    Exactly count lines with consecutive sample numbers and codes from 0 to 2**bits - 1 are expected.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    codes = []
    inputs = []
    previous = None
    for line in lines:
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"garbled record line: {line!r}")
        try:
            sample, code, value = int(words[0]), int(words[1]), float(words[2])
        except ValueError:
            raise ValueError(f"garbled record line: {line!r}") from None
        if previous is not None and sample != previous + 1:
            raise ValueError(f"sample {sample} follows sample {previous}")
        if not 0 <= code < 2**bits or not math.isfinite(value):
            raise ValueError(f"record line out of range: {line!r}")
        previous = sample
        codes.append(code)
        inputs.append(value)
    if len(codes) != count:
        raise ValueError(f"{len(codes)} samples in {path}, not {count}")
    return np.array(codes, dtype=int), np.array(inputs)


def sinad(codes, signal_bin):
    """SINAD and ENOB of a coherently sampled tone in signal_bin of a record's spectrum.

    No window is applied, so the tone must fall exactly on its bin; the largest bin other than DC must
    be signal_bin, or the record is refused. ENOB is (SINAD - 1.76 dB) / 6.02 dB.
    """
    values = np.asarray(codes, dtype=float)
    count = values.size
    if count < 16 or not 0 < signal_bin < count / 2:
        raise ValueError(f"signal bin {signal_bin} outside the record of {count} samples")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    # one-sided power: every bin but DC and Nyquist stands for two
    spectrum[1:(count + 1) // 2] *= 2
    peak = int(np.argmax(spectrum[1:])) + 1
    if peak != signal_bin:
        raise ValueError(f"the largest tone is in bin {peak}, not {signal_bin}")
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise ValueError("the record holds no noise or distortion, so SINAD is not finite")
    sinad_db = 10 * math.log10(signal / rest)
    return {"sinad_db": sinad_db, "enob_bits": (sinad_db - 1.76) / 6.02}
