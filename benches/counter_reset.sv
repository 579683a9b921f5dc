`timescale 1ns / 1ps

module counter_reset;

  // CLOCK, RESET AND TWO COUNTERS
  // One counter sees hit low, the other sees hit held high from before reset until well after
  // its release. Both start unknown.
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       hit_high = 1'b1;
  logic [7:0] tot_low, tot_high;
  logic       valid_low, valid_high;

  knit_counter quiet (.clk(clk), .rst_n(rst_n), .hit(1'b0), .tot(tot_low), .valid(valid_low));
  knit_counter busy (.clk(clk), .rst_n(rst_n), .hit(hit_high), .tot(tot_high), .valid(valid_high));

  always #5 clk = ~clk;  // rising edges at 5, 15, 25 ns

  // READING THE OUTPUTS
  localparam int WIDTH = $bits(tot_low) + $bits(valid_low);

  logic [WIDTH-1:0] read_quiet = '0;
  logic [WIDTH-1:0] read_busy = '0;
  logic [WIDTH-1:0] unknown = '0;
  logic [WIDTH-1:0] read_both;

  task automatic read_outputs();
    logic [WIDTH-1:0] quiet_word;
    logic [WIDTH-1:0] busy_word;
    quiet_word = {tot_low, valid_low};
    busy_word = {tot_high, valid_high};
    for (int i = 0; i < WIDTH; i++) begin
      read_quiet[i] = 1'b1;
      read_busy[i] = 1'b1;
      if (quiet_word[i] === 1'bx || quiet_word[i] === 1'bz) unknown[i] = 1'b1;
      if (busy_word[i] === 1'bx || busy_word[i] === 1'bz) unknown[i] = 1'b1;
    end
  endtask

  // SEQUENCE
  // Every read is at a falling clock edge or 1 ns after a reset edge, never at a rising edge.
  initial begin
    #2;
    if ({tot_low, valid_low} !== {WIDTH{1'bx}} || {tot_high, valid_high} !== {WIDTH{1'bx}})
      $fatal(1, "bench: not every output bit reads x before reset");

    // asserted before the first clock edge: the clear must not wait for one
    rst_n = 1'b0;
    #1;
    read_outputs();
    repeat (4) begin
      @(negedge clk);
      read_outputs();
    end

    #2.5;
    rst_n = 1'b1;
    #1;
    read_outputs();

    // hit held high for 30 edges after the release, then low
    repeat (30) begin
      @(negedge clk);
      read_outputs();
    end
    hit_high = 1'b0;
    repeat (20) begin
      @(negedge clk);
      read_outputs();
    end

    // a busy counter must have loaded the held hit's code
    if (valid_high !== 1'b1)
      $fatal(1, "bench: the busy counter loaded no code after its hit fell");

    // Icarus 13 counts 19 ones in $countones(a & b) for two 9-bit words of ones
    read_both = read_quiet & read_busy;
    $display("unknown_bits = %0d", $countones(unknown));
    $display("checked_bits = %0d", $countones(read_both));
    $finish;
  end

endmodule
