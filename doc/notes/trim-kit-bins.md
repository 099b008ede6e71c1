# Trim model bins that stop the simulation

Two pfet_01v8 sizes stop ngspice with "Pclm is not positive" during model checking: W = 0.42 um with L = 20 um at ss, and W = 7 um with L = 8 um at ff. The binned parameters interpolate to a negative value there. The pfet_01v8 bins also end at L = 20 um and at a total width of 1010 um, and a larger device finds no model. Check a new size at all three corners before you use it.
