# Comparator input pair flavour

A pfet_01v8 pair cannot be used. At 1 uA a pfet_01v8 of 8 by 6 um needs a source-gate voltage of 1.17 V at tt and 1.27 V at ss_cold, so with the gates at 0.6 V its source sits at 1.87 V at ss_cold, above the 1.6 V supply. The pair is therefore pfet_01v8_lvt, made wide and short (60 by 4 um) to lower its source-gate voltage, with each well tied to the tail. This leaves 0.34 V across the tail at ss_cold.

The lvt bins used here have a threshold mismatch coefficient of 13.89 mV.um per device in the kit (vth0_slope), not the 10.89 mV.um that the budgets of the architecture assumed, so 165 um2 is not enough. At 240 um2 per device the offset is 1.15 mV at one sigma over 30 samples (1.05 mV over 100), and the input capacitance is 137 fF at tt.

At ff_hot the pair source falls to about 0.85 V, so the load mirror must have a gate-source voltage well below that. The nfet_01v8 load of 6 by 16 um sits at about 0.62 V there, which leaves 0.2 V across each input device.
