| f0 after the code search, 1 kHz setting | at least 970, at most 1030 | 985.41 | Hz | ss_cold | 985.41 | 1012.7 | met |
| f0 with the stored code of the corner, 1 kHz setting | at least 970, at most 1030 | 972.71 | Hz | tt | 972.71 | 1001.6 | met |
| Q with the stored codes of the corner, 1 kHz setting | at least 1.8, at most 2.2 | 2.0665 |  | tt | 1.9876 | 2.0665 | met |
| total supply current at the trimmed 2 kHz setting, IREF included | at most 0.5 | 0.2284 | uA | ff_hot | 0.1391 | 0.2284 | met |
| THD at BP for a 75 mV peak input at f0, 1 kHz setting | at most 1 | 3.3 | % | ss_cold | 1.4 | 3.3 | missed (stretch) |
