// Window counter and wake sequencing for the light-to-frequency converter.
// Falling edges of pulse step a 4-bit Johnson prescaler, and every fourth one steps a 14-bit Gray
// upper count, so the pulse side keeps up with periods down to 1.58 ns. Every window is a
// multiple of 64 clk cycles, so the clk side samples the pulse count, rebuilds it and adds the
// increase into a saturating window sum only once every 64 cycles, behind clock gates, and only
// the reset synchroniser and a 6-bit phase counter see every clk edge. The first window starts
// 16 cycles after pd falls, once the front end has settled, and pd stops clk altogether.
// Nothing resets the logic while pd is low, so pd must be pulsed once VDD is valid.
// In the low-light range (range high) the first period is a full discharge of the node, so the
// first window opens only at the first 64-cycle boundary whose capture shows that the count
// moved, and the pulses before it are dropped. With no pulse for 8192 such steps (8192, 1024,
// 128 or 16 windows at wsel 0 to 3, 10.5 ms at 50 MHz) the dark is declared: ready rises with
// count 0 and the windows run on. A change of range drops ready and starts over as after pd.

`timescale 1ns / 1ps

module petlux_ctrl (
    input  logic        clk,
    input  logic        pd,
    input  logic        pulse,
    input  logic [1:0]  wsel,
    input  logic        range,
    output logic [15:0] count,
    output logic        ovf,
    output logic        ready
);

  localparam int UpperWidth = 14;
  localparam int TotalWidth = UpperWidth + 2;
  localparam int SumWidth = 17;
  localparam int PhaseWidth = 6;
  localparam int TimerWidth = 9;

  // The first window starts at the 16th clk edge after the reset synchroniser lets go, and every
  // later boundary falls 64 edges on. The count is captured two edges ahead of a boundary, which
  // is where the two-flop synchroniser of the earlier design took it.
  localparam logic [PhaseWidth-1:0] BoundaryPhase = 6'd15;
  localparam logic [PhaseWidth-1:0] CapturePhase = 6'd13;

  // Before each first window the capture gate also passes the edge two cycles earlier, so that
  // range has been through both synchroniser flops by the first boundary after pd.
  localparam logic [PhaseWidth-1:0] EarlyCapturePhase = 6'd11;

  // While the low-light range waits for its first pulse, the idle window sum counts the steps
  // from 1, and the dark is declared when this bit sets, after 8192 steps. A 13-bit timer would
  // cost about 300 um2 more. At a 50 MHz clk that is 10.5 ms, and the first discharge at 10 pA
  // takes about 7.5 ms at the slow corner.
  localparam int DarkBit = 13;

  function automatic logic [UpperWidth-1:0] gray_to_binary(input logic [UpperWidth-1:0] gray);
    for (int i = 0; i < UpperWidth; i++)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  function automatic logic [UpperWidth-1:0] binary_to_gray(input logic [UpperWidth-1:0] binary);
    binary_to_gray = binary ^ (binary >> 1);
  endfunction

  // Pulse domain

  // The prescaler is a 4-bit Johnson counter of N mod 8 (0000, 0001, 0011, 0111, 1111, 1110,
  // 1100, 1000). Each step changes one bit, so a runt edge that some flops take and others miss
  // leaves it on its cycle. An upset can still leave it in one of the eight states off the
  // cycle, and the feedback !j3 & (j1 | !j2) leads each of those back within five steps while
  // giving !j3 on the cycle. Bit 1 of N, johnson[1] ^ johnson[3], rises every fourth pulse and
  // clocks upper, which holds (N + 2) / 4 in Gray code, so its parity follows johnson[1].
  logic                  pulse_fall;
  logic [3:0]            johnson;
  logic                  johnson_feedback;
  logic                  upper_clock;
  logic [UpperWidth-1:0] upper, upper_binary;
  logic                  upper_step;

  // Both gates are kit cells so that the SDC can name the XOR output as the upper clock,
  // because CTS fails on a generated clock at a register output. The flops take pulse
  // through the inverter, since the falling-edge flop is too slow for 1.58 ns.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__clkinv_4 pulse_inverter (.A(pulse), .Y(pulse_fall));
  sky130_fd_sc_hd__xor2_1 upper_clock_gate (.A(johnson[1]), .B(johnson[3]), .X(upper_clock));
`else
  assign pulse_fall = !pulse;
  assign upper_clock = johnson[1] ^ johnson[3];
`endif

  assign johnson_feedback = !johnson[3] && (johnson[1] || !johnson[2]);

  always_ff @(posedge pulse_fall or posedge pd) begin
    if (pd) johnson <= '0;
    else    johnson <= {johnson[2:0], johnson_feedback};
  end

  // On the cycle upper steps where johnson[1] takes the inverse of johnson[2], and johnson[2]
  // has held still for three pulses by then. A step that would leave upper's parity unequal to
  // !johnson[2] is skipped, which mends the pairing after an upset within one upper step. A
  // binary copy keeps the increment short, because converting the Gray code takes too long at
  // the slow corner.
  assign upper_step = upper_binary[0] == johnson[2];

  always_ff @(posedge upper_clock or posedge pd) begin
    if (pd) begin
      upper_binary <= '0;
      upper        <= '0;
    end else if (upper_step) begin
      upper_binary <= upper_binary + 1'b1;
      upper        <= binary_to_gray(upper_binary + 1'b1);
    end
  end

  // Clock gates

  // clk_on stops in power-down. capture_clk and window_clk each pass one edge in 64.
  logic                  clk_on, capture_clk, window_clk;
  logic                  run_enable, capture_enable, window_enable;
  logic [1:0]            reset_sync;
  logic                  run;
  logic [PhaseWidth-1:0] phase;
  logic                  started;

  assign run_enable = !pd;
  assign capture_enable = run && (phase == CapturePhase || !started && phase == EarlyCapturePhase);
  assign window_enable = run && phase == BoundaryPhase;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 run_clock_gate (.CLK(clk), .GATE(run_enable), .GCLK(clk_on));
  sky130_fd_sc_hd__dlclkp_1 capture_clock_gate (.CLK(clk_on), .GATE(capture_enable),
                                                .GCLK(capture_clk));
  sky130_fd_sc_hd__dlclkp_1 window_clock_gate (.CLK(clk_on), .GATE(window_enable),
                                               .GCLK(window_clk));
`else
  logic run_latch, capture_latch, window_latch;

  always_latch if (!clk) run_latch = run_enable;
  always_latch if (!clk_on) capture_latch = capture_enable;
  always_latch if (!clk_on) window_latch = window_enable;

  assign clk_on = clk && run_latch;
  assign capture_clk = clk_on && capture_latch;
  assign window_clk = clk_on && window_latch;
`endif

  // Full-rate flops

  always_ff @(posedge clk_on or posedge pd) begin
    if (pd) reset_sync <= 2'b00;
    else    reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  always_ff @(posedge clk_on or negedge run) begin
    if (!run) phase <= '0;
    else      phase <= phase + 1'b1;
  end

  // Count capture

  // One flop stage is enough, because the captured bits are used two clk cycles later.
  logic [3:0]            johnson_seen;
  logic [UpperWidth-1:0] upper_seen;

  always_ff @(posedge capture_clk or negedge run) begin
    if (!run) begin
      johnson_seen <= '0;
      upper_seen   <= '0;
    end else begin
      johnson_seen <= johnson;
      upper_seen   <= upper;
    end
  end

  // Range synchroniser

  logic range_meta, range_sync;

  always_ff @(posedge capture_clk or negedge run) begin
    if (!run) begin
      range_meta <= 1'b0;
      range_sync <= 1'b0;
    end else begin
      range_meta <= range;
      range_sync <= range_meta;
    end
  end

  // Count rebuild

  // The parity of upper must equal johnson[1]. Upper steps about 1.8 ns after the prescaler at
  // the slow corner, so a sample can catch it one step behind. The rebuild takes it as behind
  // for up to three pulses and as ahead for up to one, and the low bits of N tell which.
  logic [1:0]            low;
  logic [UpperWidth-1:0] seen_binary, upper_fixed;
  logic [TotalWidth-1:0] total, last_total, step;

  assign low[1] = johnson_seen[1] ^ johnson_seen[3];
  assign low[0] = ^johnson_seen;
  assign seen_binary = gray_to_binary(upper_seen);
  assign upper_fixed = seen_binary[0] == johnson_seen[1] ? seen_binary :
                       low == 2'b01 ? seen_binary - 1'b1 : seen_binary + 1'b1;

  // N + 2, whose offset cancels in the step
  assign total = {upper_fixed, !low[1], low[0]};

  assign step = total - last_total;

  // Windows

  // The window timer counts steps of 64 cycles. The sum stops at 65536, so a window never wraps
  // however long it is, and a step of 64 cycles holds up to 33,000 pulses at a 1 MHz clk.
  // started is low for the step after pd and after a change of range. In the low-light range
  // waiting then holds until the count moves or the dark is declared.
  logic                  waiting, range_used;
  logic [TimerWidth-1:0] timer, window_last;
  logic                  window_end, moved, range_change;
  logic [SumWidth-1:0]   sum, sum_raw, sum_next;

  always_comb begin
    case (wsel)
      2'd0:    window_last = 9'd0;
      2'd1:    window_last = 9'd7;
      2'd2:    window_last = 9'd63;
      default: window_last = 9'd511;
    endcase
  end

  assign window_end   = started && !waiting && timer == '0;
  assign moved        = step != '0;
  assign range_change = started && range_sync != range_used;
  assign sum_raw      = sum + SumWidth'(step);
  assign sum_next     = sum_raw[16] ? SumWidth'(17'h10000) : sum_raw;

  always_ff @(posedge window_clk or negedge run) begin
    if (!run) begin
      started    <= 1'b0;
      waiting    <= 1'b0;
      range_used <= 1'b0;
      timer      <= '0;
      last_total <= TotalWidth'(2);
      sum        <= '0;
      count      <= '0;
      ovf        <= 1'b0;
      ready      <= 1'b0;
    end else begin
      last_total <= total;

      if (range_change) begin
        started    <= 1'b0;
        waiting    <= 1'b0;
        range_used <= range_sync;
        timer      <= window_last;
        sum        <= '0;
        count      <= '0;
        ovf        <= 1'b0;
        ready      <= 1'b0;
      end else if (!started) begin
        started    <= 1'b1;
        waiting    <= range_sync;
        range_used <= range_sync;
        timer      <= window_last;
        sum        <= SumWidth'(range_sync);
      end else if (waiting) begin
        // Count and ovf are still clear here, so the dark only raises ready.
        timer <= window_last;
        if (moved || sum[DarkBit]) begin
          waiting <= 1'b0;
          sum     <= '0;
          if (!moved) ready <= 1'b1;
        end else begin
          sum <= sum + 1'b1;
        end
      end else if (window_end) begin
        timer <= window_last;
        sum   <= '0;
        ovf   <= sum_next[16];
        count <= sum_next[16] ? 16'hffff : sum_next[15:0];
        ready <= 1'b1;
      end else begin
        timer <= timer - 1'b1;
        sum   <= sum_next;
      end
    end
  end

endmodule
