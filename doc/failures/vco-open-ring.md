# vco: first stage read nets that nothing drove

In the first netlist the last stage drove outp and outn while the first stage read s4n and s4p, names left over from numbering the stages. The ring was open and the operating point failed with a singular matrix on those nets. The first stage now reads outn and outp directly.
