# Drift over mismatch, attempt 2

Change: M13 as two strings of four units and M15 as two 10/20 devices in series, four times the area of the ratio devices, then M9 and M12 shortened to 1 um so that node T slews in time at the cold corners.

Result: on the core drawn by the earlier netlist-driven script the worst of 20 samples read 107.9 ppm/C at ss_lowR_cold and 116.0 ppm/C at ff_highR_hot (drift bench, extracted), with nominal figures of 44.7 and 70.1 ppm/C. After the start-up work shortened M5C and M6C and the core was redrawn by the explicit script, the nominal drift at ss_lowR_cold rose to 92.6 ppm/C, because I6 now droops at the cold end and rises towards 105 C there, and one of 20 samples read 153.2 ppm/C (sample 6, 31.7 to 153.2 ppm/C, drift bench on the final drawn core).
