# Loop bench operating point at sf and -40 C

After XCD8 was added at D8, the loop bench on the schematic core at sf, 1.6 V and -40 C (crossings record, revision e3b3518) printed no phase margin. Its operating point had D8 at 0.815 V and A1's input at 0.363 V, which the 1e12 H inductor that closes the loop at DC forbids, and A1's output G sat at its floor of 0.20 V. ngspice had failed gmin and source stepping and taken the point from its transient operating point, which does not settle the inductor's current. The ac sweep then found no unity-gain crossing. The runs with +10 and -10 mV at A1's input converged and read 48.6 and 80.5 deg.

Fix: the bench seeds the operating point with `.nodeset` at mid-supply on D8 and A1's input. The sf_cold case then reads 70.2 deg, and the five locked corners on the extracted core give the same figures as before to the last digit printed (loop bench, revision 7fe90f6).
