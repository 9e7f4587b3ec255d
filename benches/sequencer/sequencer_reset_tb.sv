// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

  import sequencer_names::*;

  localparam real PERIOD = 62.5;
  localparam int COUNT = 12;

  // RST_N starts unknown, as it does at power-up
  logic clk = 1'b0;
  logic rst_n;
  logic [COUNT-1:0] outputs;
  logic [COUNT-1:0] unknown = '0;
  int samples = 0;

  sequencer dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .int_in   (outputs[11]),
      .int_park (outputs[10]),
      .int_rst  (outputs[9]),
      .int_fb   (outputs[8]),
      .int_gnd  (outputs[7]),
      .int_ped  (outputs[6]),
      .cds_az   (outputs[5]),
      .cds_trk  (outputs[4]),
      .cds_clamp(outputs[3]),
      .cds_shg  (outputs[2]),
      .cds_shr  (outputs[1]),
      .valid    (outputs[0])
  );

  task automatic sample(input string when);
    samples++;
    for (int index = 0; index < COUNT; index++)
      if ($isunknown(outputs[index]) && !unknown[index]) begin
        $display("sequencer_reset: %s is %b %s", phase_name(index), outputs[index], when);
        unknown[index] = 1'b1;
      end
  endtask

  initial begin
    // Assert RST_N with CLK stopped
    #5;
    rst_n = 1'b0;
    #5;
    sample("with CLK stopped");
    $display("sequencer_reset: RST_N low with CLK stopped, %0d unknown", $countones(unknown));

    // Run the clock with RST_N held low
    repeat (16) begin
      #(PERIOD / 2.0);
      clk = ~clk;
      #1;
      sample($sformatf("at %0.1f ns with CLK running", $realtime));
    end
    $display("sequencer_reset: 8 cycles with RST_N low, %0d samples", samples);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
