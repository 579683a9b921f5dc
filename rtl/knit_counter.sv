// Saturating 8-bit Time-over-Threshold counter of the KNIT channel.

`timescale 1ns / 1ps

module knit_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    output logic [7:0] tot,
    output logic       valid
);

  // SYNCHRONISER AND EDGES
  logic hit_s1, hit_s2, hit_s3;

  wire hit_rise = hit_s2 & ~hit_s3;
  wire hit_fall = ~hit_s2 & hit_s3;

  // COUNT AND LOAD
  logic [7:0] count;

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
