// Frame timing reference

`timescale 1ns / 1ps

module sequencer_model (
    input  logic        clk,
    input  logic        rst_n,
    output logic [11:0] phases,
    output int          position,
    output logic        running
);

  localparam int COUNT = 12;

  function automatic real pick(input bit opening, input real closes, input real opens);
    return opening ? opens : closes;
  endfunction

  // Frame timing table, closed from and to, in cycles
  function automatic real table_cycle(input int index, input bit opening);
    case (index)
      0: return pick(opening, 14.0, 32.0);   // int_in
      1: return pick(opening, 0.5, 13.5);    // int_park
      2: return pick(opening, 8.0, 11.0);    // int_rst
      3: return pick(opening, 11.5, 8.5);    // int_fb
      4: return pick(opening, 9.0, 10.5);    // int_gnd
      5: return pick(opening, 9.0, 12.0);    // int_ped
      6: return pick(opening, 8.0, 16.0);    // cds_az
      7: return pick(opening, 9.0, 2.0);     // cds_trk
      8: return pick(opening, 2.5, 8.5);     // cds_clamp
      9: return pick(opening, 9.0, 16.5);    // cds_shg
      10: return pick(opening, 17.0, 8.5);   // cds_shr
      default: return pick(opening, 2.5, 7.5);  // VALID
    endcase
  endfunction

  // State while RST_N is low (int_park, int_rst, int_gnd, cds_az, cds_clamp)
  localparam logic [COUNT-1:0] SAFE = 12'b0110_1010_1000;

  localparam int FRAME_HALVES = 64;
  localparam int RESUME_HALF = 17;
  localparam int SYNC_EDGES = 2;

  int  release_edges;
  logic first_half;

  function automatic logic closed_at(input int index, input int half);
    int first, last;
    first = int'(table_cycle(index, 1'b0) * 2.0) % FRAME_HALVES;
    last = int'(table_cycle(index, 1'b1) * 2.0) % FRAME_HALVES;
    if (first <= last) return half >= first && half < last;
    return half >= first || half < last;
  endfunction

  // Place int_in first, most significant
  function automatic logic [COUNT-1:0] table_state(input int half);
    logic [COUNT-1:0] state;
    for (int index = 0; index < COUNT; index++)
      state[COUNT-1-index] = closed_at(index, half);
    return state;
  endfunction

  // Hold the safe state at once
  always @(negedge rst_n) begin
    running = 1'b0;
    release_edges = 0;
  end

  // Count release edges and step the frame
  // The release is retimed by two rising edges, and the frame resumes at
  // cycle 8.5 on the falling edge after them, so the first VALID comes one
  // whole integration window later.
  always @(posedge clk) begin
    if (running) begin
      position = (position + 1) % FRAME_HALVES;
      first_half = 1'b0;
    end else if (rst_n === 1'b1 && release_edges < SYNC_EDGES) begin
      release_edges = release_edges + 1;
    end
  end

  always @(negedge clk) begin
    if (running) begin
      position = (position + 1) % FRAME_HALVES;
      first_half = 1'b0;
    end else if (rst_n === 1'b1 && release_edges == SYNC_EDGES) begin
      running = 1'b1;
      position = RESUME_HALF;
      first_half = 1'b1;
    end
  end

  // Look up the table
  // In the first half cycle after release, a switch that reset holds closed
  // and that the table closes again on the next edge (int_gnd) stays closed
  // instead of opening for half a cycle.
  always @* begin
    if (!running) begin
      phases = SAFE;
    end else begin
      phases = table_state(position);
      if (first_half) phases = phases | (SAFE & table_state((position + 1) % FRAME_HALVES));
    end
  end

  initial begin
    running = 1'b0;
    release_edges = 0;
    position = 0;
    first_half = 1'b0;
  end

endmodule
