# iref_core PTAT subtraction

## Divider of five equal diodes
Five diode-connected lvt NMOS in series across node A (about 0.6 V) carry 100 pA at 27 C and 3 pA at -40 C, and body effect puts the lowest tap at 0.06 V instead of 0.12 V. A gate node fed by picoamps cannot follow node A during start-up, and M9's current moves by about 1% of I6 for each millivolt on its gate. The divider is therefore one diode-connected device (M12) above four short diode-connected lvt NMOS in parallel (M13 to M16), which carries a few nanoamps and holds T near 0.2 V.

## Corner shift of the lvt PMOS threshold
In this kit the pfet_01v8_lvt threshold moves by about +80 mV at ss and -80 mV at ff, against about 15 mV for nfet_01v8, while both temperature coefficients stay the same at every corner. With an nfet_01v8 as M12, M9's drive moved by about 65 mV between corners, I9 was cut off at ss and -40 C and compressed at ff and 105 C, and tuning stopped near 300 ppm/C at ss_cold and ff_hot. M12 is now a pfet_01v8_lvt diode from node A down to T, so T falls when the lvt threshold rises and M9's drive follows its own threshold. M9's body sits on node A, so the drop on R9 also back-biases it. The drift is now about 100 ppm/C at tt, ss_cold and ff_hot.

## Ratio-set I9
R9 is 20 and R1 is 2 segments of the same 27.1 um res_high_po_0p35 unit, so I9 and I5 both scale with the sheet resistance. At tt and 27 C, I6 is 1.20 uA with low resistors and 0.86 uA with high resistors, and the drift stays near 95 ppm/C in both cases.

## Speed of node T
With 0.5 um long bottom devices, T settled over 60 us at ss and -40 C, where the divider carries 40 pA, and the start from zero took 60 us. The bottom devices are now 0.15 um long, which cuts the capacitance on T, and that start takes 27 us.

## Divider current set by the lvt PMOS threshold
The divider above carried node A less an lvt PMOS and an lvt NMOS threshold, so its current went from 1.4 nA at ss to 18 nA at ff, and I9/I5 from 0.12 to 0.24. With the resistor corner paired the other way, I6 read 1.39 uA at ss with low R and -40 C and 0.71 uA at ff with high R and 105 C (core bench, schematic), a spread of 1.94 to 1 that no 6-bit window holds. The kit moves the pfet_01v8_lvt threshold by about 90 mV at ss and ff and by 140 to 155 mV at sf and fs, and the two NMOS flavours by 15 to 27 mV and together. M12 is now the same flavour and length as M9, so the lvt PMOS threshold cancels in I9 R9 = Vsg12 - Vsg9, and the divider current comes from a standard-Vt sink (M13) on the gate of an lvt diode (M14) that carries I5 / 8. That ratio follows exp(-(Vth,std - Vth,lvt) / n Vt), which rises with temperature and barely moves at the corners. The spread over the five corners is now 1.41 to 1 (core bench, extracted, run 3 of this revision's sign-off).

## Parasitic PNP of the forward-biased well
M9 and M12 share one n-well tied to T, and their sources (S9 and node A) sit above it: at 105 C and 1.8 V by up to 171 mV at S9 and 252 mV at node A (ss with low R), more than the 0.18 V first estimated. Each p+ source, the well and the substrate form a vertical PNP that the MOS model leaves out. The deck crossings/well_pnp.sp places the kit's pnp_05v5_W3p40L3p40 at each source, emitter on the source, base on T and collector on VSS, with m set to the source area over the device's 11.56 um2 emitter (58 um2 for M9, 4.64 um2 for M12), and compares the core with and without them. On the extracted core the emitters carry at most 145 pA and 125 pA at 105 C (ss with low R), I6 moves by at most -0.042% at 105 C, and the drift rises by at most 2.9 ppm/C (206.7 to 209.6 ppm/C at ss_lowR_cold, 204.4 to 207.2 at ss_cold, 163.4 to 165.4 at tt, and no change at the ff corners, where the well is hottest but the bias is lowest). The kit's PNP has no perimeter term, so the thin source stripes of M9 (406 um of edge) may carry more. Scaled by 5.8 as a bound on that edge, the drift rose by up to 16.5 ppm/C (199.0 to 215.5 ppm/C at ss_lowR_cold on the schematic) and I6 moved by -0.25% at 105 C, still inside the drift limit. These figures come from `signoff sim crossings/crossings.toml well_pnp` at each corner, on the extracted core with the trim mirror and comparator from their schematics.
