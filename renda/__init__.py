"""Measurements on RENDA bitstreams and waveforms."""

from renda.density import ones_density, parse_bitstream
from renda.sinc3 import sinc3
from renda.sndr import sndr_db
from renda.waveform import peak_abs, sample_at

__all__ = ["ones_density", "parse_bitstream", "sinc3", "sndr_db", "peak_abs", "sample_at"]
