import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class UbchainError(Exception):
    """An error that stops a command with one clear line."""


def cores():
    """Cores this process may run on, as nproc counts them."""
    return len(os.sched_getaffinity(0))
