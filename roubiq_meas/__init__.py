"""ROUBIQ measurement package: a strict ngspice raw-file reader, a biquad fit, a
coherent-FFT THD and a settling-time finder, used by the benches' post scripts."""
from .raw import RawError, Plot, read_raw
from .fit import FitResult, fit_biquad
from .thd import thd_dbc
from .settle import settle_time

__all__ = ["RawError", "Plot", "read_raw", "FitResult", "fit_biquad", "thd_dbc",
           "settle_time"]
