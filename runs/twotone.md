# Two-tone runs, made by make twotone (benches/twotone.sh, fogwend/twotone.py)

| corner | iip3_dbm | model_iip3_dbm | iip3_error_db | iip3_lower_dbm | iip3_upper_dbm | p1db_dbm | gain_db | transistor_code1 | transistor_code2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | -11.7563 | -11.7571 | 0.000779231 | -11.3712 | -11.7563 | -21.3439 | 23.6915 | 16 | 15 |
| slow_cold | -9.62861 | -8.50225 | 1.12635 | -8.47255 | -9.62861 | -19.5913 | 22.1033 | 17 | 16 |
| slow_hot | -11.1297 | -14.0146 | 2.88489 | -11.1297 | -10.7547 | -14.9821 | 16.0961 | 17 | 16 |
| fast_cold | -18.8536 | -18.0972 | 0.756412 | -18.6814 | -18.8536 | -27.2516 | 30.2064 | 16 | 14 |
| fast_hot | -13.2147 | -13.6786 | 0.463937 | -12.8252 | -13.2147 | -22.8139 | 24.7368 | 16 | 13 |

Rows judged at each corner:

    row model_iip3_agreement, met: 0.000779231 dB (at most 1) at typ
    row twotone_iip3, measured: -11.7563 dBm (no limit) at typ
    row twotone_p1db, measured: -21.3439 dBm (no limit) at typ
    row model_iip3_agreement, missed: 1.12635 dB (at most 1) at slow_cold
    row twotone_iip3, measured: -9.62861 dBm (no limit) at slow_cold
    row twotone_p1db, measured: -19.5913 dBm (no limit) at slow_cold
    row model_iip3_agreement, missed: 2.88489 dB (at most 1) at slow_hot
    row twotone_iip3, measured: -11.1297 dBm (no limit) at slow_hot
    row twotone_p1db, measured: -14.9821 dBm (no limit) at slow_hot
    row model_iip3_agreement, met: 0.756412 dB (at most 1) at fast_cold
    row twotone_iip3, measured: -18.8536 dBm (no limit) at fast_cold
    row twotone_p1db, measured: -27.2516 dBm (no limit) at fast_cold
    row model_iip3_agreement, met: 0.463937 dB (at most 1) at fast_hot
    row twotone_iip3, measured: -13.2147 dBm (no limit) at fast_hot
    row twotone_p1db, measured: -22.8139 dBm (no limit) at fast_hot
