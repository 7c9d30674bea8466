# Calibration logic for d_cosim

IVERILOG ?= iverilog
RTL_BUILD := $(BUILD)/rtl
RTL_SOURCES := rtl/fogwend_cal_cosim.sv rtl/fogwend_cal.sv

.PHONY: rtl
rtl: $(RTL_BUILD)/fogwend_cal_cosim.vvp

# ivlng treats the first root module as the d_cosim device, so name it
$(RTL_BUILD)/fogwend_cal_cosim.vvp: $(RTL_SOURCES) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s fogwend_cal_cosim -o $@ $(RTL_SOURCES)
