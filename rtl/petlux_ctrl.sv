// Window counter and wake sequencing for the light-to-frequency converter.
// Falling edges of pulse step a 4-bit Johnson prescaler, and every fourth one steps a 10-bit Gray
// upper count, so the pulse side keeps up with periods down to 1.58 ns. The clk domain samples
// both through two flops, rebuilds the pulse count and adds each cycle's increase into a window
// sum, which saturates and is published as count with ovf and ready. The first window starts 16
// cycles after pd falls, once the front end has settled.
// Nothing resets the logic while pd is low, so pd must be pulsed once VDD is valid.

`timescale 1ns / 1ps

module petlux_ctrl (
    input  logic        clk,
    input  logic        pd,
    input  logic        pulse,
    input  logic [1:0]  wsel,
    output logic [15:0] count,
    output logic        ovf,
    output logic        ready
);

  localparam int UpperWidth = 10;
  localparam int TotalWidth = UpperWidth + 2;
  localparam int SumWidth = 17;
  localparam int SettleCycles = 16;

  function automatic logic [UpperWidth-1:0] gray_to_binary(input logic [UpperWidth-1:0] gray);
    for (int i = 0; i < UpperWidth; i++)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  function automatic logic [UpperWidth-1:0] binary_to_gray(input logic [UpperWidth-1:0] binary);
    binary_to_gray = binary ^ (binary >> 1);
  endfunction

  // Pulse domain

  // The prescaler is a 4-bit Johnson counter of N mod 8 (0000, 0001, 0011, 0111, 1111, 1110,
  // 1100, 1000). Each step changes one bit through a wire or one inverter, which is all that
  // fits in 1.58 ns at the slow corner. Bit 1 of N, johnson[1] ^ johnson[3], rises every
  // fourth pulse and clocks upper, which holds (N + 2) / 4 in Gray code. After pd falls only
  // johnson[0] has a new D value, so a first edge that some flops take and others miss leaves
  // 0000 or 0001, and the eight states off the cycle are never reached.
  logic                  pulse_fall;
  logic [3:0]            johnson;
  logic                  upper_clock;
  logic [UpperWidth-1:0] upper;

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

  always_ff @(posedge pulse_fall or posedge pd) begin
    if (pd) johnson <= '0;
    else    johnson <= {johnson[2:0], !johnson[3]};
  end

  always_ff @(posedge upper_clock or posedge pd) begin
    if (pd) upper <= '0;
    else    upper <= binary_to_gray(gray_to_binary(upper) + 1'b1);
  end

  // Reset synchroniser

  logic [1:0] reset_sync;
  logic       run;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) reset_sync <= 2'b00;
    else    reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // Count synchroniser

  logic [3:0]            johnson_meta, johnson_sync;
  logic [UpperWidth-1:0] upper_meta, upper_sync;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      johnson_meta  <= '0;
      johnson_sync  <= '0;
      upper_meta    <= '0;
      upper_sync    <= '0;
    end else begin
      johnson_meta  <= johnson;
      johnson_sync  <= johnson_meta;
      upper_meta    <= upper;
      upper_sync    <= upper_meta;
    end
  end

  // Count rebuild

  // The parity of upper must equal johnson[1]. Upper steps about 1.8 ns after the prescaler at
  // the slow corner, so a sample can catch it one step behind. The rebuild takes it as behind
  // for up to three pulses and as ahead for up to one, and the low bits of N tell which.
  logic [1:0]            low;
  logic [UpperWidth-1:0] upper_binary, upper_fixed;
  logic [TotalWidth-1:0] total, last_total, step;

  assign low[1] = johnson_sync[1] ^ johnson_sync[3];
  assign low[0] = ^johnson_sync;
  assign upper_binary = gray_to_binary(upper_sync);
  assign upper_fixed = upper_binary[0] == johnson_sync[1] ? upper_binary :
                       low == 2'b01 ? upper_binary - 1'b1 : upper_binary + 1'b1;

  // N + 2, whose offset cancels in the step
  assign total = {upper_fixed, !low[1], low[0]};

  assign step = total - last_total;

  // Settle and window timers

  logic [3:0]       settle;
  logic             settled;
  logic [14:0]      timer;
  logic [14:0]      window_last;
  logic             window_start, window_end;

  always_comb begin
    case (wsel)
      2'd0:    window_last = 15'd63;
      2'd1:    window_last = 15'd511;
      2'd2:    window_last = 15'd4095;
      default: window_last = 15'd32767;
    endcase
  end

  assign window_start = !settled && settle == 4'(SettleCycles - 1);
  assign window_end   = settled && timer == '0;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      settle  <= '0;
      settled <= 1'b0;
      timer   <= '0;
    end else begin
      if (!settled)
        settle <= settle + 1'b1;
      if (window_start)
        settled <= 1'b1;
      if (window_start || window_end)
        timer <= window_last;
      else if (settled)
        timer <= timer - 1'b1;
    end
  end

  // Window sum

  // The sum stops at 65536, so a window never wraps however long it is. A step is below 4096
  // down to pulse periods of 0.25 ns at a 1 MHz clk.
  logic [SumWidth-1:0] sum, sum_raw, sum_next;

  assign sum_raw  = sum + SumWidth'(step);
  assign sum_next = sum_raw[16] ? SumWidth'(17'h10000) : sum_raw;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      last_total <= TotalWidth'(2);
      sum        <= '0;
      count      <= '0;
      ovf        <= 1'b0;
      ready      <= 1'b0;
    end else begin
      last_total <= total;
      if (window_start || window_end)
        sum <= '0;
      else
        sum <= sum_next;
      if (window_end) begin
        ovf   <= sum_next[16];
        count <= sum_next[16] ? 16'hffff : sum_next[15:0];
        ready <= 1'b1;
      end
    end
  end

endmodule
