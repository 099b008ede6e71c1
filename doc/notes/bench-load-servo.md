# Load servo stopped the transient at ss_cold

The first IOUT load servo was a behavioural source clamped with min() and max(). At ss_cold the transient stopped with "timestep too small" when the output was steered into IOUT, because the clamp's corners gave Newton a discontinuous derivative in a stiff loop. The servo is now a linear controlled source with a gain of 50, which holds IOUT within a few millivolts of 1.0 V, and every corner runs through.

The servo has since been replaced by a replica lift, because it wound up while the output was in RCAL (see the note on load windup).
