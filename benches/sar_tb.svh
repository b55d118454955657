// Reference timing of zardi_sar's outputs, checked in every half clock cycle.

module sar_timing_check (
  input logic       clk,
  input logic       rst_n,
  input logic       rsti,
  input logic       rstd,
  input logic       top,
  input logic       smp,
  input logic       cnv,
  input logic       hold,
  input logic [7:0] b,
  input logic [7:0] code,
  input logic       valid
);

  int  mismatches = 0;
  int  unknowns = 0;
  int  checks = 0;
  bit  seen_reset = 0;   // outputs are judged only once reset has been asserted
  bit  armed = 0;        // origin known since the last reset release
  real origin = 0.0;     // start of the first whole bit period after release

  // ORIGIN FROM THE RESET RELEASE
  // The first edge after release is the falling edge at 55 ns or the rising edge at
  // 60 ns of the partial period, so the first whole window starts 45 or 40 ns later.
  always @(negedge rst_n) begin
    seen_reset = 1;
    armed = 0;
  end

  always @(posedge clk)
    if (seen_reset && rst_n && !armed) begin
      origin = $realtime + 40.0;
      armed = 1;
    end

  always @(negedge clk)
    if (seen_reset && rst_n && !armed) begin
      origin = $realtime + 45.0;
      armed = 1;
    end

  function automatic int period_of(real t);
    return $rtoi((t - origin + 100.0) / 100.0) - 1;
  endfunction

  function automatic real phase_of(real t);
    return t - origin - 100.0 * period_of(t);
  endfunction

  // EXPECTED LEVELS
  // {hold, rsti, rstd, top, smp, cnv, valid} at t ns into bit period n. Period -1 is the
  // partial one after release, in which the DAC stays in reset up to its usual opening
  // in period 0, and the inputs and the integrator are released at the start of period 0.
  // The first conversion runs from 55 ns of period 0.
  function automatic logic [6:0] expected(int n, real t);
    logic held;
    logic converting;
    logic finishing;
    held       = n < 0 || (n == 0 && t < 35.0);
    converting = (n >= 0 && t >= 55.0) || (n >= 1 && t < 35.0);
    finishing  = n >= 1 && t >= 35.0 && t < 45.0;
    return {n < 0 || t >= 50.0, n < 0 || t >= 55.0, held || (t >= 35.0 && t < 40.0),
            held || (t >= 35.0 && t < 55.0), n >= 0 && t >= 40.0 && t < 55.0, converting,
            finishing};
  endfunction

  // LEVEL CHECK AFTER EVERY EDGE
  task automatic check_levels();
    logic [6:0] want;
    logic [6:0] have;
    have = {hold, rsti, rstd, top, smp, cnv, valid};
    if (!seen_reset) return;
    if (!rst_n)      want = 7'b1111_000;
    else if (!armed) return;
    else             want = expected(period_of($realtime), phase_of($realtime));

    checks++;
    // Icarus 13 misreads $isunknown of a concatenation, so the reduction XOR is used.
    if (^{have, b, code} === 1'bx) begin
      unknowns++;
      $display("%0t: unknown output hold..valid=%b b=%b code=%b", $realtime, have, b, code);
    end else if (have !== want) begin
      mismatches++;
      $display("%0t (period %0d, %0.1f ns): hold..valid=%b, expected %b", $realtime,
               period_of($realtime), phase_of($realtime), have, want);
    end
  endtask

  always @(clk) #1 check_levels();

  // EDGE TIMES
  // Every output moves exactly on a clock edge, at most once a time step, and only at
  // its own two times of the bit period. b has first = -1, because it moves at 45 ns and
  // on the decision edges 65..125 ns.
  task automatic check_edge(string name, inout real last, input int first, input int second);
    real t;
    real p;
    int  at;
    t = $realtime;
    if (!seen_reset) return;
    if (t == last) begin
      mismatches++;
      $display("%0t: %s glitches", t, name);
    end
    last = t;
    if (!rst_n || !armed) return;
    p = phase_of(t);
    at = $rtoi(p + 0.5) % 100;
    if (p - 5.0 * $rtoi(p / 5.0 + 0.5) > 0.001 || p - 5.0 * $rtoi(p / 5.0 + 0.5) < -0.001) begin
      mismatches++;
      $display("%0t: %s moves between clock edges (%0.3f ns)", t, name, p);
    end else if (first < 0 ? (at % 10 != 5 || at == 35 || at == 55) : (at != first && at != second)) begin
      mismatches++;
      $display("%0t: %s moves at %0.1f ns", t, name, p);
    end
  endtask

  real last_hold = -1.0, last_rsti = -1.0, last_rstd = -1.0, last_top = -1.0;
  real last_smp = -1.0, last_cnv = -1.0, last_valid = -1.0, last_b = -1.0, last_code = -1.0;

  always @(hold)  check_edge("hold", last_hold, 0, 50);
  always @(rsti)  check_edge("rsti", last_rsti, 0, 55);
  always @(rstd)  check_edge("rstd", last_rstd, 35, 40);
  always @(top)   check_edge("top", last_top, 35, 55);
  always @(smp)   check_edge("smp", last_smp, 40, 55);
  always @(cnv)   check_edge("cnv", last_cnv, 35, 55);
  always @(valid) check_edge("valid", last_valid, 35, 45);
  always @(b)     check_edge("b", last_b, -1, -1);
  always @(code)  check_edge("code", last_code, 35, 35);

  // ORDER AROUND THE SAMPLING EDGE
  // hold rises 5 ns before the top plates open. top opens on the edge that opens smp,
  // never after it, and rsti and cnv rise only with both of them open. hold falls on the
  // edge that opens rsti. Each check runs 1 ps after its edge, once every output of that
  // edge has moved.
  real hold_rise = -1.0, hold_fall = -1.0, top_fall = -1.0, rsti_fall = -1.0;

  always @(posedge hold) hold_rise = $realtime;
  always @(negedge hold) hold_fall = $realtime;
  always @(negedge top)  top_fall  = $realtime;
  always @(negedge rsti) rsti_fall = $realtime;

  task automatic order_error(string what);
    mismatches++;
    $display("%0t (period %0d, %0.1f ns): %s", $realtime, period_of($realtime),
             phase_of($realtime), what);
  endtask

  function automatic bit same_edge(real a, real b);
    return a - b < 0.01 && b - a < 0.01;
  endfunction

  always @(negedge top)
    if (rst_n && armed) begin
      #0.001;
      if (hold !== 1'b1 || !same_edge(top_fall - hold_rise, 5.0))
        order_error("top opens without hold raised 5 ns before");
      checks++;
    end

  always @(negedge smp)
    if (rst_n && armed) begin
      #0.001;
      if (top !== 1'b0 || !same_edge(top_fall, $realtime - 0.001))
        order_error("smp opens without top opening on the same edge");
      checks++;
    end

  always @(posedge rsti)
    if (rst_n && armed) begin
      #0.001;
      if (top !== 1'b0 || smp !== 1'b0) order_error("rsti closes with top or smp closed");
      checks++;
    end

  always @(posedge cnv)
    if (rst_n && armed) begin
      #0.001;
      if (top !== 1'b0 || smp !== 1'b0) order_error("the MSB trial starts with top or smp closed");
      checks++;
    end

  always @(negedge hold)
    if (rst_n && armed) begin
      #0.001;
      if (rsti !== 1'b0 || !same_edge(rsti_fall, hold_fall))
        order_error("hold falls without rsti opening on the same edge");
      checks++;
    end

endmodule

// Behavioural converter around zardi_sar: the DAC samples a held level (in LSB) when top
// opens, and the comparator fires on every rising edge. While cnv is low it answers at
// random, or unknown with IDLE_UNKNOWN set, which the logic must ignore.
module sar_converter #(
  parameter bit IDLE_UNKNOWN = 1'b0
) (
  input  logic       clk,
  input  logic       top,
  input  logic       cnv,
  input  logic [7:0] b,
  input  real        level,
  output logic       cmp
);

  real held = 0.0;
  int  seed = 17;

  always @(negedge top) held = level;

  always @(posedge clk)
    if (cnv === 1'b1)   cmp <= real'(b) > held;
    else if (IDLE_UNKNOWN) cmp <= 1'bx;
    else                cmp <= $random(seed) & 1;

endmodule
