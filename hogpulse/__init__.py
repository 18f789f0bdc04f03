"""Measurements on ngspice results of the hogpulse transmitter."""

from .measure import (
    asymmetry_pct,
    band_edges,
    bits_right,
    decide_bits,
    energy_per_pulse,
    lag,
    peak_to_peak,
    print_figures,
    sum_level_db,
    template,
    template_sign,
    uniform,
    worst_signed,
)
from .rawfile import RawData, RawFileError, read_raw, read_raw_all

__all__ = [
    "RawData",
    "RawFileError",
    "asymmetry_pct",
    "band_edges",
    "bits_right",
    "decide_bits",
    "energy_per_pulse",
    "lag",
    "peak_to_peak",
    "print_figures",
    "read_raw",
    "read_raw_all",
    "sum_level_db",
    "template",
    "template_sign",
    "uniform",
    "worst_signed",
]
