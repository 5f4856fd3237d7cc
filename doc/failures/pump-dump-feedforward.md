# pump: charge shared between out and the switch nodes during a lead

Holding dump at its rest voltage is not enough, because out itself falls on C2 through a DN-only lead (up to 190 mV at code 31 and 7 ns). Two nodes carry that step into the charge. The UP switch node xu sits at dump until UP turns on and then meets out, and the DN switch node xd follows out down through the DN switch, so its capacitance returns charge that never reaches the filter. With 68 fF on xu and 70 fF on xd the error was 2 to 3.6% at every lead. A dummy DN cell of 1.4 Icp now draws from dump whenever DN is on, which cancels the UP current in dump and moves dump down with out. The dummy runs from a second held node, dump2, while DN is off, so its switch carries no charge into dump. The NMOS cascodes are narrowed from w=8 to w=2, which cuts xd to about 20 fF, and the cascode diode is lengthened to keep the cell sources near 0.2 V. At tt and 0.85 V the error is now -1.2 to +1.1% over leads of 0.5 to 7 ns at codes 8 and 31 (pump bench, schematic). The dummy was tried at 1.1, 1.2, 1.3 and 1.4 Icp, and 1.4 gave the smallest worst error before the cascodes were narrowed.
