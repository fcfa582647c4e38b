from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class UbchainError(Exception):
    """An error that stops a command with one clear line."""
