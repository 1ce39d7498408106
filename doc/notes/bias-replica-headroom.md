# Bias replica sink in triode at ss_cold

The first local bias replica used standard pfets for the load devices, as the stages did.
With their threshold near 1.2 V at ss_cold, the cascode line VCP sat at 0.16 V (0.29 V
at tt), below the 0.21 V that the replica's nfet sink needs, so the sink ran in triode
and set the current only loosely (scratch operating points of the replica with one stage,
each locked corner). The load and replica pfets are now pfet_01v8_lvt. VCP then sits
at 0.54 V at ss_cold and 1.0 V at ff_hot, the sink is saturated everywhere, and the stage
current spans 5.5 to 7.0 uA over the corners. The source device keeps its 0.25 V, so the
range of Y is unchanged.
