// Window counter and wake sequencing for the light-to-frequency converter.
// The pulse train itself clocks a 24-bit counter, kept as binary and Gray. The Gray copy crosses
// into the clk domain, where we sample it at the start of the first window and at every window
// end, and publish the difference as count (saturated at 65535, with ovf). After pd falls, the
// clk domain waits 16 cycles for the front end to settle before the first window starts.
// Power-up: nothing resets the logic while pd is low, so pd must be pulsed once VDD is valid.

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

  localparam int Width = 24;
  localparam int SettleCycles = 16;

  // Pulse domain

  // The front end holds pulse low for an integration time after pd falls, so no edge is in
  // flight at release and a plain asynchronous reset is safe here.
  logic [Width-1:0] pulse_bin, pulse_gray, pulse_next;

  assign pulse_next = pulse_bin + 1'b1;

  always_ff @(posedge pulse or posedge pd) begin
    if (pd) begin
      pulse_bin  <= '0;
      pulse_gray <= '0;
    end else begin
      pulse_bin  <= pulse_next;
      pulse_gray <= pulse_next ^ (pulse_next >> 1);
    end
  end

  // Reset synchroniser

  logic [1:0] reset_sync;
  logic       run;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) reset_sync <= 2'b00;
    else    reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // Gray synchroniser

  logic [Width-1:0] gray_meta, gray_sync, sync_bin;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= pulse_gray;
      gray_sync <= gray_meta;
    end
  end

  function automatic logic [Width-1:0] gray_to_binary(input logic [Width-1:0] gray);
    for (int i = 0; i < Width; i++)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  assign sync_bin = gray_to_binary(gray_sync);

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

  // Window difference

  logic [Width-1:0] last_sample, difference;

  assign difference = sync_bin - last_sample;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      last_sample <= '0;
      count       <= '0;
      ovf         <= 1'b0;
      ready       <= 1'b0;
    end else begin
      if (window_start || window_end)
        last_sample <= sync_bin;
      if (window_end) begin
        ovf   <= |difference[Width-1:16];
        count <= |difference[Width-1:16] ? 16'hffff : difference[15:0];
        ready <= 1'b1;
      end
    end
  end

endmodule
