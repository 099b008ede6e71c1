# Start-up release on the PMOS side

The earlier start-up released on node A's voltage (MS1's copy of I5 / 8 against MS2's 0.4 I6 from node A, with a PMOS pull-up chain gated by node A). During injection node A rises at once while the PMOS mirror waits for its large gate line D7, so the start-up let go at 29% to 113% of the final current, and at ss_cold the core fell back to about 4% and fired a second time.

## Fix

X now rises only when MS1's I5 / 8 beats MS2's I6 / 16 from node A, that is when I5 passes half of I6, and the injection holds node A above its final level until then, so the PMOS mirror carries near its final current when the start-up lets go. Near the zero state the ratio of M5's to M6's current is near K and this sense alone reads "started", so a guard pulls X low while I5 / I6 reads above 3 (MSP's I5 / 8 against MSD's 3 I6 / 8 at Z). MS5 injects from STBYB and MS6 pulls G to STBY, so neither acts in standby although Y is high there, and MQX clears X in standby so that every wake fires the start-up again. No start-up gate sits on node A over a channel that follows VDD.

## Failures on the way

- A latch that the start-up set once it released had a DC solution "started, no current", which the bench's operating point found at ss (case 2 stayed at 2.3 nA). The start-up has no latch.
- A latch fed from Y through a NOR gate with STBY set itself before Y rose at a wake, so the wake never started. The standby gating moved to MS5's drain and MS6's source.
- The ratio sense alone let X rise during the supply ramp at ff, and the core crawled (node A from 0.1 to 0.2 V in 140 us). The Z guard and XCX, which holds X low during a 10 us ramp at ss, fixed it.
- A first guard load, a PMOS with its gate on VSS, drew 1.4 uA and the start-up oscillated at tt. The load is a copy of I5 (MSP).
- With MS5 at a length of 1 um, I6 reached 9 to 17 uA during injection and I5 / I6 never reached the release ratio. At 4 um the release came at five times the final current at ff_hot. MS5 is 8 um long.
- Hysteresis from a second I5 / 8 copy gated by Y was metastable with A1's output held at VDD, where the operating point left X mid-rail at picoampere currents, and that case took 108 us at ss_cold. It was removed.

## Slow supply ramp

On the 10 ms ramp the PMOS side has no headroom at low VDD, so the ratio sense read "started" near 1 V and the start-up let go at 3% of the final current at ss_cold. Y can now fall only through a stack of MS4 (gate X) over the NMOS diode MSS, against MSY, a copy of about I5 / 30 from D7, so the start-up holds until the PMOS side conducts (release near 1.35 V at tt and 1.46 V at ss_cold on the schematic). Once Y falls, the inverter MSWP and MSWN drives YN high and MSB shorts the diode, so Y reaches VSS in operation; without MSB it rested at 0.58 V, half opened MS5 and MS6 and slowed settling to 47 us at fs. Three stacked gates under Y put the trip above 1.6 V at ss_cold, and a version where Y held itself up could not cover both ss_cold and sf_cold below 1.6 V. At sf_cold the core is starved to about 0.4% of its current during the slow ramp, MSY's copy is too small against the stack, and the start-up still lets go at 0.65% of the final current.
