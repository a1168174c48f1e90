Stress table for one_pmos, held fully stressed for the aged-device DC check.

| device | type | W | L | gate | TSP | TSwP |
|---|---|---|---|---|---|---|
| XP1 | pmos | 420.00n | 130.00n | G | 1 | 0 |
