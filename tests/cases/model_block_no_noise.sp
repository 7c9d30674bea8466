 frequency           s_1_1               s_1_1               s_2_1               s_2_1
 8.3e10 0.1 0.0 0.5 0.0
 8.4e10 0.1 0.0 0.5 0.0
