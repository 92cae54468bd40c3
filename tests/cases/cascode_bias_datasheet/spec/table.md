| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal output resistance of each leg at 2.0 V | at least 20 | 281.54 | MOhm | fs_rlow temp=-40 vdd=2.97 | 281.54 | 567.71 | met |
| Largest \|I(V) - I(2.0 V)\| / I(2.0 V) of each leg for V from 0.8 V to 2.0 V | at most 2 | 0.090365 | % | fs_rhigh temp=-40 vdd=2.97 | 0.026428 | 0.090365 | met |
| Supply current of the generator, legs excluded, all legs at 2.0 V | at most 25 | 19.403 | uA | ff_rlow temp=125 vdd=3.63 | 7.7914 | 19.403 | met |
| Leg 1 against leg 0, one sigma of 100 (I1 - I0) / I0 | at most 2 | 1.0968 | % | sf_rhigh temp=-40, sigma of 30 samples | 0.52038 | 1.0968 | met |
| Leg 2 against leg 0, one sigma of 100 (I2 - I0) / I0 | at most 2 | 1.2811 | % | sf_rhigh temp=-40, sigma of 30 samples | 0.60528 | 1.2811 | met |
| Leg 3 against leg 0, one sigma of 100 (I3 - I0) / I0 | at most 2 | 1.0752 | % | sf_rhigh temp=-40, sigma of 30 samples | 0.50719 | 1.0752 | met |
| Settling of every leg to 90% after a 1 us supply ramp | at most 50 | 0.23199 | us | ss_rlow temp=125 vdd=2.97 | 0 | 0.23199 | met |
| Settling of every leg to 90% after a 1 ms supply ramp | at most 50 | 0 | us | tt temp=-40 vdd=2.97 | 0 | 0 | met |
| Bounding box of the whole block | at most 20000 | 6580.7 | um2 | the bounding box of cascode_bias | 6580.7 | 6580.7 | met |
| Each leg's current at 2.0 V, 10 uA within 25% | at least 7.5, at most 12.5 | 15.204 | uA | ss_rlow temp=125 vdd=3.63 | 6.1006 | 15.204 | missed (stretch) |
| Line sensitivity of each leg, \|I(1.1 vdd) - I(0.9 vdd)\| / (I(vdd) * 0.2 vdd), in %/V | at most 1 | 0.039547 | %/V | sf_rhigh temp=-40 | 0.0159 | 0.039547 | met (stretch) |
| Small-signal output resistance of each leg at 0.8 V, the others at 2.0 V | at least 20 | 104 | MOhm | fs_rlow temp=125 vdd=3.3 | 104 | 191.97 | met |
| Settling of every leg to 90% from the off state held at full supply | at most 50 | 0.27034 | us | ss_rlow temp=125 vdd=2.97 | 0.096364 | 0.27034 | met |
| Recovery of every leg to 90% after a brown-out to 1.0 V and after a power cut | at most 50 | 1.4909 | us | sf_rhigh temp=-40 vdd=2.97 | 0 | 1.4909 | met |
