Flat extraction of readout: 176 device lines, 729 parasitic capacitors, 5115.1 fF in total.
Netlist: build/readout/netlist/pex/readout.spice (.subckt readout VDD VSS IBIAS r1 r2 si sq g1 g0 inp inn oip oin oqp oqn)

| net | total parasitic C (fF) |
|---|---|
| inp | 150.7 |
| inn | 143.8 |
| csap | 203.2 |
| csan | 187.5 |
| xvga.xp | 82.2 |
| xvga.xn | 82.9 |
| xvga.ap | 243.6 |
| xvga.an | 223.4 |
| vgap | 382.5 |
| vgan | 377.9 |
| oip | 34.2 |
| oin | 36.5 |
| oqp | 33.1 |
| oqn | 35.3 |
