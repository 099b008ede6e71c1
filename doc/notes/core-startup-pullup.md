# Start-up pull-up at the corners

The start-up holds its injector on while the pull-up MS9 outruns a quarter of I6. With four pfet_01v8 in series the pull-up was almost off at ss and -40 C, where that threshold is near 1 V, so the start-up let go while I6 was still near zero and the core took 40 us to start from zero at ss_cold. Four pfet_01v8_lvt in series fixed that, but at ff with high R, 27 C and 2.0 V the pull-up then outran a quarter of the 0.84 uA I6, the injector stayed partly on, and line regulation read 4.8 %/V (core bench, schematic). Six lvt devices in series hold the trip off with X at 0.06 V there and still start the core in about 35 us at ss_cold (schematic).

The pull-up chain was removed in the core's second design, because its gates on node A coupled supply ripple into it.
