# Wells of the PMOS cascodes

The plan asks for the cascodes' wells on VDD where headroom allows, so that the well's capacitance to the substrate is not on D7 and D8. With M7C and M8C both on VDD, the body effect raised their thresholds, G fell to 33 mV (A1's output at its floor) and M5C went into triode (1.8 mV across it) at ss_lowR_cold and 1.6 V, and the DC search's operating points fell back to transient ones that picked a wrong word (code 51 and 1.41 uA in the ripple bench). With only M7C on VDD, a second operating point near 12 nA appeared at ss_cold. The wells stay on their sources, D7 and D8, and the drawn arms give M7C's halves and M8C's halves wells of their own.
