# logic bench: a DAC far too strong never reaches lock, so fail is never set

With the DAC unit 1.48 times its tt value or more, the cold start at 686 MHz did not lock within 1 ms (model, logic bench). At trim 32 such a DAC moves the divider's lead in lock to up to 1.48·(34/32 + 1) VCO periods, past the divider's high time that forms the lock window, so the window is missed too often for 64 clean cycles. The LMS runs only in lock, so the trim never moves and STATUS.fail stays low; the failure shows only as STATUS.lock staying low.

The bench's out-of-range case on that side uses 1.46 times, which locks, trims to 0 and sets fail after 1024 updates at the stop. From about 1.42 to 1.47 times the trim range fails to cancel the DAC but fail is still reported; above that only the missing lock reports it. A seed of the trim below 32 for a band that does not lock, or a fail flag raised by a start-up that never locks, would close the gap.
