`timescale 1ns / 1ps

// Trim search against a tester model, for every die of a trim table (+table=PATH)
module trim_search_tb;

  localparam realtime PERIOD = 100.0;
  localparam int SETTLE_CYCLES = 64;
  localparam int SEARCH_LIMIT = 400;
  localparam int HOLD_CYCLES = 20;

  // Each die is searched twice: with the tails settled after 40 clocks, and after
  // 63 clocks and a fraction, just inside the settling time that the logic allows.
  localparam int SHORT_LAG = 40;
  localparam int LONG_LAG = 63;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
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

  // tester model
  longint  threshold;
  longint  sums [16];
  realtime lag = 4000.0;
  logic [3:0] settled;
  event    die_loaded;

  // The tails reach a new code only once trim has stayed there for the lag, so
  // above compares the previous code's sum until then and moves between clock edges.
  int trim_changes = 0;

  task automatic settle(input logic [3:0] code, input int change);
    #(lag);
    if (change == trim_changes) settled = code;
  endtask

  always @(trim) begin
    trim_changes++;
    fork
      settle(trim, trim_changes);
    join_none
  end

  always @(settled or die_loaded)
    above = $isunknown(settled) ? 1'bx : sums[settled] > threshold;

  // unknown outputs and done edges
  bit reset_applied = 1'b0;
  int unknown_outputs = 0;
  int done_rises = 0;

  always @(clk)
    if (reset_applied) begin
      if ($isunknown(trim)) unknown_outputs++;
      if ($isunknown(done)) unknown_outputs++;
    end

  always @(posedge done) done_rises++;

  // table reading
  int    table_file;
  string table_path;
  string line;

  function automatic bit at_end();
    int character;
    forever begin
      character = $fgetc(table_file);
      if (character == -1)
        return 1'b1;
      if (character == "#")
        void'($fgets(line, table_file));
      else if (character != " " && character != "\t" && character != "\n" && character != "\r") begin
        void'($ungetc(character, table_file));
        return 1'b0;
      end
    end
  endfunction

  task automatic table_error(input string what);
    $display("ERROR %s: %s", table_path, what);
    $finish;
  endtask

  // one search
  int searches = 0;
  int failures = 0;

  function automatic string joined(input string reason, input string text);
    if (reason.len() == 0)
      joined = text;
    else
      joined = $sformatf("%s, %s", reason, text);
  endfunction

  task automatic search_die(input string label, input int code, input int lag_cycles);
    int clocks;
    logic [3:0] found;
    bit failed;
    string reason;

    lag = lag_cycles * PERIOD + 1 + (searches * 37) % 97;
    done_rises = 0;
    failed = 1'b0;
    reason = "";

    #(13 + (searches * 29) % 83);
    start = 1'b1;
    clocks = 0;
    repeat (4) @(posedge clk);
    #(7 + (searches * 17) % 71);
    start = 1'b0;

    while (!(done === 1'b1 && done_rises > 0) && clocks < SEARCH_LIMIT) begin
      @(posedge clk);
      clocks++;
    end

    if (done !== 1'b1 || done_rises == 0) begin
      failed = 1'b1;
      reason = joined(reason, $sformatf("no done within %0d clocks", SEARCH_LIMIT));
    end else begin
      if (clocks < 4 * SETTLE_CYCLES) begin
        failed = 1'b1;
        reason = joined(reason, $sformatf("done after %0d clocks, under 4 x %0d", clocks, SETTLE_CYCLES));
      end
      if (trim !== 4'(code)) begin
        failed = 1'b1;
        reason = joined(reason, $sformatf("code %0d, expected %0d", trim, code));
      end
      found = trim;
      repeat (HOLD_CYCLES) begin
        @(posedge clk);
        if (trim !== found || done !== 1'b1) begin
          failed = 1'b1;
          reason = joined(reason, $sformatf("trim %b done %b while held", trim, done));
          break;
        end
      end
      if (done_rises != 1) begin
        failed = 1'b1;
        reason = joined(reason, $sformatf("done rose %0d times", done_rises));
      end
    end

    searches++;
    if (failed) begin
      failures++;
      $display("FAIL %s lag %0d clocks: %s", label, lag_cycles, reason);
    end
  endtask

  // dies
  int    dies = 0;
  string label;
  int    code;
  longint value;

  initial begin
    if (!$value$plusargs("table=%s", table_path)) begin
      $display("ERROR no +table=PATH");
      $finish;
    end
    table_file = $fopen(table_path, "r");
    if (table_file == 0) table_error("cannot open");
    if (at_end() || $fscanf(table_file, "threshold_pA %d", threshold) != 1)
      table_error("no threshold_pA line");

    #3 rst_n = 1'b0;
    reset_applied = 1'b1;
    repeat (3) @(posedge clk);
    #31 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    while (!at_end()) begin
      if ($fscanf(table_file, "%s %d", label, code) != 2 || code < 0 || code > 15)
        table_error($sformatf("bad label or code after die %0d", dies));
      for (int index = 0; index < 16; index++) begin
        if ($fscanf(table_file, "%d", value) != 1)
          table_error($sformatf("die %s has no sum at code %0d", label, index));
        sums[index] = value;
      end
      -> die_loaded;

      search_die(label, code, SHORT_LAG);
      search_die(label, code, LONG_LAG);
      dies++;
    end

    $display("dies = %0d", dies);
    $display("searches = %0d", searches);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of trim search bench");
    $finish;
  end

endmodule
