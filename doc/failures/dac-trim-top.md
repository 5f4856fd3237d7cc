# dac: trim stopped short of 1.25

The trim leg summed 11 fixed units and up to 7.8 trim units into a mirror that gave one array unit for every 15 units of the sum. The span was 0.52 at best, and the compression of the mirror left the top at 1.237 of Icp/32 (schematic, tt, dac bench). The mirror now gives one array unit for every 12 units of the sum, with 8.5 fixed units, so the gain runs from about 0.71 to 1.36 with 1.04 at mid trim.
