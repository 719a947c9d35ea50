"""Model of one LIFT channel, fitted to the block runs of the model bench at one corner."""

from . import budget, loop, mismatch
from .channel import Channel
from .params import ParamsError, load

__all__ = ["Channel", "ParamsError", "budget", "load", "loop", "mismatch"]
