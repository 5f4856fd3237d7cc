# outbuf: bench loop variable shadowed by the scale option

The first buffer testbench swept the input swing with a control loop variable named `scale`. The PDK model files set `.option scale=1.0u`, and ngspice exposes every option as a control variable, so `$scale` read 1e-6 instead of the loop value and the nominal-swing branch that measures delay and supply current never ran. The loop variable was renamed to `ratio`, and every figure is now printed on each run.
