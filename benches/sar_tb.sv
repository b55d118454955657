// Self-checking testbench of zardi_sar around a behavioural converter.
`timescale 1ns/1ps
`include "benches/sar_tb.svh"

module sar_tb;

  localparam int WINDOWS = 262;      // 256 codes and six levels at or beyond the ends
  localparam int AFTER_RESET = 4;    // windows converted after a reset in mid-conversion
  localparam int TOTAL = WINDOWS + 1 + AFTER_RESET;  // the reset drops one window

  logic       clk = 1'b1;
  logic       rst_n;
  logic       cmp;
  logic       rsti, rstd, top, smp, cnv, hold, valid;
  logic [7:0] b, code;
  real        level = 0.0;

  zardi_sar dut (.*);
  sar_converter converter (.*);
  sar_timing_check timing (.*);

  always #5 clk = ~clk;

  // LEVELS AND EXPECTED CODES
  // Codes are visited in a scrambled order (37 k mod 256) so that a bit left over from
  // the previous conversion shows, each at a seeded fraction of an LSB above its edge.
  real level_of [TOTAL];
  int  code_of  [TOTAL];
  int  seed = 5;

  initial begin
    for (int k = 0; k < 256; k++) begin
      level_of[k] = (37 * k) % 256 + 0.02 + 0.96 * ($urandom(seed) % 1000) / 1000.0;
      code_of[k]  = (37 * k) % 256;
    end
    level_of[256] = 0.0;    code_of[256] = 0;
    level_of[257] = -20.0;  code_of[257] = 0;
    level_of[258] = 255.98; code_of[258] = 255;
    level_of[259] = 256.0;  code_of[259] = 255;
    level_of[260] = 300.0;  code_of[260] = 255;
    level_of[261] = 1.0e3;  code_of[261] = 255;
    for (int k = WINDOWS; k < TOTAL; k++) begin
      level_of[k] = 60.5 + 40 * (k - WINDOWS);
      code_of[k]  = 60 + 40 * (k - WINDOWS);
    end
  end

  // WINDOW AND RESULT COUNTERS
  // The converter samples level when top opens; the level of the next window is set
  // 0.1 ns later.
  int window = 0;
  int result = 0;
  int cases = 0;
  int failures = 0;

  always @(level_of[window]) level = level_of[window];

  always @(negedge top)
    if (rst_n && timing.armed) begin
      #0.1;
      if (window < TOTAL - 1) window++;
    end

  always @(posedge valid) begin
    #1;
    if (result < TOTAL) begin
      if (code !== 8'(code_of[result])) begin
        failures++;
        $display("%0t: level %0.2f gave code %0d, expected %0d", $realtime,
                 level_of[result], code, code_of[result]);
      end
      cases++;
      result++;
    end
  end

  // A reset drops the window in conversion.
  always @(negedge rst_n) result = window;

  // SEQUENCE
  initial begin
    rst_n = 1'b0;
    #253 rst_n = 1'b1;                 // while clk is high: the next edge is the 55 ns fall
    wait (result == WINDOWS);
    #82 rst_n = 1'b0;                  // in mid-conversion
    #200 rst_n = 1'b1;                 // while clk is low: the next edge is the 60 ns rise
    wait (result == TOTAL);
    #300;

    if (cases != TOTAL - 1) begin
      failures++;
      $display("%0d codes checked, expected %0d", cases, TOTAL - 1);
    end
    failures += timing.mismatches + timing.unknowns;
    $display("timing_checks = %0d", timing.checks);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

  initial begin
    #40000;
    $display("sar_tb ran out of time with %0d results", result);
    $fatal(1);
  end

endmodule
