// knit_counter: the KNIT channel's 8-bit Time-over-Threshold counter.
//
// Ports
//   clk    100 MHz bench clock (10 ns); every register is on its rising edge.
//   rst_n  asynchronous, active-low reset: clears every register (synchroniser, count, tot,
//          valid) at once, whatever clk does.
//   hit    the discriminator's output, asynchronous to clk, high while the CSA output is
//          below the threshold.
//   tot    the last completed ToT code, 0..255.
//   valid  high while tot holds a completed code.
//
// Behaviour (cycle by cycle, all on the rising edge of clk)
//   1. hit goes through a 2-flop synchroniser: hit_s1 <= hit; hit_s2 <= hit_s1. hit_s3 holds
//      the previous hit_s2, so a rising edge of the synchronised hit is (hit_s2 & ~hit_s3) and
//      a falling edge is (~hit_s2 & hit_s3).
//   2. Counting: on an edge where hit_s2 is high and hit_s3 is low (the first cycle of a hit)
//      count <= 1, which restarts the count from 0 at each new hit; on later edges where hit_s2
//      is high, count <= count + 1, saturating at 255 (it never wraps). While hit_s2 is low,
//      count holds.
//   3. Load: on the falling edge of the synchronised hit, tot <= count and valid <= 1.
//   4. tot and valid are then held. valid falls on the first cycle of the next hit (the edge
//      where count restarts); tot keeps the old code until the next hit's code is loaded, with
//      valid low meanwhile.
//   The code is therefore the number of clock edges on which hit_s1 sampled hit high, i.e. the
//   number of rising clk edges while hit was high (saturated at 255). A hit edge that lands in
//   the flop's setup/hold window may be taken at either edge, so the code is within 1 LSB of
//   the analog ToT divided by 10 ns. tot and valid appear 3 clock edges after hit falls
//   (synchroniser plus load). A hit shorter than one clock period may be seen on no edge, and
//   then gives no code and leaves tot and valid as they were. Between two hits hit must stay
//   low on at least one rising edge for the second to be counted as a new hit.
//
// Synthesised by flow/synth_counter.ys onto the IHP SG13G2 standard cells.

`timescale 1ns / 1ps

module knit_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    output logic [7:0] tot,
    output logic       valid
);

  logic       hit_s1, hit_s2, hit_s3;
  logic [7:0] count;

  wire hit_rise = hit_s2 & ~hit_s3;
  wire hit_fall = ~hit_s2 & hit_s3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hit_s1 <= 1'b0;
      hit_s2 <= 1'b0;
      hit_s3 <= 1'b0;
      count  <= 8'd0;
      tot    <= 8'd0;
      valid  <= 1'b0;
    end else begin
      hit_s1 <= hit;
      hit_s2 <= hit_s1;
      hit_s3 <= hit_s2;
      if (hit_rise) begin
        count <= 8'd1;
        valid <= 1'b0;
      end else if (hit_s2 && count != 8'd255) begin
        count <= count + 8'd1;
      end
      if (hit_fall) begin
        tot   <= count;
        valid <= 1'b1;
      end
    end
  end

endmodule
