# Reset in co-simulation acts at the first clock edge

Under d_cosim, RST_N is low from time zero, so the model never sees a falling edge of it and its registers hold Verilator's zero state until the first rising clock edge, where the asynchronous reset branch is taken. The cal bench therefore runs its clock from time zero, so the first edge sets the reset state at once, as the hardware's level-sensitive reset does. The hardware resets at once because the flip-flops' reset is level-sensitive, which is why RST_N must stay low until VDD has reached 1.6 V.
