 frequency           s_1_1               s_1_1               s_1_2               s_1_2               s_2_1               s_2_1               s_2_2               s_2_2               cy_1_1              cy_1_1              cy_1_2              cy_1_2              cy_2_1              cy_2_1              cy_2_2              cy_2_2
 8.3e10 0.1 0.0 0.5 0.0 0.5 0.0 0.1 0.0 1e-22 0 0 0 0 0 1e-22 0
 8.4e10 0.1 0.0 0.5 0.0 0.5 0.0 0.1 0.0 1e-22 0 0 0 0 0 1e-22 nan
