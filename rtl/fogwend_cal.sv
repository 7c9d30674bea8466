`timescale 1ns / 1ps

// Bias calibration controller for the two LNA stages. Once EN is asserted and
// synchronised, a successive-approximation search sets code1 (sel low) and then
// code2 (sel high), MSB first, keeping each bit only if the comparator reports
// the replica current at or below target. Every bit takes two clocks so the bias
// settles for a full period before the comparator decides, and ready, half and
// fault rise two clocks after the last bit, with the codes frozen until EN falls.
// STBY before ready abandons the search, which starts again from midscale once
// STBY has fallen; after ready it changes nothing here.
module fogwend_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       stby,
  input  logic       cmp,
  output logic [4:0] code1,
  output logic [4:0] code2,
  output logic       sel,
  output logic       half,
  output logic       ready,
  output logic       fault
);

  localparam logic [4:0] MIDSCALE = 5'b10000;

  logic       armed;
  logic       run;
  logic       stby_held;
  logic       stby_meta;
  logic       stby_sync;
  logic       decide;
  logic       last;
  logic [4:0] mask;
  logic [4:0] trial;
  logic [4:0] kept;

  // Bit decision
  assign trial = sel ? code2 : code1;
  assign kept  = (cmp ? trial & ~mask : trial) | (mask >> 1);

  function automatic logic at_rail(input logic [4:0] code);
    at_rail = code == 5'd0 || code == 5'd31;
  endfunction

  // STBY capture
  // The bias turns off as soon as STBY rises, so a pulse shorter than a clock period must still
  // abandon the search. It is held here until an edge finds STBY low, then synchronised.
  always_ff @(posedge clk or posedge stby) begin
    if (stby)
      stby_held <= 1'b1;
    else
      stby_held <= stby;
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      armed     <= 1'b0;
      run       <= 1'b0;
      stby_meta <= 1'b0;
      stby_sync <= 1'b0;
      decide    <= 1'b0;
      last      <= 1'b0;
      mask      <= MIDSCALE;
      code1     <= MIDSCALE;
      code2     <= MIDSCALE;
      sel       <= 1'b0;
      half      <= 1'b0;
      ready     <= 1'b0;
      fault     <= 1'b0;
    end else begin
      // EN and STBY synchronisers
      armed     <= 1'b1;
      run       <= armed;
      stby_meta <= stby_held;
      stby_sync <= stby_meta;

      // Search, one bit per two clocks
      // Both codes start at their MSB trial (16), so neither stage needs a load step and
      // stage 2 starts on the edge that raises sel. Ready waits a second clock after the last
      // bit, so a STBY that arrived before that bit's decision reaches stby_sync first.
      if (!ready) begin
        if (!run || stby_sync) begin
          decide <= 1'b0;
          last   <= 1'b0;
          mask   <= MIDSCALE;
          code1  <= MIDSCALE;
          code2  <= MIDSCALE;
          sel    <= 1'b0;
        end else begin
          decide <= !decide;

          if (decide) begin
            if (last) begin
              half  <= 1'b1;
              ready <= 1'b1;
              fault <= at_rail(code1) || at_rail(code2);
            end else begin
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
    end
  end

endmodule
