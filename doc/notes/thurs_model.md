# thurs_model

## Slew rate taken from switching kicks
The first model bench took the slew rate as the fastest slope of the residue in the
stage run, 2.0 V/ns at tt. The waveform showed that the fastest slopes are the kicks
of the switch edges, which last under 100 ps, while the residue steps of that run
(0.2 V to 0.44 V) settle over 2 ns to 3 ns without slewing.

A second try injected a 0.8 V step in series with the OTA outputs of the stability
deck. The output then jumps through the load capacitance and recovers at a rate that
is not the OTA's, and the transient stopped at its first step at node vcm, because the
deck's 1e15 H operating-point servos hold the circuit.

## Fix
The slew rate now comes from the stability deck with its CS plates split by side and
stepped by +-0.4 V. The summing nodes jump first and move the output the wrong way by
about 0.1 V, after which the output slews at 0.19 V/ns at tt (fastest slope between
20% and 80% of the step). A full-scale step therefore slews for about 4 ns of the
22 ns that the loop has, and the two-pole settling after it leaves under 1 uV in the
model.

## Servo resistors too weak for the operating point
In the step deck the inductors first became 1 Tohm resistors. At ff_hot the operating
point then latched with the summing nodes at 0.84 V and the outputs at 22 mV, and the
step moved the output by 40 mV only; at tt the same deck gave 0.090 V/ns, half the rate
it gives with a held operating point. 1 Tohm is close to gmin and leaves the nodes
almost free. With 1 Mohm the servos hold the operating point (summing nodes at vcmi),
and in the 14 ns after the step they move the output by under 20 mV.

## SFDR below the stretch 70 dBc at ff_hot (open)
The model bench at ff_hot reads 67.7 dBc, limited by the fs/2 - fin spur. With the
parameters of that run and path B's DAC step set equal to path A's, the spur falls to
-76.9 dBc and SFDR rises to 69.7 dBc, so the spur is the difference of the two paths' DAC
steps (0.4003 V and 0.3996 V, 0.17%), which the gain trim cannot remove, because a
trim code scales a path's gain and DAC step together. Equal offsets or equal memory
moved the spur by at most 2 dB. The runs are model-only reruns of the tone record on
the run's own parameter file.
