`timescale 1ns / 1ps

// d_cosim wrapper: one input and one output vector, so that the port order is fixed
module trim_search_cosim (
  input  logic [3:0] tester,
  output logic [4:0] chip
);

  logic [3:0] trim;
  logic       done;

  reuref_trim_search search (
    .clk   (tester[3]),
    .rst_n (tester[2]),
    .start (tester[1]),
    .above (tester[0]),
    .trim  (trim),
    .done  (done)
  );

  assign chip = {trim, done};

endmodule
