# sense: comparison in a let statement read as a redirect

The testbench first wrote the decision as `let qbit = qlast > vmid`. The ngspice shell takes `>` as output redirection, so qbit held the raw q voltage (1.8) and a file named vmid was written in the run folder. The comparison now uses the `gt` operator.
