"""Drive-model characterisation and output-limit checks for ASAP7 standard cells."""

__version__ = "0.1.0"
