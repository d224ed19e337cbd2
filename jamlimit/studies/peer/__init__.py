from . import charlib, comparison, report, study
