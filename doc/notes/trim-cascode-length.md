# Trim cascode length

With a 4 by 1 um lvt cascode, the sum node moved by 10 mV when the output went from RCAL (0.6 V) to IOUT (1.0 V). The units change their current by about 8% per volt of drain voltage at 7 nA, so the steering error was -0.083% and the line of Iout/I6 was 0.37%/V at tt. The three cascodes are now 32 by 8 um, which gives -0.007% and 0.03%/V at tt. Lengths of 2 and 4 um gave -0.035% and -0.020%.
