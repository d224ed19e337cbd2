from . import attempts, comparison, report, study
