* Fogwend macro: amplifier, comparator path and the calibration logic's interface

.include $ROOT/spice/fogwend_lna.spice

.subckt fogwend RFIN RFOUTP RFOUTN VDD VDDH VSS IREF CLK EN STBY READY FAULT
+ CODE1_4 CODE1_3 CODE1_2 CODE1_1 CODE1_0 CODE2_4 CODE2_3 CODE2_2 CODE2_1 CODE2_0

* amplifier, its bias cells and DACs
XLNA RFIN RFOUTP RFOUTN VDD VDDH VSS IREF
+ D1N0 D1N1 D1N2 D1N3 D1N4 H1N D2N0 D2N1 D2N2 D2N3 D2N4 H2N RT1 RT2 STBYI STBYB fogwend_lna

* comparator path
XREF IREF VREF VDD VSS iref_dist
XMUX RT1 RT2 VREF SEL SELB VDD VSS CMPP CMPN cmp_mux
XCMP VDD VSS CLKI CMPP CMPN Q QB strongarm

* input cells
* buf_2 on CLK: it drives the comparator's clock inverter with sharp edges, since the strobe
* starts each decision. The other inputs and every driver below see only a few gates, so size 1.
XBUFCLK CLKI CLK VDD VSS sg13g2_buf_2
XBUFEN ENI EN VDD VSS sg13g2_buf_1
XBUFQ QI Q VDD VSS sg13g2_buf_1
XBUFSTBY STBYI STBY VDD VSS sg13g2_buf_1
XINVSTBY STBYB STBYI VDD VSS sg13g2_inv_1

* calibration controller, cosimulated in Icarus
* The bridges stand for the controller's own input and output cells, so the thresholds and the
* high level follow the supply parameter.
ALOGICIN [CLKI ENI QI STBYI] [clk_d en_d cmp_d stby_d] fw_logic_in
ACAL [stby_d cmp_d en_d clk_d]
+ [fault_d ready_d half_d sel_d c2_4 c2_3 c2_2 c2_1 c2_0 c1_4 c1_3 c1_2 c1_1 c1_0] fw_cal
ALOGICOUT [fault_d ready_d half_d sel_d c1_4 c1_3 c1_2 c1_1 c1_0 c2_4 c2_3 c2_2 c2_1 c2_0]
+ [FAULTL READYL HALFL SELL C1L4 C1L3 C1L2 C1L1 C1L0 C2L4 C2L3 C2L2 C2L1 C2L0] fw_logic_out
.model fw_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fogwend_cal_cosim.vvp"]
.model fw_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model fw_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* DAC bit drivers
* The bits are active low and STBYB gates each one, so standby turns every unit off while the
* controller holds the codes.
XNANDD1N4 D1N4 C1L4 STBYB VDD VSS sg13g2_nand2_1
XNANDD1N3 D1N3 C1L3 STBYB VDD VSS sg13g2_nand2_1
XNANDD1N2 D1N2 C1L2 STBYB VDD VSS sg13g2_nand2_1
XNANDD1N1 D1N1 C1L1 STBYB VDD VSS sg13g2_nand2_1
XNANDD1N0 D1N0 C1L0 STBYB VDD VSS sg13g2_nand2_1
XNANDD2N4 D2N4 C2L4 STBYB VDD VSS sg13g2_nand2_1
XNANDD2N3 D2N3 C2L3 STBYB VDD VSS sg13g2_nand2_1
XNANDD2N2 D2N2 C2L2 STBYB VDD VSS sg13g2_nand2_1
XNANDD2N1 D2N1 C2L1 STBYB VDD VSS sg13g2_nand2_1
XNANDD2N0 D2N0 C2L0 STBYB VDD VSS sg13g2_nand2_1
XNANDH1N H1N HALFL STBYB VDD VSS sg13g2_nand2_1
XNANDH2N H2N HALFL STBYB VDD VSS sg13g2_nand2_1

* mux select
XBUFSEL SEL SELL VDD VSS sg13g2_buf_1
XINVSEL SELB SELL VDD VSS sg13g2_inv_1

* output pins
XBUFREADY READY READYL VDD VSS sg13g2_buf_1
XBUFFAULT FAULT FAULTL VDD VSS sg13g2_buf_1
XBUFC14 CODE1_4 C1L4 VDD VSS sg13g2_buf_1
XBUFC13 CODE1_3 C1L3 VDD VSS sg13g2_buf_1
XBUFC12 CODE1_2 C1L2 VDD VSS sg13g2_buf_1
XBUFC11 CODE1_1 C1L1 VDD VSS sg13g2_buf_1
XBUFC10 CODE1_0 C1L0 VDD VSS sg13g2_buf_1
XBUFC24 CODE2_4 C2L4 VDD VSS sg13g2_buf_1
XBUFC23 CODE2_3 C2L3 VDD VSS sg13g2_buf_1
XBUFC22 CODE2_2 C2L2 VDD VSS sg13g2_buf_1
XBUFC21 CODE2_1 C2L1 VDD VSS sg13g2_buf_1
XBUFC20 CODE2_0 C2L0 VDD VSS sg13g2_buf_1

.ends fogwend
