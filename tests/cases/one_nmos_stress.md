Stress table for one_nmos, held fully stressed for the aged-device DC check.

| device | type | W | L | gate | TSP | TSwP |
|---|---|---|---|---|---|---|
| XN1 | nmos | 420.00n | 130.00n | G | 1 | 0 |
