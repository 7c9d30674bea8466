`timescale 1ns / 1ps

// Calibration controller packed into one input and one output vector for d_cosim
module fogwend_cal_cosim (
  input  logic [3:0]  din,
  output logic [13:0] dout
);

  logic [4:0] code1;
  logic [4:0] code2;
  logic       sel;
  logic       half;
  logic       ready;
  logic       fault;

  fogwend_cal core (
    .clk   (din[0]),
    .en    (din[1]),
    .stby  (din[3]),
    .cmp   (din[2]),
    .code1 (code1),
    .code2 (code2),
    .sel   (sel),
    .half  (half),
    .ready (ready),
    .fault (fault)
  );

  assign dout = {fault, ready, half, sel, code2, code1};

endmodule
