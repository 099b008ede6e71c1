# Trim output switch headroom at ss_cold

The first cut used a pfet_01v8 for S_run and a single nfet_01v8 for S_cal. At ss_cold the pfet_01v8 threshold is close to 1 V, so S_run dropped 0.23 V at 1 uA with W/L = 2 and still 0.19 V with W/L = 16. That left the output cascode with 0.10 to 0.13 V at VDD = 1.6 V and IOUT = 1.0 V, and the steering error grew to -0.058%. The nfet alone could not pass RCAL above about 0.72 V at ss_cold, so at I6 = 1.25 uA the output clipped at 1.20 uA.

S_run is now a pfet_01v8_lvt (7 mV drop at ss_cold, cascode at 0.31 V), and S_cal is a transmission gate of an nfet_01v8 on CAL and a pfet_01v8_lvt on CALB. The S_cal nfet stays standard-Vt because an lvt nfet leaked 135 pA into RCAL at ff_hot, against 21 pA now.
