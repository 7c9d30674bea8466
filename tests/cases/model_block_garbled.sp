 frequency           s_1_1               s_1_1
 8.3e10 0.1 0.0x
 8.4e10 0.1 0.0
