from . import definitions, judge, netlist, ngspice, opensta
