# Output short of its final value when DONE rose

In the power-up bench IOUT was 3.3% short of its final value at the rising edge of DONE at tt, 4.5% at ff_hot and 7.1% at ff_highR_hot. A few microseconds after the output was steered into IOUT it fell to about 10% below its final value, and it took about 10 us to recover. The node OC steps from 0.6 V to 1.0 V on that edge, so the step was suspected first. It is not the cause. With the comparator held on, the steering alone left IOUT within 0.002% of its final value at DONE (tt). With the steering held off, turning the comparator off alone gave the whole disturbance.

The edge that decides the last bit also turns the comparator off. Its off state opens the bias gate XMG, which cuts the comparator bias at the drain end of the core's ICMP output. ICMP then falls from about 0.95 V to 0 V within 1 us, and XMO2 and XMO2C drop into triode. Their gates sit on node A, so their channel charge pulls node A down by 15 mV and I6 falls with it. The ITRIM line rises by 6 mV, and the 15,000 um2 of gate on it sets a recovery time constant of a few microseconds. That is close to the one clock period that DONE waits after the steering edge, which is near the worst case for the error left at DONE.

The trim block cannot remove this, because the error is already in I6. The fix belongs in the core and keeps the charge off node A. XMO2 and XMO2C take their gates from a node of their own, which a transmission gate (nfet_01v8 and pfet_01v8_lvt, 1 by 1 um) joins to node A while the comparator is on. A weak nfet_01v8 (0.42 by 4 um) holds that node at VSS while the comparator is off. The core then needs the comparator's EN and ENB. With this change the error at DONE stayed within 0.16% at the five corners. Shrinking XMO2C from 64 by 4 um to 16 by 1 um, with no new ports, left up to 0.85% (ff_highR_hot).

The row done_output_error (figure cal.done_error_pct) limits the error at DONE to 2%.
