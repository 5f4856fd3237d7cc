# dac: trim stopped short of 1.25

The trim leg summed 11 fixed units and up to 7.8 trim units into a mirror that gave one array unit for every 15 units of the sum. The span was 0.52 at best, and the compression of the mirror left the top at 1.237 of Icp/32 (schematic, tt, dac bench). The mirror now gives one array unit for every 12 units of the sum, with 8.6 fixed units, so the gain runs from about 0.70 to 1.34 of Icp/32 with about 1.03 at mid trim.
