// Reset test of petlux_ctrl: outputs must be known from shortly after pd rises

`timescale 1ps / 1ps

module tb_reset;

  logic        clk = 1'bx;
  logic        pd = 1'bx;
  logic        pulse = 1'bx;
  logic [1:0]  wsel = 2'bxx;
  logic        range = 1'bx;
  logic [15:0] count;
  logic        ovf;
  logic        ready;

  petlux_ctrl dut (.clk, .pd, .pulse, .wsel, .range, .count, .ovf, .ready);

`ifdef SDF_FILE
  initial $sdf_annotate(`SDF_FILE, dut);

  // The routed netlist takes about 4 ns at the slow corner to clear its outputs.
  localparam int ClearTime = 10_000;
`else
  localparam int ClearTime = 1_000;
`endif

  logic [17:0] outputs, unknown = '0;
  bit          watching = 1'b0;
  bit          clock_on = 1'b0;

  assign outputs = {count, ovf, ready};

  // Watch from ClearTime after pd rises, on every output change and every 100 ps
  always @(outputs)
    if (watching)
      for (int i = 0; i < 18; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;

  initial
    forever begin
      #100;
      if (watching)
        for (int i = 0; i < 18; i++)
          if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    end

  always begin
    wait (clock_on);
    #10_000 clk = 1'b1;
    #10_000 clk = 1'b0;
  end

  initial begin
    int total;

    // Everything unknown, then pd rises with clk and pulse still unknown
    #20_000 pd = 1'b1;
    #ClearTime watching = 1'b1;
    #(21_000 - ClearTime);
    clk = 1'b0;
    pulse = 1'b0;
    clock_on = 1'b1;

    // Release with a few clk edges under reset, then run past the first window
    #90_000 wsel = 2'd0;
    range = 1'b0;
    #3_000 pd = 1'b0;
    #40_000 pulse = 1'b1;
    #2_000 pulse = 1'b0;
    #2_500_000;

    total = 0;
    for (int i = 0; i < 18; i++)
      total += unknown[i];
    if (ready !== 1'b1)
      $display("ready did not rise after the first window");
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
