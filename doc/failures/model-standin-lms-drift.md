# Model: the stand-in's LMS ran the trim to 0

The stand-in logic of the model, used where the model runs without the Verilated logic, has its own sign-LMS. On the model tests' nominal parameter file (N = 13, F = 47186, band 13, pump code 11) it drove the trim from 32 to 0 within 300 µs. Its update was the product of the sense bit and the error shifted right by 15, an arithmetic shift that rounds toward minus infinity, so each update lost half an accumulator step on average against updates of a few steps. The pairing was not the cause. It paired the sense bit of a pulse with the error of that same pulse, as the logic does, and only applied the update one edge after the pulse rather than three. A copy with the logic's rounding and nothing else changed held the trim at 35 and 36 on the same file.

## Fix

The stand-in now computes its LMS as the logic does: the sense bit through two flops and the error through three, the update and the leak rounded at the same shift, and the same hold band, end positions and TRIM write. It still sets no fail. On the same file it holds the trim at 35 from about 150 µs. A logic bench case runs it beside the logic at 686 MHz with the DAC unit at x1.10, with the band, pump code and sense offset that the logic's start-up left, and requires its code to hold and to lie within the logic's hold band (trim 26 in both).
