from . import lef, report, rules, study
