# Logic: a missing compiled model still gave a clean ngspice run

With the deck started outside the project root, ngspice could not find build/logic/loop_logic.vvp. It printed a warning about mismatched input and output counts, held every output of the model at zero and exited with status 0. The sim_args path is resolved from the folder that ngspice is started in, not from the deck.

tests/logic/run_cosim.sh now starts ngspice in the project root. It fails on the mismatch and load messages, and it compares every decoded word with the Icarus reference, so a run with a dead model cannot pass.
