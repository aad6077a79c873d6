"""Phase-noise estimate of the Lirano oscillator from its impulse sensitivity function."""


class IsfError(Exception):
    """A run, a file or a figure that the estimate needs is missing or unusable."""
