"""Model against the transistor loop"""

import numpy as np

from agaris import measure

from .cycle import phase_step
from .params import ParamsError


def model_error(params, band, trim, vi, circuit_errors):
    """Largest per-cycle gap between the model and the circuit after the same phase step, in percent.

    The model starts from the circuit's first-cycle error, with vi as in the circuit and
    vp at vmid, and runs as many cycles as the circuit record holds.
    """
    try:
        circuit = np.asarray(circuit_errors, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError("circuit errors must be a list of numbers") from None
    if circuit.ndim != 1 or circuit.size < 2 or not np.all(np.isfinite(circuit)):
        raise ParamsError("circuit errors must be a list of two or more finite numbers")
    model = phase_step(params, band, trim, vi, float(circuit[0]), int(circuit.size))
    return measure.model_error_pct(model, circuit, circuit[0])
