Stress table for stub_cell, with a device the subcircuit lacks (XN9).

| device | type | W | L | gate | TSP | TSwP |
|---|---|---|---|---|---|---|
| XP0 | pmos | 1.12u | 130.00n | A | 0.5 | 0 |
| XN0 | nmos | 740.00n | 130.00n | A | 0.5 | 0.25 |
| XN1 | nmos | 420.00n | 130.00n | EN | 1 | 0 |
| XP1 | pmos | 420.00n | 130.00n | EN_N | 0 | 0 |
| XN9 | nmos | 420.00n | 130.00n | EN | 1 | 0 |
