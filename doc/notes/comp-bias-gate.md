# Comparator bias gate leakage

The first cut gated IBIAS with a transmission gate of minimum-length nfet_01v8 and pfet_01v8_lvt. When the comparator was off, the bench mirror held IBIAS near 0 V while BP was pulled to VDD, and the lvt half leaked 123 nA at ff_hot. The gate is now a single nfet_01v8 of 1 by 1 um, which leaks 3.9 nA there.

Because its body is at VSS, the NMOS gate drops up to 0.19 V at tt. IBIAS then sits between 0.71 V (ss_cold) and 1.18 V (ff_hot), and the core's ICMP output must keep its cascode in saturation at 0.7 V.
