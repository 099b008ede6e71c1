# Load servo wound up while the output was in RCAL

The linear IOUT servo (a controlled source with a gain of 50 on the load's source) had no current to hold while the output went into RCAL. In the power-up bench it drove the load's source to 32 V, so IOUT sat at 0.36 V. On the steering edge it returned in a single time step. From then until the next clock edge the ammeter current alternated from one time point to the next, between 0.6 and 1.3 uA. That alternation is trapezoidal ringing, not a ring of the circuit. It stayed on the supply ammeter and on the pins driven by the logic after the servo was removed.

The load's source is now lifted by a replica in every bench that loads IOUT. A second nfet_01v8 of the load's size carries 1 uA with its drain at 1.0 V, and its source level is copied onto the load's source through 1 kOhm. IOUT then sits at 1.0 V at 1 uA with no loop around the output, and while the output is in RCAL the load simply falls idle, as a real mirror input does. In the drift sweeps at ss_cold and ff_hot, V(IOUT) stayed between 1.000 and 1.0013 V. The drift and line figures at tt did not change (95.6 ppm/C and 0.270 %/V). The power-up bench also integrates by Gear, as the start-up bench does.
