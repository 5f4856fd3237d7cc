# pump: lvt PMOS switch below the kit's minimum length

The UP steering switches were first drawn as pfet_01v8_lvt at l=0.15. The kit bins this device from l=0.35 only, so ngspice found no model and the bench did not run. The switches are now w=8 l=0.35, wide enough that the on drop stays near 90 mV at 50 uA.
