"""Measurements on ngspice and model results of the hogpulse transmitter."""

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
from .spectrum import lf_reject_db, line_heights, psd, read_table

__all__ = [
    "RawData",
    "RawFileError",
    "asymmetry_pct",
    "band_edges",
    "bits_right",
    "decide_bits",
    "energy_per_pulse",
    "lag",
    "lf_reject_db",
    "line_heights",
    "peak_to_peak",
    "print_figures",
    "psd",
    "read_raw",
    "read_raw_all",
    "read_table",
    "sum_level_db",
    "template",
    "template_sign",
    "uniform",
    "worst_signed",
]
