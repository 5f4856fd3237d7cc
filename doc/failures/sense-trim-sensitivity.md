# sense: trim capacitors far too coarse on the bare integrating nodes

Without extra load, 1 fF added to one integrating node moved the offset by 39 mV, so even a single minimum varactor would have been a 15 mV step. A 40 fF MIM capacitor now loads each integrating node, which brings the sensitivity to about 4 mV/fF and makes a minimum varactor a step of about 1.4 mV.
