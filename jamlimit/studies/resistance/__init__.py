from . import prediction, report, study
