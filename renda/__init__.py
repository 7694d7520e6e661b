"""Measurements on RENDA bitstreams and waveforms."""

from renda.density import ones_density, parse_bitstream
from renda.sndr import sndr_db
from renda.waveform import peak_abs, sample_at

__all__ = ["ones_density", "parse_bitstream", "sndr_db", "peak_abs", "sample_at"]
