# Trim window compression

The output cascode carries from 0.77 to 1.22 times I6 across the codes, while the reference cascode carries I6. Its Vsg follows the current, so the sum node sits up to 15 mV above the reference node at code 63 and the units there carry 0.13% less current. With N0 = 111 the window (I at code 63 over I at code 0) came out at 1.563 at tt and 1.560 at ss_cold, below the 1.567 it needs. N0 is now 109 with Nref = 141, which gives 1.570 to 1.576 over the three corners.

If you re-centre the window on the measured core spread, allow for this loss of about 0.3% in range.
