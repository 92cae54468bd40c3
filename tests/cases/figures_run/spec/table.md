| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output resistance of one n stack | at least 80 | 1921.8 | MOhm | fs_rlow temp=125 vdd=3.3 | 1921.8 | 4469.9 | met |
