`timescale 1ns / 1ps

module lna_trim (
    input  logic       EN,
    input  logic       CLK,
    input  logic [1:0] MODE,
    input  logic       CMP,
    output logic [4:0] TRIM,
    output logic       HALF,
    output logic [1:0] SEL,
    output logic       CRST,
    output logic       DONE
);

  localparam logic [1:0] NOMINAL = 2'b10;

  logic [1:0] settle;
  logic [4:0] trial;
  logic [4:0] code;
  logic       done;
  logic       search_clock;

  // the search's clock stops after DONE, so that a sleeping IP with EN high and CLK running
  // clocks no flip-flop (the code is held until EN falls, which clears it without a clock)
  lna_clock_gate search_gate (.CLK(CLK), .GATE(!done), .GCLK(search_clock));

  // four periods of settling from the release of EN, then one bit a period from the MSB
  always_ff @(posedge search_clock or negedge EN) begin
    if (!EN) begin
      settle <= '0;
      trial  <= '0;
      code   <= '0;
      done   <= 1'b0;
    end else if (!done) begin
      if (trial == '0) begin
        settle <= settle + 2'd1;
        if (settle == 2'd3) begin
          trial <= 5'b10000;
          code  <= 5'b10000;
        end
      end else begin
        // CMP high: the replica carries more than the reference asks for, so the trial bit goes
        code  <= (code & ~(trial & {5{CMP}})) | (trial >> 1);
        trial <= trial >> 1;
        done  <= trial[0];
      end
    end
  end

  // CRST holds the comparator's node at its trip point for the first half of every decision period, and
  // parks it there while the bias settles and after DONE, which also holds the gain stage off with CMP high
  assign CRST = EN & (done | (trial == '0) | CLK);

  // the half-LSB cell stays off during the search, so the search ends on the code just below the target
  assign HALF = done;
  assign TRIM = code;
  assign DONE = done;
  assign SEL  = !EN ? 2'b00 : done ? MODE : NOMINAL;

endmodule

module lna_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
  // the kit cell's latch, open while CLK is low
  logic open;
  always_latch if (!CLK) open <= GATE;
  assign GCLK = CLK & open;
`endif

endmodule
