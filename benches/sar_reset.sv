// Reset test of zardi_sar: no output may be unknown once rst_n has been asserted.
`timescale 1ns/1ps
`include "benches/sar_tb.svh"

module sar_reset;

  logic       clk = 1'b1;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic       rsti, rstd, top, smp, cnv, hold, valid;
  logic [7:0] b, code;
  real        level = 77.5;

  zardi_sar dut (.*);
  sar_converter #(.IDLE_UNKNOWN(1'b1)) converter (.*);
  sar_timing_check timing (.*);

  always #5 clk = ~clk;

  int valids = 0;
  always @(posedge valid) valids++;

  // The state must be known one step after an asynchronous assertion, before any edge,
  // with the inputs shorted and the integrator and the DAC in reset.
  int unknowns = 0;
  int reset_errors = 0;
  task automatic assert_reset();
    rst_n = 1'b0;
    #0.01;
    if (^{hold, rsti, rstd, top, smp, cnv, valid, b, code} === 1'bx) begin
      unknowns++;
      $display("%0t: unknown output right after reset", $realtime);
    end else if ({hold, rsti, rstd, top, smp, cnv, valid} !== 7'b1111_000) begin
      reset_errors++;
      $display("%0t: hold..valid=%b right after reset, expected 1111000", $realtime,
               {hold, rsti, rstd, top, smp, cnv, valid});
    end
  endtask

  // SEQUENCE
  // Power up with every flop unknown and cmp unknown while cnv is low. Release once
  // while clk is high and once while it is low, reassert in mid-window and in
  // mid-conversion, and give one reset pulse shorter than half a clock.
  initial begin
    #12 assert_reset();
    #241 rst_n = 1'b1;
    #470 assert_reset();
    #164 rst_n = 1'b1;
    #415 assert_reset();
    #2   rst_n = 1'b1;
    #600;

    unknowns += timing.unknowns;
    $display("valids = %0d", valids);
    $display("state_errors = %0d", timing.mismatches + reset_errors);
    $display("unknowns = %0d", unknowns);
    if (timing.mismatches + reset_errors != 0)
      $fatal(1, "switch states or first valid out of order after reset");
    $finish;
  end

endmodule
