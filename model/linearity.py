"""INL and DNL of the 8-bit code from a slow ramp, by code density."""
import numpy as np

CODES = 256


def code_density(codes, first=1, last=CODES - 2):
    """DNL and INL in LSB of codes first..last from a ramp that crosses them all evenly.

    The end codes collect the over-range, so they are left out."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty one-dimensional record")
    if not np.issubdtype(codes.dtype, np.integer) or np.any((codes < 0) | (codes >= CODES)):
        raise ValueError("codes must be integers in 0..255")
    counts = np.bincount(codes, minlength=CODES)[first:last + 1].astype(float)
    if np.any(counts == 0):
        missing = first + int(np.flatnonzero(counts == 0)[0])
        raise ValueError(f"code {missing} never occurs, so the ramp is too fast or a code is missing")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl
