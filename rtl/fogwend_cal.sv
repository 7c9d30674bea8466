`timescale 1ns / 1ps

// Bias calibration controller for the two LNA stages. Once EN is asserted and
// synchronised, a successive-approximation search sets code1 (sel low) and then
// code2 (sel high), MSB first, keeping each bit only if the comparator reports
// the replica current at or below target. Every bit takes two clocks so the bias
// settles for a full period before the comparator decides, and ready and half
// rise one clock after the last bit, with both codes frozen until EN falls.
module fogwend_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic [4:0] code1,
  output logic [4:0] code2,
  output logic       sel,
  output logic       half,
  output logic       ready
);

  localparam logic [4:0] MIDSCALE = 5'b10000;

  logic       armed;
  logic       run;
  logic       decide;
  logic       last;
  logic [4:0] mask;
  logic [4:0] trial;
  logic [4:0] kept;

  // Bit decision
  assign trial = sel ? code2 : code1;
  assign kept  = (cmp ? trial & ~mask : trial) | (mask >> 1);

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      armed  <= 1'b0;
      run    <= 1'b0;
      decide <= 1'b0;
      last   <= 1'b0;
      mask   <= MIDSCALE;
      code1  <= MIDSCALE;
      code2  <= MIDSCALE;
      sel    <= 1'b0;
      half   <= 1'b0;
      ready  <= 1'b0;
    end else begin
      // EN synchroniser
      armed <= 1'b1;
      run   <= armed;

      // Search, one bit per two clocks
      // Both codes reset to their MSB trial (16), so neither stage needs a
      // load step and stage 2 starts on the edge that raises sel.
      if (run && !ready) begin
        decide <= !decide;

        if (last) begin
          half  <= 1'b1;
          ready <= 1'b1;
        end else if (decide) begin
          if (sel)
            code2 <= kept;
          else
            code1 <= kept;

          if (mask[0]) begin
            mask <= MIDSCALE;
            if (sel)
              last <= 1'b1;
            else
              sel <= 1'b1;
          end else begin
            mask <= mask >> 1;
          end
        end
      end
    end
  end

endmodule
