# vco: regular PMOS mirror took the reference branch out of saturation

The rail reference was first mirrored through a regular pfet_01v8 diode at 0.5 um. That device needs about 1.3 V of gate drive for 100 uA, so the reference node sat near 0.45 V, the vctrl input device went into triode and the tuning collapsed to a few percent. The diode, its copy and the rail headers are now pfet_01v8_lvt at 0.5 um, which keep the reference node near 1.0 V and the input device in saturation up to vctrl 1.25 V.
