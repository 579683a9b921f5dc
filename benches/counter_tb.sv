`timescale 1ns / 1ps

module counter_tb;

  // CLOCK AND COUNTER
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       hit = 1'b0;
  logic [7:0] tot;
  logic       valid;

  knit_counter dut (.clk(clk), .rst_n(rst_n), .hit(hit), .tot(tot), .valid(valid));

  always #5 clk = ~clk;  // rising edges at 5, 15, 25 ns

  // REFERENCE MODEL
  // A hit's code is the number of rising edges that sample it high, up to 255. It is loaded with
  // valid at the third rising edge after hit falls, and valid drops at the third rising edge after
  // the next hit rises (its first counted edge). Reset forgets everything seen before it.
  localparam int FULL_SCALE = 255;

  logic       last_sample = 1'b0;
  int         run_length = 0;
  longint     edge_number = 0;
  longint     last_load_edge = -10;
  longint     load_edge[$];
  int         load_code[$];
  longint     drop_edge[$];
  logic [7:0] expected_tot = 8'd0;
  logic       expected_valid = 1'b0;

  // cases the bench must reach
  int codes_loaded = 0;
  bit seen_single = 0;
  bit seen_full_scale = 0;
  bit seen_saturated = 0;
  bit seen_one_cycle_valid = 0;
  bit seen_reset_in_hit = 0;
  bit seen_short_unseen = 0;
  bit seen_short_counted = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      if (last_sample || hit) seen_reset_in_hit = 1;
      last_sample = 1'b0;
      run_length = 0;
      load_edge.delete();
      load_code.delete();
      drop_edge.delete();
      expected_tot = 8'd0;
      expected_valid = 1'b0;
    end else begin
      edge_number++;

      if (drop_edge.size() > 0 && drop_edge[0] == edge_number) begin
        void'(drop_edge.pop_front());
        expected_valid = 1'b0;
        if (last_load_edge == edge_number - 1) seen_one_cycle_valid = 1;
      end
      if (load_edge.size() > 0 && load_edge[0] == edge_number) begin
        void'(load_edge.pop_front());
        expected_tot = load_code.pop_front();
        expected_valid = 1'b1;
        last_load_edge = edge_number;
      end

      if (hit && !last_sample) begin
        run_length = 1;
        drop_edge.push_back(edge_number + 2);
      end else if (hit) begin
        run_length++;
      end else if (last_sample) begin
        load_edge.push_back(edge_number + 2);
        load_code.push_back(run_length > FULL_SCALE ? FULL_SCALE : run_length);
        codes_loaded++;
        if (run_length == 1) seen_single = 1;
        if (run_length == FULL_SCALE) seen_full_scale = 1;
        if (run_length > FULL_SCALE) seen_saturated = 1;
      end
      last_sample = hit;
    end
  end

  // COMPARISON ON THE FALLING EDGE
  // Outputs change only on rising edges, so the falling edge never races valid or tot.
  localparam int PRINTED_MISMATCHES = 20;

  bit comparing = 0;
  int checks = 0;
  int failures = 0;

  always @(negedge clk) begin
    if (comparing) begin
      checks++;
      if (tot !== expected_tot || valid !== expected_valid) begin
        failures++;
        if (failures <= PRINTED_MISMATCHES)
          $display("mismatch at %0.3f ns: tot %0d valid %b, expected tot %0d valid %b",
                   $realtime, tot, valid, expected_tot, expected_valid);
        else if (failures == PRINTED_MISMATCHES + 1)
          $display("further mismatches are counted and not printed");
      end
    end
  end

  // STIMULUS HELPERS
  // Every hit and reset edge lies 1 to 9 ns after a rising edge, so no edge meets a sampling
  // instant and the reference model's answer is exact.
  integer seed = 1;
  real    phase = 0.0;  // ns since the last rising edge
  realtime rise_time = 0.0;

  function automatic int draw(input int low, input int high);
    draw = low + $unsigned($random(seed)) % (high - low + 1);
  endfunction

  function automatic real offset_between(input real low, input real high);
    offset_between = low + draw(0, $rtoi((high - low) * 1000.0)) / 1000.0;
  endfunction

  // wait for `edges` rising edges, then until `offset` ns after the last one
  task automatic hold(input int edges, input real offset);
    if (edges > 0) begin
      repeat (edges) @(posedge clk);
      phase = 0.0;
    end
    if (offset < 1.0 || offset > 9.0 || offset <= phase)
      $fatal(1, "bench: offset %0.3f ns after phase %0.3f ns", offset, phase);
    #(offset - phase);
    phase = offset;
  endtask

  task automatic rise();
    hit = 1'b1;
    rise_time = $realtime;
  endtask

  task automatic fall(input int samples);
    hit = 1'b0;
    if ($realtime - rise_time < 10.0 && samples == 0) seen_short_unseen = 1;
    if ($realtime - rise_time < 10.0 && samples == 1) seen_short_counted = 1;
  endtask

  // a hit seen by `samples` edges, after at least four low samples
  task automatic pulse(input int samples, input real rise_offset, input real fall_offset);
    hold(4, rise_offset);
    rise();
    hold(samples, fall_offset);
    fall(samples);
  endtask

  // known answer for the model: called just after hit falls
  task automatic expect_code(input int samples, input logic [7:0] tot_before,
                             input logic valid_before);
    logic [7:0] code;
    code = samples > FULL_SCALE ? FULL_SCALE : samples;
    repeat (2) @(posedge clk);
    @(negedge clk);
    if (samples > 0 && expected_valid !== 1'b0)
      $fatal(1, "reference model: valid high 2 edges after a %0d-edge hit fell", samples);
    @(posedge clk);
    @(negedge clk);
    phase = 5.0;
    if (samples == 0 && (expected_tot !== tot_before || expected_valid !== valid_before))
      $fatal(1, "reference model: a hit seen by no edge changed the outputs");
    if (samples > 0 && (expected_tot !== code || expected_valid !== 1'b1))
      $fatal(1, "reference model: code %0d for a %0d-edge hit, 3 edges after it fell",
             expected_tot, samples);
  endtask

  task automatic known_pulse(input int samples, input real rise_offset, input real fall_offset);
    logic [7:0] tot_before;
    logic       valid_before;
    tot_before = expected_tot;
    valid_before = expected_valid;
    pulse(samples, rise_offset, fall_offset);
    expect_code(samples, tot_before, valid_before);
  endtask

  task automatic expect_cleared();
    if (expected_tot !== 8'd0 || expected_valid !== 1'b0)
      $fatal(1, "reference model: tot %0d valid %b after reset", expected_tot, expected_valid);
  endtask

  // RANDOM HITS
  // `samples` edges see the hit; `gap` edges then see it low. A zero is a hit or a low glitch
  // that falls between two edges.
  task automatic random_hits(input int count);
    int samples;
    int gap;
    for (int i = 0; i < count; i++) begin
      samples = draw(0, 9) == 0 ? draw(200, 320) : draw(0, 40);
      gap = draw(0, 6);
      if (samples == 0 && phase > 8.9) samples = 1;
      rise();
      hold(samples, samples == 0 ? offset_between(phase + 0.1, 9.0) : offset_between(1.0, 9.0));
      fall(samples);
      if (gap == 0 && phase > 8.9) gap = 1;
      hold(gap, gap == 0 ? offset_between(phase + 0.1, 9.0) : offset_between(1.0, 9.0));
    end
    hold(6, 5.0);
  endtask

  // SEQUENCE
  initial begin
    @(posedge clk);
    hold(0, 2.0);
    rst_n = 1'b0;
    comparing = 1;
    hold(3, 6.0);
    rst_n = 1'b1;

    // known codes, and hits shorter than a clock period
    known_pulse(1, 3.0, 7.0);
    known_pulse(2, 8.5, 1.5);
    known_pulse(3, 1.0, 9.0);
    known_pulse(10, 4.0, 4.0);
    known_pulse(0, 2.0, 7.0);
    known_pulse(0, 1.0, 1.5);
    known_pulse(1, 8.0, 2.0);
    known_pulse(1, 9.0, 1.0);

    // back to back: one low sample between two hits, then a low glitch that no edge sees
    hold(4, 2.0);
    rise();
    hold(6, 3.0);
    fall(6);
    hold(1, 4.0);
    rise();
    hold(8, 6.0);
    fall(8);
    hold(0, 8.0);
    rise();
    hold(5, 2.0);
    fall(5);
    hold(6, 5.0);

    // saturation
    known_pulse(254, 2.0, 8.0);
    known_pulse(255, 5.0, 5.0);
    known_pulse(256, 7.0, 3.0);
    known_pulse(257, 3.0, 6.0);
    known_pulse(300, 6.0, 2.0);
    known_pulse(700, 4.0, 7.0);

    // reset in a hit, released while hit stays high: the code counts from the release
    hold(4, 3.0);
    rise();
    hold(20, 4.0);
    rst_n = 1'b0;
    hold(2, 6.0);
    expect_cleared();
    rst_n = 1'b1;
    hold(15, 7.0);
    fall(15);
    expect_code(15, 8'd0, 1'b0);

    // reset in a saturated hit, released after hit falls
    hold(4, 2.0);
    rise();
    hold(300, 2.0);
    rst_n = 1'b0;
    hold(1, 8.0);
    fall(301);
    hold(2, 3.0);
    rst_n = 1'b1;
    hold(5, 5.0);
    expect_cleared();

    // reset between a hit's fall and its load
    hold(4, 2.0);
    rise();
    hold(30, 2.0);
    fall(30);
    hold(1, 4.0);
    rst_n = 1'b0;
    hold(2, 6.0);
    rst_n = 1'b1;
    hold(5, 5.0);
    expect_cleared();

    random_hits(400);

    if (codes_loaded < 300 || !seen_single || !seen_full_scale || !seen_saturated
        || !seen_one_cycle_valid || !seen_reset_in_hit || !seen_short_unseen
        || !seen_short_counted)
      $fatal(1, "bench: a case was not reached (codes %0d, single %0b, 255 %0b, saturated %0b, one-cycle valid %0b, reset in hit %0b, short unseen %0b, short counted %0b)",
             codes_loaded, seen_single, seen_full_scale, seen_saturated, seen_one_cycle_valid,
             seen_reset_in_hit, seen_short_unseen, seen_short_counted);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
