# thurs_subdac

## Enable racing the decision flops
The first cut used an enable latch and one inverter in front of NOR gates, with
each u taken from an inverter on a d. The enable reached the decode only 15 ps
after the slower flop output, and the last gate switched 0.57 ns after dck at tt.

## Fix
The decode is now one gate deep: a nand2_2 for each u and a nor2_2 for each d, fed
by both outputs of the enable latch, and the decision flops are dfrbp_2. The
enable of the NAND gates comes 30 ps to 90 ps after the last flop output. The
disable of the NOR gates falls within about 10 ps of it, and the largest glitch on
a gate that stays off is under 1% of the supply at every corner, which the bench
prints. The delay is 0.46 ns at tt but 0.64 ns at ss_cold and ss_hot, above the
0.6 ns target. A stage of extra margin on the disable would cost about 50 ps more.

## Bench loads
The bench loaded every DAC gate with a 30 fF MIM capacitor and drove the clock generator through a port list that no longer exists. It now drives the real switches and core, as in the stage, with the clock generator loaded as in the clockgen bench. With these loads the delay from dck to the last gate is 0.57 ns at ss_hot and 0.32 ns at ff_hot, within the 0.6 ns target.

The largest excursion of a gate that stays off is 2.1% of the supply at ss_hot and 2.2% at ff_hot, against about 1.2% with the capacitor loads and the 1% that the circuit comment claimed. It appears on the amplifying path at the decode (1.76 ns after the clock edge at ff_hot) and on the other path when its plates start to move (2.5 ns after the edge at ff_hot, 4.5 ns at ss_hot). At 28 mV it is far from any threshold, so the comment now gives the measured figure and the decode is unchanged.
