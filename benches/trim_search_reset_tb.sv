`timescale 1ns / 1ps

// Reset test of the trim search: unknown outputs and reset values
module trim_search_reset_tb;

  localparam realtime PERIOD = 100.0;
  localparam realtime LAG = 4037.0;
  localparam int SEARCH_LIMIT = 400;
  localparam logic [3:0] RESET_TRIM = 4'b1000;

  // two dies, each with the summed tails above the threshold from one code up
  localparam int FIRST_CODE = 5;
  localparam int SECOND_CODE = 10;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       above;
  logic [3:0] trim;
  logic       done;

  reuref_trim_search search (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .above (above),
    .trim  (trim),
    .done  (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // tester model, as in the search bench
  int   die_code = FIRST_CODE;
  logic [3:0] settled;
  int   trim_changes = 0;

  task automatic settle(input logic [3:0] code, input int change);
    #(LAG);
    if (change == trim_changes) settled = code;
  endtask

  always @(trim) begin
    trim_changes++;
    fork
      settle(trim, trim_changes);
    join_none
  end

  always @(settled or die_code)
    above = $isunknown(settled) ? 1'bx : int'(settled) > die_code;

  // unknown outputs at every clock edge once reset has been applied
  bit reset_applied = 1'b0;
  int unknown_outputs = 0;
  int failures = 0;
  int done_rises = 0;

  always @(clk)
    if (reset_applied) begin
      if ($isunknown(trim)) begin
        unknown_outputs++;
        $display("UNKNOWN trim %b at %0t", trim, $time);
      end
      if ($isunknown(done)) begin
        unknown_outputs++;
        $display("UNKNOWN done %b at %0t", done, $time);
      end
    end

  always @(posedge done) done_rises++;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0t", what, $time);
  endtask

  task automatic check_reset_values(input string when);
    if (trim !== RESET_TRIM) fail($sformatf("%s: trim %b, reset value %b", when, trim, RESET_TRIM));
    if (done !== 1'b0) fail($sformatf("%s: done %b, reset value 0", when, done));
  endtask

  task automatic assert_reset(input string when);
    rst_n = 1'b0;
    reset_applied = 1'b1;
    #1 check_reset_values($sformatf("%s, reset asserted", when));
    repeat (4) @(posedge clk);
    check_reset_values($sformatf("%s, reset held", when));
    #37 rst_n = 1'b1;
  endtask

  task automatic finish_search(input string when, input int code);
    int clocks = 0;
    while (!(done === 1'b1 && done_rises > 0) && clocks < SEARCH_LIMIT) begin
      @(posedge clk);
      clocks++;
    end
    if (done !== 1'b1) fail($sformatf("%s: no done within %0d clocks", when, SEARCH_LIMIT));
    else if (trim !== 4'(code)) fail($sformatf("%s: code %0d, expected %0d", when, trim, code));
    repeat (10) @(posedge clk);
    if (done_rises != 1) fail($sformatf("%s: done rose %0d times", when, done_rises));
  endtask

  task automatic pulse_start();
    done_rises = 0;
    #23 start = 1'b1;
    repeat (4) @(posedge clk);
    #41 start = 1'b0;
  endtask

  initial begin
    // power-up: tester pins undriven, then reset from a falling edge
    rst_n = 1'bx;
    start = 1'bx;
    #3 assert_reset("power-up");

    // start held through reset counts as a request once reset is released
    #11 start = 1'b1;
    rst_n = 1'b0;
    done_rises = 0;
    repeat (6) @(posedge clk);
    check_reset_values("start held during reset");
    #29 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #13 start = 1'b0;
    finish_search("start held through reset", FIRST_CODE);

    // reset in mid-search, during the third bit
    pulse_start();
    repeat (150) @(posedge clk);
    #19 assert_reset("mid-search");
    repeat (200) @(posedge clk);
    check_reset_values("no start after mid-search reset");

    // search after reset, on another die
    die_code = SECOND_CODE;
    pulse_start();
    finish_search("search after reset", SECOND_CODE);

    // reset with done asserted
    #31 assert_reset("after done");
    repeat (5) @(posedge clk);
    check_reset_values("after done, released");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $display("end of reset test");
    $finish;
  end

endmodule
