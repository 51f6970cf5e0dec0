// Trim search reset test
`timescale 1ns / 1ps

module sar_reset;

  localparam realtime PERIOD = 20000.0;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       load;
  logic [5:0] stored;
  logic       cmp;
  wire  [4:0] trim;
  wire        th;
  wire        cmp_clk;
  wire        done;

  trim_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .load(load),
      .stored(stored),
      .cmp(cmp),
      .trim(trim),
      .th(th),
      .cmp_clk(cmp_clk),
      .done(done)
  );

  // bits of trim, th, cmp_clk and done seen X or Z at any check
  logic [7:0] seen_unknown = '0;
  int checks = 0;

  task automatic check_outputs(string phase);
    logic [7:0] outputs;
    logic [7:0] unknown_now;
    outputs = {trim, th, cmp_clk, done};
    foreach (outputs[i]) unknown_now[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
    seen_unknown = seen_unknown | unknown_now;
    checks++;
    if (unknown_now != 0)
      $display("%0.1f us, %s: trim %b th %b cmp_clk %b done %b", $realtime / 1000.0, phase, trim, th, cmp_clk, done);
  endtask

  task automatic clock_cycles(int cycles, string phase);
    repeat (cycles) begin
      #(PERIOD / 4) clk = 1'b1;
      #1 check_outputs(phase);
      #(PERIOD / 4) check_outputs(phase);
      #(PERIOD / 4) clk = 1'b0;
      #1 check_outputs(phase);
      #(PERIOD / 4) check_outputs(phase);
    end
  endtask

  initial begin
    // power up with every input unknown
    {clk, rst_n, start, load, stored, cmp} = 'x;
    #(PERIOD);
    rst_n = 1'b0;
    #1 check_outputs("reset asserted");

    // clock under reset, inputs unknown
    clk = 1'b0;
    clock_cycles(4, "reset, inputs unknown");
    $display("reset with unknown inputs: %0d checks", checks);

    // define the inputs under reset
    {start, load, stored, cmp} = '0;
    clock_cycles(2, "reset, inputs defined");

    // release between edges, then search
    #(PERIOD / 8) rst_n = 1'b1;
    #1 check_outputs("reset released");
    clock_cycles(4, "after release");
    $display("trim %b th %b after release", trim, th);
    start = 1'b1;
    clock_cycles(1, "start");
    start = 1'b0;
    clock_cycles(20, "search");
    $display("after release: %0d checks in all, done %b", checks, done);

    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
