# Logic: fail flag could not be cleared while disabled

The first LMS kept its fail flag in the divider clock domain and cleared it when a copy of CTRL.enable, carried over by the setting handshake, went low. Clearing CTRL.enable also stops the ring, so the divider clock stood still and the flag stayed set. The testbench case that disables the synthesiser after a trim failure showed STATUS.fail still high ten cycles later. Had the handshake been busy at the moment of the disable, the divider side would never have seen the low enable, and the LMS would have stayed held after the next start-up as well.

The divider side now reports the end stop as a toggle, and the flag is kept on the reference side, where clearing CTRL.enable resets it. The LMS stops through its run enable, which includes the flag.
