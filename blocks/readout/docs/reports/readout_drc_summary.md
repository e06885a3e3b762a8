| tool | deck | errors | time |
|---|---|---|---|
| Magic 8.3 | sky130A.tech drc(full), flattened top cell | 0 | 2.4 s |
| KLayout 0.30.8 | sky130A_mr.drc, groups feol, beol, offgrid, floating_met | 0 | 15.1 s |
