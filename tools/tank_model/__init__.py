"""Behavioural model of the Lirano tank: parameters from block runs, and runs of the model."""


class ModelError(Exception):
    """A run, a file or a figure that the model needs is missing or unusable."""
