`timescale 1ns / 1ps

// activity of the routed trim logic in one sleep state, dumped for the power report
module sleep_activity;

  logic       en = 1'b0;
  logic       clk = 1'b0;
  logic [1:0] mode = 2'b00;
  logic       cmp = 1'b0;
  wire  [4:0] trim;
  wire        half, crst, done;
  wire  [1:0] sel;
  string      state, vcd;

  lna_trim dut (
      .EN(en), .CLK(clk), .MODE(mode), .CMP(cmp),
      .TRIM(trim), .HALF(half), .SEL(sel), .CRST(crst), .DONE(done)
  );

  // CLK at 10 MHz once it is started
  logic clock_on = 1'b0;
  always #50 if (clock_on) clk = ~clk;

  // a target of 12.4 LSB, decided in the second half of each period, and CMP high once the
  // comparator is parked after DONE
  always @(negedge clk) cmp <= done | (real'(trim) > 12.4);

  initial begin
    if (!$value$plusargs("state=%s", state) || !$value$plusargs("vcd=%s", vcd)) $fatal(1, "need +state= and +vcd=");
    #200;

    if (state == "mode_sleep") begin
      mode = 2'b10;
      clock_on = 1'b1;
      #20 en = 1'b1;
      wait (done);
      @(negedge clk);
      if (trim != 5'd12) $fatal(1, "search ended on code %0d, not 12", trim);
      mode = 2'b00;
      repeat (2) @(negedge clk);
    end else if (state != "en_low") begin
      $fatal(1, "unknown state %s", state);
    end

    // twenty periods of the sleep state
    $dumpfile(vcd);
    $dumpvars(0, dut);
    #2000;
    if (state == "mode_sleep" && (sel != 2'b00 || trim != 5'd12 || !done)) $fatal(1, "code not held in sleep");
    $finish;
  end

endmodule
