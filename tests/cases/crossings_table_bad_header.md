| Row | Limit | Status |
|---|---|---|
| differential time gain | 2.5 to 6 | met |
