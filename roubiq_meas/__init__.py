"""ROUBIQ measurement package: a strict ngspice raw-file reader, a biquad fit, a
coherent-FFT THD, a settling-time finder and one ngspice batch run, used by the
benches' post scripts and command benches."""
from .raw import RawError, Plot, read_raw
from .fit import FitResult, fit_biquad
from .thd import thd_dbc
from .settle import settle_time
from .spice import SpiceError, command_env, fixture_text, logical_lines, macro_deck, run_deck

__all__ = ["RawError", "Plot", "read_raw", "FitResult", "fit_biquad", "thd_dbc",
           "settle_time", "SpiceError", "command_env", "fixture_text", "logical_lines", "macro_deck",
           "run_deck"]
