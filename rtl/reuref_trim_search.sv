`timescale 1ns / 1ps

// Trim search of reuref: a 4-bit successive-approximation register, MSB first.
// A rising start sets the MSB as a trial, and each trial bit is kept unless the
// tester reports the summed tails above its threshold. The tails get SETTLE_CYCLES
// clocks after every change of trim before above is captured, and after the LSB
// done is asserted and trim holds the code until the next start. A start held high
// through reset counts as a request once reset is released.
module reuref_trim_search #(
  parameter int SETTLE_CYCLES = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       above,
  output logic [3:0] trim,
  output logic       done
);

  // The wait covers the settling time and the two synchroniser stages, so that
  // above enters the synchroniser SETTLE_CYCLES clocks after trim has moved.
  localparam int SYNC_STAGES = 2;
  localparam int WAIT_CYCLES = SETTLE_CYCLES + SYNC_STAGES;
  localparam int COUNT_BITS = $clog2(WAIT_CYCLES);
  localparam logic [COUNT_BITS-1:0] COUNT_TOP = COUNT_BITS'(WAIT_CYCLES - 1);
  localparam logic [3:0] MID_SCALE = 4'b1000;

  logic [SYNC_STAGES-1:0] start_sync;
  logic [SYNC_STAGES-1:0] above_sync;
  logic       start_last;
  logic       busy;
  logic [1:0] bit_index;
  logic [COUNT_BITS-1:0] wait_count;

  // tester inputs, asynchronous to clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
      above_sync <= '0;
      start_last <= 1'b0;
    end else begin
      start_sync <= {start_sync[SYNC_STAGES-2:0], start};
      above_sync <= {above_sync[SYNC_STAGES-2:0], above};
      start_last <= start_sync[SYNC_STAGES-1];
    end
  end

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      done       <= 1'b0;
      trim       <= MID_SCALE;
      bit_index  <= 2'd3;
      wait_count <= COUNT_TOP;
    end else if (!busy) begin
      if (start_sync[SYNC_STAGES-1] && !start_last) begin
        busy       <= 1'b1;
        done       <= 1'b0;
        trim       <= MID_SCALE;
        bit_index  <= 2'd3;
        wait_count <= COUNT_TOP;
      end
    end else if (wait_count != '0) begin
      wait_count <= wait_count - 1'b1;
    end else begin
      if (above_sync[SYNC_STAGES-1])
        trim[bit_index] <= 1'b0;

      if (bit_index == 2'd0) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        trim[bit_index - 2'd1] <= 1'b1;
        bit_index  <= bit_index - 2'd1;
        wait_count <= COUNT_TOP;
      end
    end
  end

endmodule
