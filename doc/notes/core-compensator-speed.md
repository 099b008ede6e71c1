# Slow gate node of a large M9

With the divider current set by the NMOS flavour pair, the first sizing that met both the spread and the drift targets had M9 at 1,900 um by 2 um. Its gate line T carried about 8 pF, which the divider's 20 nA had to discharge after the start-up let go, and the core took 117 us to settle at tt and 291 us at ss_cold from zero (start-up deck at 1.6 V, schematic). Holding T low during start-up only moved the problem, because M9 then drew current from node A and kept the core near zero.

M9 and M12 now share one n-well tied to T. The forward-biased source junctions (0.2 to 0.45 V) lower the lvt threshold by about 0.1 V, which leaves T 0.2 V above the sink even at sf and -40 C, so M9 runs at a higher density and is 400 um wide. The start from zero now takes 24 us at ss_cold on the extracted core. The junction current stays below 0.1 nA at 105 C, because the forward bias is smallest where the junction is leakiest.
