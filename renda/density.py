import numpy as np


def parse_bitstream(text):
    """Bits from a string of 0 and 1 characters; whitespace is ignored."""
    cleaned = "".join(text.split())
    bad = set(cleaned) - {"0", "1"}
    if bad:
        raise ValueError(f"garbled bitstream: unexpected characters {sorted(bad)}")
    return np.frombuffer(cleaned.encode(), dtype=np.uint8) - ord("0")


def ones_density(bits, length=None):
    """Fraction of ones in a 0/1 bitstream.

    With length given, a bitstream of any other length is refused as truncated.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bitstream must be a non-empty 1-D sequence")
    if length is not None and bits.size != length:
        raise ValueError(f"truncated bitstream: {bits.size} bits, expected {length}")
    if not np.issubdtype(bits.dtype, np.number) and bits.dtype != bool:
        raise ValueError(f"garbled bitstream: dtype {bits.dtype}")
    values = bits.astype(float)
    if not np.all((values == 0.0) | (values == 1.0)):
        raise ValueError("garbled bitstream: values other than 0 and 1")
    return float(values.mean())
