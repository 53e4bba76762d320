# Tolerance of the transient benches on the extracted top cell

Written by `studies/law_tolerance.py` (its table.md), from its run with `--corners tt,ss_cold,ff_hot -j 6` on the working tree of 2026-12-24 with the benches' holds of this commit and their bounds at 40 ps. Levels and spreads are distances in dB, settling times in percent. Every form is held to the reference (reltol 1e-6 with a 10 ps bound, for the step bench reltol 1e-5 with a 40 ps bound), and each long form to the bench's form at 40 ps.

| bench | form | held to | corner | figure | distance | within |
|---|---|---|---|---|---|---|
| law | b40p | reference | tt | -40 dBm | 0.0074 dB | yes |
| law | b40p | reference | tt | -35 dBm | 0.0018 dB | yes |
| law | b40p | reference | tt | -30 dBm | 0.0054 dB | yes |
| law | b40p | reference | tt | -25 dBm | 0.0031 dB | yes |
| law | b40p | reference | tt | -20 dBm | 0.0024 dB | yes |
| law | b40p | reference | ss_cold | -40 dBm | 0.0062 dB | yes |
| law | b40p | reference | ss_cold | -35 dBm | 0.0039 dB | yes |
| law | b40p | reference | ss_cold | -30 dBm | 0.0049 dB | yes |
| law | b40p | reference | ss_cold | -25 dBm | 0.0033 dB | yes |
| law | b40p | reference | ss_cold | -20 dBm | 0.0047 dB | yes |
| law | b40p | reference | ff_hot | -40 dBm | 0.0220 dB | yes |
| law | b40p | reference | ff_hot | -35 dBm | 0.0002 dB | yes |
| law | b40p | reference | ff_hot | -30 dBm | 0.0070 dB | yes |
| law | b40p | reference | ff_hot | -25 dBm | 0.0029 dB | yes |
| law | b40p | reference | ff_hot | -20 dBm | 0.0010 dB | yes |
| law | b60p | reference | tt | -40 dBm | 0.0058 dB | yes |
| law | b60p | reference | tt | -35 dBm | 0.0154 dB | yes |
| law | b60p | reference | tt | -30 dBm | 0.0133 dB | yes |
| law | b60p | reference | tt | -25 dBm | 0.0090 dB | yes |
| law | b60p | reference | tt | -20 dBm | 0.0146 dB | yes |
| law | b60p | reference | ss_cold | -40 dBm | 0.0055 dB | yes |
| law | b60p | reference | ss_cold | -35 dBm | 0.0144 dB | yes |
| law | b60p | reference | ss_cold | -30 dBm | 0.0127 dB | yes |
| law | b60p | reference | ss_cold | -25 dBm | 0.0105 dB | yes |
| law | b60p | reference | ss_cold | -20 dBm | 0.0161 dB | yes |
| law | b60p | reference | ff_hot | -40 dBm | 0.0084 dB | yes |
| law | b60p | reference | ff_hot | -35 dBm | 0.0214 dB | yes |
| law | b60p | reference | ff_hot | -30 dBm | 0.0154 dB | yes |
| law | b60p | reference | ff_hot | -25 dBm | 0.0082 dB | yes |
| law | b60p | reference | ff_hot | -20 dBm | 0.0111 dB | yes |
| law | long | b40p | tt | -40 dBm | 0.0049 dB | yes |
| law | long | b40p | tt | -35 dBm | 0.0034 dB | yes |
| law | long | b40p | tt | -30 dBm | 0.0034 dB | yes |
| law | long | b40p | tt | -25 dBm | 0.0033 dB | yes |
| law | long | b40p | tt | -20 dBm | 0.0030 dB | yes |
| law | long | b40p | ss_cold | -40 dBm | 0.0127 dB | yes |
| law | long | b40p | ss_cold | -35 dBm | 0.0086 dB | yes |
| law | long | b40p | ss_cold | -30 dBm | 0.0086 dB | yes |
| law | long | b40p | ss_cold | -25 dBm | 0.0087 dB | yes |
| law | long | b40p | ss_cold | -20 dBm | 0.0088 dB | yes |
| law | long | b40p | ff_hot | -40 dBm | 0.0032 dB | yes |
| law | long | b40p | ff_hot | -35 dBm | 0.0020 dB | yes |
| law | long | b40p | ff_hot | -30 dBm | 0.0018 dB | yes |
| law | long | b40p | ff_hot | -25 dBm | 0.0025 dB | yes |
| law | long | b40p | ff_hot | -20 dBm | 0.0047 dB | yes |
| law | largest bound that holds | | | | 60p | |
| step | b40p | reference | tt | settle_us | 0.702 % | yes |
| step | b40p | reference | ss_cold | settle_us | 0.028 % | yes |
| step | b40p | reference | ff_hot | settle_us | 0.022 % | yes |
| step | b60p | reference | tt | settle_us | 0.702 % | yes |
| step | b60p | reference | ss_cold | settle_us | 0.033 % | yes |
| step | b60p | reference | ff_hot | settle_us | 0.016 % | yes |
| step | long | b40p | tt | settle_us | 0.003 % | yes |
| step | long | b40p | ss_cold | settle_us | 0.003 % | yes |
| step | long | b40p | ff_hot | settle_us | 0.296 % | yes |
| step | largest bound that holds | | | | 60p | |
| flat | bench | reference | tt | out_1g_v | 0.0014 dB | yes |
| flat | bench | reference | tt | out_2g4_v | 0.0052 dB | yes |
| flat | bench | reference | tt | out_6g_v | 0.0162 dB | yes |
| flat | bench | reference | tt | flatness_db | 0.0149 dB | yes |
| flat | bench | reference | ss_cold | out_1g_v | 0.0010 dB | yes |
| flat | bench | reference | ss_cold | out_2g4_v | 0.0050 dB | yes |
| flat | bench | reference | ss_cold | out_6g_v | 0.0169 dB | yes |
| flat | bench | reference | ss_cold | flatness_db | 0.0158 dB | yes |
| flat | bench | reference | ff_hot | out_1g_v | 0.0019 dB | yes |
| flat | bench | reference | ff_hot | out_2g4_v | 0.0065 dB | yes |
| flat | bench | reference | ff_hot | out_6g_v | 0.0167 dB | yes |
| flat | bench | reference | ff_hot | flatness_db | 0.0148 dB | yes |
| flat | long | bench | tt | out_1g_v | 0.0035 dB | yes |
| flat | long | bench | tt | out_2g4_v | 0.0036 dB | yes |
| flat | long | bench | tt | out_6g_v | 0.0036 dB | yes |
| flat | long | bench | tt | flatness_db | 0.0001 dB | yes |
| flat | long | bench | ss_cold | out_1g_v | 0.0026 dB | yes |
| flat | long | bench | ss_cold | out_2g4_v | 0.0026 dB | yes |
| flat | long | bench | ss_cold | out_6g_v | 0.0026 dB | yes |
| flat | long | bench | ss_cold | flatness_db | 0.0000 dB | yes |
| flat | long | bench | ff_hot | out_1g_v | 0.0026 dB | yes |
| flat | long | bench | ff_hot | out_2g4_v | 0.0028 dB | yes |
| flat | long | bench | ff_hot | out_6g_v | 0.0031 dB | yes |
| flat | long | bench | ff_hot | flatness_db | 0.0003 dB | yes |
| drift | b40p | reference | tt | out_cold_v | 0.0047 dB | yes |
| drift | b40p | reference | tt | out_room_v | 0.0052 dB | yes |
| drift | b40p | reference | tt | out_hot_v | 0.0061 dB | yes |
| drift | b40p | reference | tt | drift_db | 0.0013 dB | yes |
| drift | b40p | reference | ss_cold | out_cold_v | 0.0050 dB | yes |
| drift | b40p | reference | ss_cold | out_room_v | 0.0054 dB | yes |
| drift | b40p | reference | ss_cold | out_hot_v | 0.0062 dB | yes |
| drift | b40p | reference | ss_cold | drift_db | 0.0011 dB | yes |
| drift | b40p | reference | ff_hot | out_cold_v | 0.0044 dB | yes |
| drift | b40p | reference | ff_hot | out_room_v | 0.0048 dB | yes |
| drift | b40p | reference | ff_hot | out_hot_v | 0.0065 dB | yes |
| drift | b40p | reference | ff_hot | drift_db | 0.0020 dB | yes |
| drift | b60p | reference | tt | out_cold_v | 0.0121 dB | yes |
| drift | b60p | reference | tt | out_room_v | 0.0131 dB | yes |
| drift | b60p | reference | tt | out_hot_v | 0.0150 dB | yes |
| drift | b60p | reference | tt | drift_db | 0.0028 dB | yes |
| drift | b60p | reference | ss_cold | out_cold_v | 0.0128 dB | yes |
| drift | b60p | reference | ss_cold | out_room_v | 0.0136 dB | yes |
| drift | b60p | reference | ss_cold | out_hot_v | 0.0154 dB | yes |
| drift | b60p | reference | ss_cold | drift_db | 0.0025 dB | yes |
| drift | b60p | reference | ff_hot | out_cold_v | 0.0112 dB | yes |
| drift | b60p | reference | ff_hot | out_room_v | 0.0123 dB | yes |
| drift | b60p | reference | ff_hot | out_hot_v | 0.0150 dB | yes |
| drift | b60p | reference | ff_hot | drift_db | 0.0037 dB | yes |
| drift | long | b40p | tt | out_cold_v | 0.0017 dB | yes |
| drift | long | b40p | tt | out_room_v | 0.0036 dB | yes |
| drift | long | b40p | tt | out_hot_v | 0.0079 dB | yes |
| drift | long | b40p | tt | drift_db | 0.0097 dB | yes |
| drift | long | b40p | ss_cold | out_cold_v | 0.0026 dB | yes |
| drift | long | b40p | ss_cold | out_room_v | 0.0033 dB | yes |
| drift | long | b40p | ss_cold | out_hot_v | 0.0246 dB | yes |
| drift | long | b40p | ss_cold | drift_db | 0.0221 dB | yes |
| drift | long | b40p | ff_hot | out_cold_v | 0.0008 dB | yes |
| drift | long | b40p | ff_hot | out_room_v | 0.0006 dB | yes |
| drift | long | b40p | ff_hot | out_hot_v | 0.0027 dB | yes |
| drift | long | b40p | ff_hot | drift_db | 0.0020 dB | yes |
| drift | largest bound that holds | | | | 60p | |
