"""Production trim: the code that gives 24 MHz from the frequency of trial codes."""

WIDTH = 6


def successive_approximation(frequency, target_hz, width=WIDTH):
    """The code nearest target_hz, for a frequency that falls as the code rises.

    Each bit from the MSB is kept while the frequency stays at or above the target;
    the result and the next code up are then compared, as a tester's trim does.
    frequency(codes) returns the frequency of each code in the list.
    """
    code = 0
    for bit in reversed(range(width)):
        trial = code | (1 << bit)
        if frequency([trial])[0] >= target_hz:
            code = trial
    if code == 2 ** width - 1:
        return code
    here, above = frequency([code, code + 1])
    return code if abs(here - target_hz) <= abs(above - target_hz) else code + 1
