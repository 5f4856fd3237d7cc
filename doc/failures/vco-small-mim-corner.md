# vco: small MIM capacitors moved too far with the cap corner

The first bank used 1.1 x 1.1 um MIM units. The kit widens every side of a MIM capacitor by its corner width offset as well as scaling its area, so such a unit moves from 3.1 fF to 4.0 fF at the high cap corner and 2.5 fF at the low one, +28% and -21%. That spread adds to the transistors' in the slow bands, where the bank carries most of the load.

Every element is now 2 um wide and 1.2 to 3.5 um long, which moves it by about +20% and -17% instead. The wider reach of the new reference covers the rest.
