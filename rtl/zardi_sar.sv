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
  // phase k holds from the rising edge at 10k ns of the bit period to the next one.
  localparam logic [3:0] RESET_PHASE = 4'd5;

  logic [3:0] phase;
  logic [3:0] next_phase;
  logic       running;       // the first window after reset has rejoined the DAC

  assign next_phase = (phase == 4'd9) ? 4'd0 : phase + 4'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) phase <= RESET_PHASE;
    else        phase <= next_phase;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                  running <= 1'b0;
    else if (next_phase == 4'd4) running <= 1'b1;

  // SWITCH CONTROLS
  // A control that closes on one clock edge and opens on the other is the AND of a
  // rising-edge and a falling-edge flop. Each flop moves only while the other one
  // holds the output, so every output edge comes from a single flop and cannot glitch.
  // hold moves on rising edges only and top on falling edges only, so each is one flop.
  logic rsti_rise, rsti_fall;  // rsti: 55 -> 100
  logic rstd_rise, rstd_fall;  // rstd: 35 -> 40
  logic smp_rise,  smp_fall;   // smp:  40 -> 55

  // The inputs stay shorted from the end of the window through the integrator reset,
  // and are released on the edge that opens the reset.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rsti_rise <= 1'b1;
      rstd_rise <= 1'b1;
      smp_rise  <= 1'b0;
      hold      <= 1'b1;
    end else begin
      rsti_rise <= next_phase != 4'd0;
      rstd_rise <= next_phase != 4'd4;
      smp_rise  <= next_phase == 4'd4 || next_phase == 4'd5;
      hold      <= next_phase >= 4'd5;      // 50 -> 100
    end

  // The top plates open at 55 ns, 5 ns after hold has stopped the integration, on the
  // same edge as smp and rsti. zardi_drv orders the three gate lines.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      rsti_fall <= 1'b1;
      rstd_fall <= 1'b1;
      smp_fall  <= 1'b1;
      top       <= 1'b1;
    end else begin
      rsti_fall <= phase >= 4'd5;
      rstd_fall <= phase == 4'd3 || !running;
      smp_fall  <= phase != 4'd5;
      top       <= phase == 4'd3 || phase == 4'd4 || !running;  // 35 -> 55
    end

  assign rsti = rsti_rise & rsti_fall;
  assign rstd = rstd_rise & rstd_fall;
  assign smp  = smp_rise  & smp_fall;

  // TRIAL REGISTER
  // The bit under test follows the phase: bit 7 is decided at 65 ns, bit 0 at 135 ns.
  function automatic logic [7:0] trial_bit(input logic [3:0] p);
    case (p)
      4'd6:    trial_bit = 8'b1000_0000;
      4'd7:    trial_bit = 8'b0100_0000;
      4'd8:    trial_bit = 8'b0010_0000;
      4'd9:    trial_bit = 8'b0001_0000;
      4'd0:    trial_bit = 8'b0000_1000;
      4'd1:    trial_bit = 8'b0000_0100;
      4'd2:    trial_bit = 8'b0000_0010;
      4'd3:    trial_bit = 8'b0000_0001;
      default: trial_bit = 8'b0000_0000;
    endcase
  endfunction

  logic [7:0] trial;
  logic [7:0] decided;         // b with the bit under test settled by cmp

  assign trial   = trial_bit(phase);
  assign decided = cmp ? (b & ~trial) : b;

  // The MSB trial is loaded at 45 ns while cnv is low, and the last decision goes to
  // code without touching b, so b never moves on an edge where cnv does.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      cnv   <= 1'b0;
      b     <= 8'd0;
      code  <= 8'd0;
      valid <= 1'b0;
    end else begin
      case (phase)
        4'd3: begin
          cnv   <= 1'b0;
          valid <= cnv;
          if (cnv) code <= decided;
        end
        4'd4: begin
          b     <= 8'b1000_0000;
          valid <= 1'b0;
        end
        4'd5: cnv <= running;
        default:
          if (cnv) b <= decided | (trial >> 1);
      endcase
    end

endmodule
