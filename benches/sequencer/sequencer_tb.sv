// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

  import sequencer_names::*;

  localparam real PERIOD = 62.5;
  localparam int COUNT = 12;
  localparam int FRAME_HALVES = 64;
  localparam int REPORT_LIMIT = 20;
  localparam int VALID = 0;
  localparam int TRACK = 4;
  localparam int AUTO_ZERO = 5;
  localparam int INPUT = 11;
  localparam int PAIRS = 4;

  logic clk = 1'b0;
  logic rst_n;
  logic [COUNT-1:0] observed;
  logic [COUNT-1:0] expected;
  logic [COUNT-1:0] previous;
  logic [COUNT-1:0] seen_high = '0;
  logic [COUNT-1:0] seen_low = '0;
  int position;
  logic running;

  int failures = 0;
  int checks = 0;
  int valid_pulses = 0;
  logic have_previous = 1'b0;
  logic asserted = 1'b0;
  bit [1:0] assert_levels = '0;
  bit [1:0] release_levels = '0;
  bit sample1_seen, window_seen, sample2_seen;

  sequencer dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .int_in   (observed[11]),
      .int_park (observed[10]),
      .int_rst  (observed[9]),
      .int_fb   (observed[8]),
      .int_gnd  (observed[7]),
      .int_ped  (observed[6]),
      .cds_az   (observed[5]),
      .cds_trk  (observed[4]),
      .cds_clamp(observed[3]),
      .cds_shg  (observed[2]),
      .cds_shr  (observed[1]),
      .valid    (observed[0])
  );

  sequencer_model model (
      .clk     (clk),
      .rst_n   (rst_n),
      .phases  (expected),
      .position(position),
      .running (running)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // Break-before-make pairs on IN, L, A and P
  function automatic int first(input int pair);
    case (pair)
      0: return 11;  // int_in
      1: return 8;   // int_fb
      2: return 4;   // cds_trk
      default: return 2;  // cds_shg
    endcase
  endfunction

  function automatic int second(input int pair);
    case (pair)
      0: return 10;  // int_park
      1: return 7;   // int_gnd
      2: return 3;   // cds_clamp
      default: return 1;  // cds_shr
    endcase
  endfunction

  function automatic string moment();
    if (running) return $sformatf("%0.3f ns, cycle %0.1f", $realtime, position / 2.0);
    return $sformatf("%0.3f ns, in reset", $realtime);
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL %s: %s", moment(), message);
  endtask

  function automatic logic rising(input int bit_index);
    return previous[bit_index] === 1'b0 && observed[bit_index] === 1'b1;
  endfunction

  function automatic logic falling(input int bit_index);
    return previous[bit_index] === 1'b1 && observed[bit_index] === 1'b0;
  endfunction

  // Compare with the model and check the pairs
  task automatic check();
    checks++;
    seen_high |= observed;
    seen_low |= ~observed;

    for (int index = 0; index < COUNT; index++)
      if (observed[index] !== expected[index])
        fail($sformatf("%s is %b, model %b", phase_name(index), observed[index], expected[index]));

    for (int pair = 0; pair < PAIRS; pair++) begin
      if (observed[first(pair)] !== 1'b0 && observed[second(pair)] !== 1'b0)
        fail($sformatf("%s and %s closed together", phase_name(first(pair)), phase_name(second(pair))));

      // A partner that closes on the edge where the other opens has no gap.
      // Reset may swap a pair at once, so its assertion is left out.
      if (have_previous && !asserted &&
          ((previous[first(pair)] === 1'b1 && observed[second(pair)] === 1'b1) ||
           (previous[second(pair)] === 1'b1 && observed[first(pair)] === 1'b1)))
        fail($sformatf("%s and %s switch with no gap", phase_name(first(pair)), phase_name(second(pair))));
    end

    if (have_previous) begin
      if (previous[VALID] === 1'b1 && observed[VALID] === 1'b1 &&
          previous[COUNT-1:1] !== observed[COUNT-1:1])
        fail("a phase moved while VALID was high");

      // Follow the frame from its release to the first VALID
      if (falling(AUTO_ZERO)) sample1_seen = 1'b1;
      if (falling(INPUT) && sample1_seen) window_seen = 1'b1;
      if (falling(TRACK) && window_seen) sample2_seen = 1'b1;
      if (rising(VALID)) begin
        valid_pulses++;
        if (!sample2_seen) fail("VALID rose before a whole frame had been integrated");
      end
    end

    previous = observed;
    have_previous = 1'b1;
    asserted = 1'b0;
  endtask

  // Check after every edge and in the middle of every half cycle
  always @(clk) begin
    #0.001;
    check();
    #(PERIOD / 4.0 - 0.001);
    check();
  end

  always @(rst_n) begin
    if (rst_n === 1'b0) begin
      asserted = 1'b1;
      sample1_seen = 1'b0;
      window_seen = 1'b0;
      sample2_seen = 1'b0;
    end
    #0.001;
    check();
  end

  // Wait for a half cycle of the frame
  task automatic wait_half(input int half);
    int steps;
    steps = 0;
    do begin
      @(clk);
      #0.002;
      steps++;
      if (steps > 3 * FRAME_HALVES) $fatal(1, "the frame never reached half cycle %0d", half);
    end while (!(running && position == half));
  endtask

  task automatic run_frames(input int frames);
    $display("sequencer_bench: %0d frames from %s", frames, moment());
    repeat (frames * FRAME_HALVES) @(clk);
  endtask

  // Assert RST_N inside a half cycle and release it later
  task automatic pulse_reset(input int half, input real offset, input real width);
    wait_half(half);
    #(offset - 0.002);
    $display("sequencer_bench: RST_N low at %s, CLK %b", moment(), clk);
    assert_levels[clk] = 1'b1;
    rst_n = 1'b0;
    #(width);
    $display("sequencer_bench: RST_N high at %0.3f ns, CLK %b", $realtime, clk);
    release_levels[clk] = 1'b1;
    rst_n = 1'b1;
  endtask

  // Stimulus
  initial begin
    #1;
    rst_n = 1'b0;
    #(3 * PERIOD + 40.0);
    $display("sequencer_bench: RST_N high at %0.3f ns, CLK %b", $realtime, clk);
    release_levels[clk] = 1'b1;
    rst_n = 1'b1;
    run_frames(3);

    // Mid-frame resets at both clock levels
    pulse_reset(41, 7.0, 100.0);
    run_frames(2);
    pulse_reset(10, 20.0, 300.0);
    run_frames(2);
    pulse_reset(33, 3.0, 40.0);
    run_frames(1);
    pulse_reset(60, 10.0, 50.0);
    run_frames(1);

    // Short pulse inside VALID
    pulse_reset(6, 25.0, 3.0);
    run_frames(1);

    // Release just before and just after a rising edge
    pulse_reset(20, 5.0, 2.0 * PERIOD - 6.0);
    run_frames(1);
    pulse_reset(47, 4.0, PERIOD * 1.5 - 3.0);
    run_frames(3);

    // Refuse a run that missed part of its stimulus
    if (assert_levels != 2'b11 || release_levels != 2'b11)
      $fatal(1, "RST_N was not asserted and released at both CLK levels");
    if (seen_high !== '1 || seen_low !== '1)
      $fatal(1, "some outputs never toggled (high %b, low %b)", seen_high, seen_low);
    if (valid_pulses < 10) $fatal(1, "only %0d VALID pulses", valid_pulses);

    $display("sequencer_bench: %0d checks, %0d VALID pulses", checks, valid_pulses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
