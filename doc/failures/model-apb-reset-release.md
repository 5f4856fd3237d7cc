# Model: the first register writes were lost after reset

The first cold start of the model around the Verilated logic locked at 536 MHz in band 8 when the word asked for 686 MHz. The APB driver started its transfers at the first reference fall after rst_n rose, but the logic releases its reference-domain reset through two flip-flops, so NINT and FRAC were written while the register block was still held in reset and the logic kept its reset word of N = 10. The driver now waits for eight reference edges from the start of the run, four more than the reset itself, before its first transfer, and the same cold start locks at 686 MHz in band 12.
