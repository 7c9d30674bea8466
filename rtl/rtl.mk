# Calibration logic for d_cosim (filled in with the controller)
rtl:
