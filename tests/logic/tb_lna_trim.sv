`timescale 1ns / 1ps

module tb_lna_trim;

  logic       en;
  logic       clk = 1'b0;
  logic [1:0] mode = 2'b10;
  logic       cmp;
  logic [4:0] trim;
  logic       half;
  logic [1:0] sel;
  logic       crst;
  logic       done;

  int failures = 0;
  int unknown_outputs = 0;
  real target;
  int search_edges = 0;

  lna_trim dut (
      .EN(en), .CLK(clk), .MODE(mode), .CMP(cmp),
      .TRIM(trim), .HALF(half), .SEL(sel), .CRST(crst), .DONE(done)
  );

  always #50 clk = ~clk;
  always @(posedge dut.search_clock) search_edges++;

  // analog loop: current in LSB against the target, the comparator deciding after the reset phase
  assign cmp = (real'(trim) + (half ? 0.5 : 0.0)) > target;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s (trim %0d half %0b sel %b done %0b)", $time, what, trim, half, sel, done);
    end
  endtask

  task automatic count_unknown(input string when);
    if (^{trim, half, sel, crst, done} === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN at %t %s: trim %b half %b sel %b crst %b done %b", $time, when, trim, half, sel, crst, done);
    end
  endtask

  task automatic calibrate(input real wanted, input logic [1:0] run_mode);
    int expected;
    target = wanted;
    mode = run_mode;
    @(negedge clk) en = 1'b0;
    #10 count_unknown("with EN low");
    check(sel == 2'b00 && !done && trim == 0 && !half && !crst, "EN low clears and sleeps");
    @(negedge clk) en = 1'b1;
    repeat (3) begin
      @(negedge clk);
      check(sel == 2'b10 && !done && !half, "nominal mode forced while settling");
      check(crst, "comparator parked while settling");
    end
    repeat (6) begin
      @(negedge clk);
      #1 check(!crst || done, "CRST low in the second half of a decision period");
    end
    expected = wanted < 0.0 ? 0 : wanted >= 31.0 ? 31 : $floor(wanted);
    check(done, "DONE after four settling periods and five decisions");
    check(trim == expected, $sformatf("code %0d for target %.2f, expected %0d", trim, wanted, expected));
    check(half, "half-LSB cell on after DONE");
    check(sel == run_mode, "SEL follows MODE after DONE");
    check(crst, "comparator parked after DONE");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    en = 1'b0;
    target = 0.0;
    #1 count_unknown("at start, EN low");

    // rounding by the half-LSB cell, over the whole range
    for (int step = 0; step <= 64; step++) begin
      calibrate(-0.3 + step * 0.4999, 2'b10);
      check($abs(real'(trim) + 0.5 - target) <= 0.5 || target < 0.0 || target > 31.0, "final current within half an LSB");
    end

    // code held through sleep and mode changes, then cleared by EN
    calibrate(12.4, 2'b01);
    mode = 2'b00;
    search_edges = 0;
    repeat (8) @(negedge clk);
    check(sel == 2'b00 && trim == 12 && done, "sleep keeps the code");
    check(search_edges == 0, $sformatf("search clock stopped after DONE (%0d edges)", search_edges));
    mode = 2'b11;
    @(negedge clk);
    check(sel == 2'b11 && trim == 12 && half, "leaving sleep keeps the code");
    en = 1'b0;
    #1 count_unknown("after EN falls");
    check(trim == 0 && !done && sel == 2'b00, "EN low clears the code at once");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
