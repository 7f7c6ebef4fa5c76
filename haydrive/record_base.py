"""The carrier, the ports and the error that every record of the output-stage model shares."""
import numpy as np

F0 = 2.44e9
RSOURCE = 100.0
RLOAD = 50.0


class RecordError(RuntimeError):
    """A record that can't be made: the message says which and why."""


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)
