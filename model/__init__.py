"""Nepramp delay model"""

from .delay import (CODES, LSB_NS, PERIOD_NS, Parameters, block_sigmas, channel_spread_ns, delay_ns, delay_sigma_ns,
                    delays_ns, dnl_lsb,
                    gain_error_pct, inl_lsb, loop_current_ua, max_dnl_lsb, ramp_time_ns, slope_mv_per_ns,
                    spread_terms_ns, worst_inl_lsb)
from .fit import FitError, fit_mirror, fit_ramp_run, fit_threshold, parameters

__all__ = ["CODES", "LSB_NS", "PERIOD_NS", "Parameters", "block_sigmas", "channel_spread_ns", "delay_ns", "delay_sigma_ns", "delays_ns", "dnl_lsb",
           "gain_error_pct", "inl_lsb", "loop_current_ua", "max_dnl_lsb", "ramp_time_ns", "slope_mv_per_ns",
           "spread_terms_ns", "worst_inl_lsb", "FitError", "fit_mirror", "fit_ramp_run", "fit_threshold",
           "parameters"]
