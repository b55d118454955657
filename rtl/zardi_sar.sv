// Switch sequencing and successive approximation for the ZARDI read-out channel.
`timescale 1ns/10ps  // d_cosim tolerates ngspice taking back up to one precision step

module zardi_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,    // high when the trial code is above the held input
  output logic       rsti,
  output logic       rstd,
  output logic       top,
  output logic       smp,
  output logic       cnv,
  output logic       hold,   // high while the Gm cell's inputs are shorted
  output logic [7:0] b,
  output logic [7:0] code,
  output logic       valid
);

  // PHASE COUNTER
  // phase k holds from the rising edge at 10k ns of the bit period to the next one. A
  // Johnson counter moves one flop a cycle, so every phase decodes from two adjacent
  // bits without glitches.
  logic [4:0] johnson;
  logic [9:0] in_phase;       // one-hot phase
  logic       running;        // the first window after reset has rejoined the DAC

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) johnson <= 5'b11111;          // phase 5
    else        johnson <= {johnson[3:0], ~johnson[4]};

  assign in_phase[0] = ~johnson[4] & ~johnson[0];
  assign in_phase[1] =  johnson[0] & ~johnson[1];
  assign in_phase[2] =  johnson[1] & ~johnson[2];
  assign in_phase[3] =  johnson[2] & ~johnson[3];
  assign in_phase[4] =  johnson[3] & ~johnson[4];
  assign in_phase[5] =  johnson[4] &  johnson[0];
  assign in_phase[6] = ~johnson[0] &  johnson[1];
  assign in_phase[7] = ~johnson[1] &  johnson[2];
  assign in_phase[8] = ~johnson[2] &  johnson[3];
  assign in_phase[9] = ~johnson[3] &  johnson[4];

  // CLOCK GATES
  // Each group of flops is clocked only on the edges where one of them can change, since
  // the clock pins of idle flops would otherwise draw most of the logic's power. The
  // enable of a rising-edge group is taken while clk is low and that of a falling-edge
  // group while clk is high, so both see the phase of the current cycle. The falling-edge
  // groups are gated from the inverted clock and clocked on its rising edge.
  logic clk_n;
  logic clk_rejoin, clk_window;             // rising edges
  logic clk_sample, clk_release, clk_code;  // falling edges
  logic clk_upper, clk_lower;               // falling edges, b[7:4] and b[3:0]

  assign clk_n = ~clk;

  zardi_clock_gate gate_rejoin  (.clk(clk),   .enable(in_phase[3] | in_phase[4] | in_phase[5]), .gated(clk_rejoin));
  zardi_clock_gate gate_window  (.clk(clk),   .enable(in_phase[9] | in_phase[0] | in_phase[4]), .gated(clk_window));
  zardi_clock_gate gate_sample  (.clk(clk_n), .enable(in_phase[3] | in_phase[4] | in_phase[5]), .gated(clk_sample));
  zardi_clock_gate gate_release (.clk(clk_n), .enable(in_phase[5] | in_phase[6] | in_phase[0]), .gated(clk_release));
  zardi_clock_gate gate_code    (.clk(clk_n), .enable(in_phase[3] & cnv),                       .gated(clk_code));
  zardi_clock_gate gate_upper   (.clk(clk_n), .enable(in_phase[4] | (cnv & |in_phase[9:6])),    .gated(clk_upper));
  zardi_clock_gate gate_lower   (.clk(clk_n),
                                 .enable(in_phase[4] | (cnv & (in_phase[9] | |in_phase[2:0]))),
                                 .gated(clk_lower));

  // SWITCH CONTROLS
  // A control that closes on one clock edge and opens on the other is the AND of a
  // rising-edge and a falling-edge flop. Each flop moves only while the other one
  // holds the output, so every output edge comes from a single flop and cannot glitch.
  // hold moves on rising edges only and top on falling edges only, so each is one flop.
  logic rsti_rise, rsti_fall;  // rsti: 55 -> 100
  logic rstd_rise, rstd_fall;  // rstd: 35 -> 40
  logic smp_rise,  smp_fall;   // smp:  40 -> 55

  always_ff @(posedge clk_rejoin or negedge rst_n)
    if (!rst_n) begin
      running   <= 1'b0;
      rstd_rise <= 1'b1;
      smp_rise  <= 1'b0;
    end else begin
      if (in_phase[3]) running <= 1'b1;
      rstd_rise <= !in_phase[3];
      smp_rise  <= in_phase[3] | in_phase[4];
    end

  // The inputs stay shorted from the end of the window through the integrator reset,
  // and are released on the edge that opens the reset.
  always_ff @(posedge clk_window or negedge rst_n)
    if (!rst_n) begin
      rsti_rise <= 1'b1;
      hold      <= 1'b1;
    end else begin
      rsti_rise <= !in_phase[9];
      hold      <= |in_phase[8:4];      // 50 -> 100
    end

  // The top plates open at 55 ns, 5 ns after hold has stopped the integration, on the
  // same edge as smp and rsti. zardi_drv orders the three gate lines.
  always_ff @(posedge clk_release or negedge rst_n)
    if (!rst_n) begin
      rsti_fall <= 1'b1;
      smp_fall  <= 1'b1;
    end else begin
      rsti_fall <= |in_phase[9:5];
      smp_fall  <= !in_phase[5];
    end

  assign rsti = rsti_rise & rsti_fall;
  assign rstd = rstd_rise & rstd_fall;
  assign smp  = smp_rise  & smp_fall;

  // TRIAL REGISTER
  // The bit under test follows the phase: bit 7 is decided at 65 ns, bit 0 at 135 ns.
  logic [7:0] trial;
  logic [7:0] decided;         // b with the bit under test settled by cmp
  logic [7:0] next_b;

  assign trial   = {in_phase[6], in_phase[7], in_phase[8], in_phase[9],
                    in_phase[0], in_phase[1], in_phase[2], in_phase[3]};
  assign decided = cmp ? (b & ~trial) : b;
  assign next_b  = in_phase[4] ? 8'b1000_0000 : decided | (trial >> 1);

  // The MSB trial is loaded at 45 ns while cnv is low, and the last decision goes to
  // code without touching b, so b never moves on an edge where cnv does.
  always_ff @(posedge clk_upper or negedge rst_n)
    if (!rst_n) b[7:4] <= 4'd0;
    else        b[7:4] <= next_b[7:4];

  always_ff @(posedge clk_lower or negedge rst_n)
    if (!rst_n) b[3:0] <= 4'd0;
    else        b[3:0] <= next_b[3:0];

  always_ff @(posedge clk_code or negedge rst_n)
    if (!rst_n) code <= 8'd0;
    else        code <= decided;

  // At 35 ns cnv falls and top rises, and valid rises for one cycle. At 55 ns top falls
  // and cnv rises, once the first window has rejoined the DAC.
  always_ff @(posedge clk_sample or negedge rst_n)
    if (!rst_n) begin
      rstd_fall <= 1'b1;
      top       <= 1'b1;
      cnv       <= 1'b0;
      valid     <= 1'b0;
    end else begin
      rstd_fall <= in_phase[3] | !running;
      top       <= in_phase[3] | in_phase[4] | !running;  // 35 -> 55
      cnv       <= in_phase[5] & running;
      valid     <= in_phase[3] & cnv;
    end

endmodule
