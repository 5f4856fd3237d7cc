# pump: dump followers slewed during a DN-only lead

The dump node was held by two five-transistor followers with 10 µA tails, one NMOS and one PMOS pair. During a DN-only lead the whole UP current runs into dump, and a follower can sink no more than its tail, so dump rose by 12 to 140 mV and the UP cell drains (68 fF on xu) gave 1 to 14 fC to out when UP turned on. In the enable run with UP held on, dump slewed to the rail and took 140 ns to return. The followers are replaced by a two-stage amplifier with a native input pair in a folded first stage, which is saturated from 0.45 to 1.25 V at 1.71 V, and an NMOS output stage that sinks any current against a fixed 150 µA source. With that amplifier and 5 pF on dump the pulse charge was still 2.8 to 3.6% short at every lead (pump bench, tt, 0.85 V), because dump rose by Icp·lead/Cdump while out fell by Icp·lead/C2, and xu carried that difference into out. See pump-dump-feedforward.md for the fix.
