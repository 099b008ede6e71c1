# Trim fingered devices and unit width

The first unit was a 4 by 10 um pfet_01v8, with the reference diode and the base leg drawn as single devices with `nf` fingers of the same size. In the kit's ngspice models a fingered device with fingers narrower than 7 um does not behave as its fingers. At the same gate voltage and tt, a 111-finger device carried 0.82 times the current of 111 units at 27 C, and the ratio moved from 0.72 to 0.90 between -40 and 105 C. That alone would have broken the 50 ppm/C drift budget.

The unit is now 8 by 6 um. Its width lies in the widest model bin (7 um and up), and there a 56-finger device tracks a unit to 0.01% at tt and to 0.5% at ss and ff, with about 0.1% change over temperature. The corner shift in the kit's `delvto` term still scales with the total width, and that causes the 0.5% offset. If you change the unit, keep its width at 7 um or more, or draw the diode and the base leg as repeated units.

The kit also caps one device at 1010 um of total width. The generator therefore splits the diode and the base leg into near-equal devices of at most 120 fingers.
