import numpy as np

DECIMATION = 64
WIDTH = 19


def sinc3(bits, decimation=DECIMATION, width=WIDTH):
    """Words of a third-order CIC decimator on a 0/1 bitstream, as the logic computes them.

    Every stage starts from zero and wraps modulo 2**width. The first integrator adds the
    current bit, and each later integrator adds the previous output of the stage before it,
    so a word covers the bits up to two clocks before it is taken. A word is taken in the
    second-last clock of each frame of decimation clocks, counted from the first bit.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bitstream must be 1-D")
    if not np.issubdtype(bits.dtype, np.number) and bits.dtype != bool:
        raise ValueError(f"garbled bitstream: dtype {bits.dtype}")
    values = bits.astype(np.int64)
    if not np.all((values == 0) | (values == 1)) or not np.array_equal(values, bits):
        raise ValueError("garbled bitstream: values other than 0 and 1")
    if decimation < 2 or decimation**3 >= 2**width:
        raise ValueError(f"{width} bits cannot hold a CIC of order 3 decimating by {decimation}")
    taken = np.arange(decimation - 2, values.size, decimation)
    if taken.size == 0:
        raise ValueError(f"truncated bitstream: {values.size} bits give no word")

    # INTEGRATORS
    modulus = 1 << width
    first = np.cumsum(values) % modulus
    second = np.concatenate(([0], np.cumsum(first)[:-1])) % modulus
    third = np.concatenate(([0], np.cumsum(second)[:-1])) % modulus

    # DECIMATION AND COMBS
    words = third[taken - 1]
    for _ in range(3):
        words = np.diff(words, prepend=0) % modulus
    return words
