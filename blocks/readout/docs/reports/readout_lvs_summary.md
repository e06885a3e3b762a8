Netgen 1.5.321, sky130A_setup.tcl: Magic extraction of readout (hierarchical) against the xschem LVS netlists of readout, bias, csa, vga, sampler.

| cell | devices layout / schematic | nets layout / schematic | result |
|---|---|---|---|
| vga | 92 / 92 | 43 / 43 | Netlists match uniquely. |
| csa | 41 / 41 | 22 / 22 | Netlists match uniquely. |
| sampler | 8 / 8 | 8 / 8 | Netlists match uniquely. |
| bias | 5 / 5 | 6 / 6 | Netlists match uniquely. |
| readout | 5 / 5 | 21 / 21 | Netlists match uniquely. |

Final result: Circuits match uniquely.
