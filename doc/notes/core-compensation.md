# iref_core PTAT subtraction

## Divider of five equal diodes
Five diode-connected lvt NMOS in series across node A (about 0.6 V) carry 100 pA at 27 C and 3 pA at -40 C, and body effect puts the lowest tap at 0.06 V instead of 0.12 V. A gate node fed by picoamps cannot follow node A during start-up, and M9's current moves by about 1% of I6 for each millivolt on its gate. The divider is therefore one diode-connected device (M12) above four short diode-connected lvt NMOS in parallel (M13 to M16), which carries a few nanoamps and holds T near 0.2 V.

## Corner shift of the lvt PMOS threshold
In this kit the pfet_01v8_lvt threshold moves by about +80 mV at ss and -80 mV at ff, against about 15 mV for nfet_01v8, while both temperature coefficients stay the same at every corner. With an nfet_01v8 as M12, M9's drive moved by about 65 mV between corners, I9 was cut off at ss and -40 C and compressed at ff and 105 C, and tuning stopped near 300 ppm/C at ss_cold and ff_hot. M12 is now a pfet_01v8_lvt diode from node A down to T, so T falls when the lvt threshold rises and M9's drive follows its own threshold. M9's body sits on node A, so the drop on R9 also back-biases it. The drift is now about 100 ppm/C at tt, ss_cold and ff_hot.

## Ratio-set I9
R9 is 20 and R1 is 2 segments of the same 27.1 um res_high_po_0p35 unit, so I9 and I5 both scale with the sheet resistance. At tt and 27 C, I6 is 1.20 uA with low resistors and 0.86 uA with high resistors, and the drift stays near 95 ppm/C in both cases.

## Speed of node T
With 0.5 um long bottom devices, T settled over 60 us at ss and -40 C, where the divider carries 40 pA, and the start from zero took 60 us. The bottom devices are now 0.15 um long, which cuts the capacitance on T, and that start takes 27 us.
