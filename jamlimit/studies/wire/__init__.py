from . import formula, longest, prediction, report, study
