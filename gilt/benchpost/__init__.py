"""Post-processing of the chopper amplifier testbenches."""


class PostError(ValueError):
    """A waveform or measurement that cannot be evaluated."""
